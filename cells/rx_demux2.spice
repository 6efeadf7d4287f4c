* netlisted by xschem from cells/rx_demux2.sch (make netlists), do not edit
.subckt rx_demux2 d p0 p0b p1 p1b q0 q1 vdd vss
*.PININFO d:I p0:I p0b:I p1:I p1b:I q0:O q1:O vdd:B vss:B
XMP0 d0b d vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
XMN0 d0b d vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMP1 master0 p0 d0b vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN1 d0b p0b master0 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMP2 master0b master0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN2 master0b master0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP3 master0_fb master0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN3 master0_fb master0b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP4 master0 p0b master0_fb vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN4 master0_fb p0 master0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP5 slave0 p0b master0b vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN5 master0b p0 slave0 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMP6 slave0b slave0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN6 slave0b slave0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP7 q0 slave0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN7 q0 slave0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP8 slave0 p0 q0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN8 q0 p0b slave0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP20 d1b d vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
XMN20 d1b d vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMP21 master1 p1 d1b vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN21 d1b p1b master1 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMP22 master1b master1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN22 master1b master1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP23 master1_fb master1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN23 master1_fb master1b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP24 master1 p1b master1_fb vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN24 master1_fb p1 master1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP25 slave1 p1b master1b vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN25 master1b p1 slave1 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMP26 slave1b slave1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN26 slave1b slave1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP27 q1 slave1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN27 q1 slave1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP28 slave1 p1 q1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN28 q1 p1b slave1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Cw1 d vss 2f m=1
.ends
