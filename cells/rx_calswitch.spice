* netlisted by xschem from cells/rx_calswitch.sch (make netlists), do not edit
.subckt rx_calswitch data lo mid hi sel_lo sel_mid sel_hi vdd vss
*.PININFO data:B lo:B mid:B hi:B sel_lo:I sel_mid:I sel_hi:I vdd:B vss:B
XMlo data sel_lo lo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMmid_n data sel_mid mid vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMmid_p data sel_mid_b mid vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMhi data sel_hi_b hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMinvert_mid_p sel_mid_b sel_mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMinvert_mid_n sel_mid_b sel_mid vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMinvert_hi_p sel_hi_b sel_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMinvert_hi_n sel_hi_b sel_hi vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
