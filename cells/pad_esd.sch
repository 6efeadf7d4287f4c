v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=pad}
C {iopin.sym} 460 0 0 0 {name=p2 lab=core}
C {iopin.sym} -200 -200 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 -160 0 1 {name=p4 lab=vss}
C {sg13g2_pr/bondpad.sym} -100 -40 0 0 {name=X1 model=bondpad spiceprefix=X size=80u shape=0 padtype=0}
N -200 0 60 0 {lab=pad}
C {lab_wire.sym} -150 0 0 0 {name=l100 sig_type=std_logic lab=pad}
T {pad metal, sized for 200 fF with the diodes at mid-rail} -60 100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -20 30 0 0 {name=C1 model=cparasitic C=148f spiceprefix=X}
N -20 60 -20 90 {lab=vss}
C {lab_pin.sym} -20 90 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 60 -30 0 0 {name=D1 model=diodevdd_2kv spiceprefix=X m=1}
C {sg13g2_pr/diodevss_2kv.sym} 60 30 0 0 {name=D2 model=diodevss_2kv spiceprefix=X m=1}
N 60 -60 60 -90 {lab=vdd}
C {lab_pin.sym} 60 -90 0 0 {name=l2 sig_type=std_logic lab=vdd}
N 30 -30 0 -30 {lab=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=vss}
N 60 60 60 90 {lab=vss}
C {lab_pin.sym} 60 90 0 0 {name=l4 sig_type=std_logic lab=vss}
N 30 30 0 30 {lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {res.sym} 260 0 1 0 {name=R1 value=0.2 footprint=1206 device=resistor m=1}
T {metal strap, estimated} 200 -60 0 0 0.3 0.3 {}
N 60 0 230 0 {lab=pad}
N 290 0 460 0 {lab=core}
