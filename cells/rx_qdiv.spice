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
XM9 aw ck at vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM10 at rstb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XM11 ab bb ap vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XM12 a b ap vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XM13 ap ckb ah vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM14 ah rst vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XM15 a rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM16 ab rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM17 ab vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM18 a vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM19 b bb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM20 b bb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM21 bb b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM22 bb b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM23 bb a bw vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM24 b ab bw vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM25 bw ckb bt vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM26 bt rstb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XM27 bb a bp vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XM28 b ab bp vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XM29 bp ck bh vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM30 bh rst vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XM31 b rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM32 bb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM33 bb vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM34 b vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM35 i1 ab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM36 i1 ab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM37 i2 i1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XM38 i2 i1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XM39 i i2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XM40 i i2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XM41 ib1 a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM42 ib1 a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM43 ib2 ib1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XM44 ib2 ib1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XM45 ib ib2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XM46 ib ib2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XM47 q1 bb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM48 q1 bb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM49 q2 q1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XM50 q2 q1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XM51 q q2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XM52 q q2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XM53 qb1 b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM54 qb1 b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM55 qb2 qb1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XM56 qb2 qb1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XM57 qb qb2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XM58 qb qb2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
.ends
