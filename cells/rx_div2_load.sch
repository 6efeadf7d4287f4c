v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -100 0 0 {name=p1 lab=ck}
C {iopin.sym} -800 -80 0 0 {name=p2 lab=vdd}
C {iopin.sym} -800 -60 0 0 {name=p3 lab=vss}
T {rx_div2's clock input stage alone, so that a phase without a divider carries the same load} 0 -300 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as rx_div2's M1} 60 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l_m1_s lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l_m1_g lab=ck}
C {lab_pin.sym} 20 -70 0 1 {name=l_m1_d lab=ckn}
C {lab_pin.sym} 20 -100 0 1 {name=l_m1_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as rx_div2's M2} 60 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l_m2_d lab=ckn}
C {lab_pin.sym} -20 100 0 0 {name=l_m2_g lab=ck}
C {lab_pin.sym} 20 130 0 1 {name=l_m2_s lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l_m2_b lab=vss}
