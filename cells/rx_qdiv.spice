* netlisted by xschem from cells/rx_qdiv.sch (make netlists), do not edit
.subckt rx_qdiv ck ckb rst i q ib qb vdd vss
*.PININFO ck:I ckb:I rst:I i:O q:O ib:O qb:O vdd:B vss:B
XM1 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM3 a ab vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM4 a ab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM5 ab a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM6 ab a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM7 ab bb aw vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM8 a b aw vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM9 aw ck at vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM10 at rstb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XM11 a rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM15 ab vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM12 b bb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM13 b bb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM14 bb b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM16 bb b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM17 bb a bw vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM18 b ab bw vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM19 bw ckb bt vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM20 bt rstb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XM21 b rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM25 bb vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM30 ia ab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM31 ia ab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM32 ic ia vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XM33 ic ia vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XM34 i ic vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XM35 i ic vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XM36 iba a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM37 iba a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM38 ibb iba vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XM39 ibb iba vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XM40 ib ibb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XM41 ib ibb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XM42 qa bb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM43 qa bb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM44 qc qa vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XM45 qc qa vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XM46 q qc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XM47 q qc vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XM48 qba b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM49 qba b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM50 qbc qba vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XM51 qbc qba vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XM52 qb qbc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XM53 qb qbc vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XM54 ab rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM56 a vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM55 bb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM57 b vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
