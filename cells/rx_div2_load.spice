* netlisted by xschem from cells/rx_div2_load.sch (make netlists), do not edit
.subckt rx_div2_load ck vdd vss
*.PININFO ck:I vdd:B vss:B
XM1 ckn ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 ckn ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
