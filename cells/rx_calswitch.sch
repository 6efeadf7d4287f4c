v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -700 0 0 {name=p1 lab=data}
C {iopin.sym} -1200 -680 0 0 {name=p2 lab=lo}
C {iopin.sym} -1200 -660 0 0 {name=p3 lab=mid}
C {iopin.sym} -1200 -640 0 0 {name=p4 lab=hi}
C {ipin.sym} -1200 -620 0 0 {name=p5 lab=sel_lo}
C {ipin.sym} -1200 -600 0 0 {name=p6 lab=sel_mid}
C {ipin.sym} -1200 -580 0 0 {name=p7 lab=sel_hi}
C {iopin.sym} -1200 -560 0 0 {name=p8 lab=vdd}
C {iopin.sym} -1200 -540 0 0 {name=p9 lab=vss}
T {Calibration switch of one lane. While the transmit data driver is off, one select at a time
joins the data node to its tap through a single switch. With every select low the switches add
only their drain junctions to the data node. The switches are small, because the settling is
set by the ladder and the 2.5 pF of the data node rather than by the switch.} -1200 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -600 0 0 {name=Mlo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -630 0 1 {name=l1 lab=data}
C {lab_pin.sym} -820 -600 0 0 {name=l2 lab=sel_lo}
C {lab_pin.sym} -780 -570 0 1 {name=l3 lab=lo}
C {lab_pin.sym} -780 -600 0 1 {name=l4 lab=vss}
T {nmos alone, the lo tap leaves it about 1 V of gate drive} -700 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -440 0 0 {name=Mmid_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -470 0 1 {name=l5 lab=data}
C {lab_pin.sym} -820 -440 0 0 {name=l6 lab=sel_mid}
C {lab_pin.sym} -780 -410 0 1 {name=l7 lab=mid}
C {lab_pin.sym} -780 -440 0 1 {name=l8 lab=vss}
T {both devices, each has about 0.57 V of gate drive at slow} -700 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -280 0 0 {name=Mmid_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -310 0 1 {name=l9 lab=mid}
C {lab_pin.sym} -820 -280 0 0 {name=l10 lab=sel_mid_b}
C {lab_pin.sym} -780 -250 0 1 {name=l11 lab=data}
C {lab_pin.sym} -780 -280 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -120 0 0 {name=Mhi l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -150 0 1 {name=l13 lab=hi}
C {lab_pin.sym} -820 -120 0 0 {name=l14 lab=sel_hi_b}
C {lab_pin.sym} -780 -90 0 1 {name=l15 lab=data}
C {lab_pin.sym} -780 -120 0 1 {name=l16 lab=vdd}
T {pmos alone, the hi tap leaves it about 1 V of gate drive} -700 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -600 0 0 {name=Minvert_mid_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -630 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 80 -600 0 0 {name=l18 lab=sel_mid}
C {lab_pin.sym} 120 -570 0 1 {name=l19 lab=sel_mid_b}
C {lab_pin.sym} 120 -600 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -440 0 0 {name=Minvert_mid_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -470 0 1 {name=l21 lab=sel_mid_b}
C {lab_pin.sym} 80 -440 0 0 {name=l22 lab=sel_mid}
C {lab_pin.sym} 120 -410 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 -440 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -280 0 0 {name=Minvert_hi_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -310 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 80 -280 0 0 {name=l26 lab=sel_hi}
C {lab_pin.sym} 120 -250 0 1 {name=l27 lab=sel_hi_b}
C {lab_pin.sym} 120 -280 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=Minvert_hi_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -150 0 1 {name=l29 lab=sel_hi_b}
C {lab_pin.sym} 80 -120 0 0 {name=l30 lab=sel_hi}
C {lab_pin.sym} 120 -90 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 120 -120 0 1 {name=l32 lab=vss}
