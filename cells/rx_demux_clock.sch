v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -100 0 0 {name=p1 lab=p0}
C {ipin.sym} -800 -80 0 0 {name=p2 lab=p1}
C {opin.sym} -800 -60 0 0 {name=p3 lab=p0b}
C {opin.sym} -800 -40 0 0 {name=p4 lab=p1b}
C {iopin.sym} -800 -20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 0 0 0 {name=p6 lab=vss}
T {complements of one divider's capture clocks, shared by its six demuxes} 0 -300 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {six demuxes' complement gates and their route, about 25 fF} 60 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l_m1_s lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l_m1_g lab=p0}
C {lab_pin.sym} 20 -70 0 1 {name=l_m1_d lab=p0b}
C {lab_pin.sym} 20 -100 0 1 {name=l_m1_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M1} 60 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l_m2_d lab=p0b}
C {lab_pin.sym} -20 100 0 0 {name=l_m2_g lab=p0}
C {lab_pin.sym} 20 130 0 1 {name=l_m2_s lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l_m2_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M1} 460 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 1 {name=l_m3_s lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l_m3_g lab=p1}
C {lab_pin.sym} 420 -70 0 1 {name=l_m3_d lab=p1b}
C {lab_pin.sym} 420 -100 0 1 {name=l_m3_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M2} 460 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 1 {name=l_m4_d lab=p1b}
C {lab_pin.sym} 380 100 0 0 {name=l_m4_g lab=p1}
C {lab_pin.sym} 420 130 0 1 {name=l_m4_s lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l_m4_b lab=vss}
