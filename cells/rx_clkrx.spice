* netlisted by xschem from cells/rx_clkrx.sch (make netlists), do not edit
.subckt rx_clkrx in hold out outb vdd vss
*.PININFO in:I hold:I out:O outb:O vdd:B vss:B
XR1 in inc vss rppd w=1e-6 l=16.5e-6 m=1 b=0
XR2 vdd inc vss rppd w=1e-6 l=8.25e-6 m=1 b=0
XR3 in average vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XC1 ref vss cap_cmim w=23e-6 l=23e-6 m=1
XR4 ref refc vss rppd w=0.5e-6 l=256e-6 m=1 b=0
XR5 vdd refc vss rppd w=0.5e-6 l=128e-6 m=1 b=0
XR6 ref vss vss rppd w=0.5e-6 l=384e-6 m=1 b=0
XC2 refc vss cap_cmim w=12e-6 l=12e-6 m=1
XM1 holdb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM2 holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 ref hold tie vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM4 tie holdb ref vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XR7 vdd vb vss rppd w=0.5e-6 l=19e-6 m=1 b=0
XM5 vb vb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XM6 t1 vb vss vss sg13_lv_nmos w=16u l=0.5u ng=1 m=1
XM7 da inc t1 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM8 db refc t1 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XR8 vdd da vss rppd w=1e-6 l=7.4e-6 m=1 b=0
XR9 vdd db vss rppd w=1e-6 l=7.4e-6 m=1 b=0
XM9 t4 vb vss vss sg13_lv_nmos w=16u l=0.5u ng=1 m=1
XM10 ea da t4 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM11 eb db t4 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XR10 vdd ea vss rppd w=1e-6 l=7.4e-6 m=1 b=0
XR11 vdd eb vss rppd w=1e-6 l=7.4e-6 m=1 b=0
XM12 t2 vb vss vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1
XM13 dx eb t2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM14 x ea t2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM15 dx dx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM16 x dx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM17 t3 vb vss vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1
XM18 dy ea t3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM19 y eb t3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM20 dy dy vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM21 y dy vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM22 x1 x vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM23 x1 x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM24 y1 y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM25 y1 y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM26 y1 x1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM27 y1 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM28 x1 y1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM29 x1 y1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM30 out y2 vdd vdd sg13_lv_pmos w=15.24u l=0.13u ng=4 m=1
XM31 out y2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 m=1
XM32 outb x2 vdd vdd sg13_lv_pmos w=15.24u l=0.13u ng=4 m=1
XM33 outb x2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 m=1
XM34 outb out vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 m=1
XM35 outb out vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
XM36 out outb vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 m=1
XM37 out outb vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
XR12 vdd tie vss rppd w=0.5e-6 l=192e-6 m=1 b=0
XR13 tie vss vss rppd w=0.5e-6 l=192e-6 m=1 b=0
XC3 tie vss cap_cmim w=36e-6 l=36e-6 m=1
XM38 y2 x1 vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1
XM39 y2 x1 vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XM40 x2 y1 vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1
XM41 x2 y1 vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XM42 y2 x2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM43 y2 x2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM44 x2 y2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM45 x2 y2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM46 ref holdb average vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM47 average hold ref vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
.ends
