* netlisted by xschem from cells/rx_div2.sch (make netlists), do not edit
.subckt rx_div2 ck rst p0 p1 vdd vss
*.PININFO ck:I rst:I p0:O p1:O vdd:B vss:B
XM1 ckn ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 ckn ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM3 ckd ckn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM4 ckd ckn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM5 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM6 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM7 m mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM8 m mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM9 mb m vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM10 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM11 mb sb mw vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM12 m s mw vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM13 mw ckn mt vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM14 mt rstb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XM15 m rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM16 mb vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM17 s sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM18 s sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM19 sb s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM20 sb s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM21 sb m sw vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM22 s mb sw vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM23 sw ckd st vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM24 st rstb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XM25 s rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM26 sb vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM27 p0a sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM28 p0a sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM29 p0b p0a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM30 p0b p0a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM31 p0 p0b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM32 p0 p0b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM33 p1a s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM34 p1a s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM35 p1b p1a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM36 p1b p1a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM37 p1 p1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM38 p1 p1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
