v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -140 0 0 0 {name=p1 lab=a}
C {opin.sym} 1040 0 0 0 {name=p2 lab=pad}
C {iopin.sym} -140 -200 0 1 {name=p3 lab=vdd}
C {iopin.sym} -140 -160 0 1 {name=p4 lab=vss}
N -140 0 -20 0 {lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 20 30 {lab=n1}
N -20 -60 -20 60 {lab=a}
N 20 -90 20 -120 {lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 20 90 20 120 {lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l2 sig_type=std_logic lab=vss}
N 20 -60 50 -60 {lab=vdd}
C {lab_pin.sym} 50 -60 2 0 {name=l3 sig_type=std_logic lab=vdd}
N 20 60 50 60 {lab=vss}
C {lab_pin.sym} 50 60 2 0 {name=l4 sig_type=std_logic lab=vss}
N 20 0 180 0 {lab=n1}
C {lab_wire.sym} 70 0 0 0 {name=l5 sig_type=std_logic lab=n1}
C {sg13g2_pr/cap_cpara.sym} 110 30 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
N 110 60 110 90 {lab=vss}
C {lab_pin.sym} 110 90 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M3 l=0.13u w=21u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -30 220 30 {lab=n2}
N 180 -60 180 60 {lab=n1}
N 220 -90 220 -120 {lab=vdd}
C {lab_pin.sym} 220 -120 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 220 90 220 120 {lab=vss}
C {lab_pin.sym} 220 120 0 0 {name=l8 sig_type=std_logic lab=vss}
N 220 -60 250 -60 {lab=vdd}
C {lab_pin.sym} 250 -60 2 0 {name=l9 sig_type=std_logic lab=vdd}
N 220 60 250 60 {lab=vss}
C {lab_pin.sym} 250 60 2 0 {name=l10 sig_type=std_logic lab=vss}
N 220 0 380 0 {lab=n2}
C {lab_wire.sym} 270 0 0 0 {name=l11 sig_type=std_logic lab=n2}
C {sg13g2_pr/cap_cpara.sym} 310 30 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
N 310 60 310 90 {lab=vss}
C {lab_pin.sym} 310 90 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M5 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M6 l=0.13u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -30 420 30 {lab=n3}
N 380 -60 380 60 {lab=n2}
N 420 -90 420 -120 {lab=vdd}
C {lab_pin.sym} 420 -120 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 420 90 420 120 {lab=vss}
C {lab_pin.sym} 420 120 0 0 {name=l14 sig_type=std_logic lab=vss}
N 420 -60 450 -60 {lab=vdd}
C {lab_pin.sym} 450 -60 2 0 {name=l15 sig_type=std_logic lab=vdd}
N 420 60 450 60 {lab=vss}
C {lab_pin.sym} 450 60 2 0 {name=l16 sig_type=std_logic lab=vss}
N 420 0 580 0 {lab=n3}
C {lab_wire.sym} 470 0 0 0 {name=l17 sig_type=std_logic lab=n3}
C {sg13g2_pr/cap_cpara.sym} 510 30 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
N 510 60 510 90 {lab=vss}
C {lab_pin.sym} 510 90 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M7 l=0.13u w=220u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M8 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -30 620 30 {lab=drv}
N 580 -60 580 60 {lab=n3}
N 620 -90 620 -120 {lab=vdd}
C {lab_pin.sym} 620 -120 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 620 90 620 120 {lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=l20 sig_type=std_logic lab=vss}
N 620 -60 650 -60 {lab=vdd}
C {lab_pin.sym} 650 -60 2 0 {name=l21 sig_type=std_logic lab=vdd}
N 620 60 650 60 {lab=vss}
C {lab_pin.sym} 650 60 2 0 {name=l22 sig_type=std_logic lab=vss}
N 620 0 880 0 {lab=drv}
C {lab_wire.sym} 670 0 0 0 {name=l23 sig_type=std_logic lab=drv}
C {sg13g2_pr/cap_cpara.sym} 710 30 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
N 710 60 710 90 {lab=vss}
C {lab_pin.sym} 710 90 0 0 {name=l24 sig_type=std_logic lab=vss}
T {series termination} 850 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 910 0 1 0 {name=R1 w=6e-6 l=0.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 940 0 1040 0 {lab=pad}
