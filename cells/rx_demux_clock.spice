* netlisted by xschem from cells/rx_demux_clock.sch (make netlists), do not edit
.subckt rx_demux_clock p0 p1 p0b p1b vdd vss
*.PININFO p0:I p1:I p0b:O p1b:O vdd:B vss:B
XM1 p0b p0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM2 p0b p0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3 p1b p1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM4 p1b p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
