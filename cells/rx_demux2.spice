* netlisted by xschem from cells/rx_demux2.sch (make netlists), do not edit
.subckt rx_demux2 d p0 p1 q0 q1 vdd vss
*.PININFO d:I p0:I p1:I q0:O q1:O vdd:B vss:B
XMP0 d0b d vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
XMN0 d0b d vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMP1 clk0b p0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN1 clk0b p0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP2 clk0 clk0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN2 clk0 clk0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP3 master0 clk0 d0b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN3 d0b clk0b master0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP4 master0b master0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN4 master0b master0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP5 master0_fb master0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN5 master0_fb master0b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP6 master0 clk0b master0_fb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN6 master0_fb clk0 master0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP7 slave0 clk0b master0b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN7 master0b clk0 slave0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP8 slave0b slave0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN8 slave0b slave0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP9 slave0_fb slave0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN9 slave0_fb slave0b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP10 slave0 clk0 slave0_fb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN10 slave0_fb clk0b slave0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP11 q0 slave0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN11 q0 slave0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP20 d1b d vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
XMN20 d1b d vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMP21 clk1b p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN21 clk1b p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP22 clk1 clk1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN22 clk1 clk1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP23 master1 clk1 d1b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN23 d1b clk1b master1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP24 master1b master1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN24 master1b master1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP25 master1_fb master1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN25 master1_fb master1b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP26 master1 clk1b master1_fb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN26 master1_fb clk1 master1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP27 slave1 clk1b master1b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN27 master1b clk1 slave1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP28 slave1b slave1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN28 slave1b slave1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP29 slave1_fb slave1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN29 slave1_fb slave1b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP30 slave1 clk1 slave1_fb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN30 slave1_fb clk1b slave1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP31 q1 slave1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN31 q1 slave1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Cw1 d vss 2f m=1
Cw2 clk0b vss 1f m=1
Cw3 clk0 vss 1f m=1
Cw4 clk1b vss 1f m=1
Cw5 clk1 vss 1f m=1
.ends
