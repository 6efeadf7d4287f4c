v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -310 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -280 0 0 {name=p3 lab=lo}
C {opin.sym} -400 -250 0 0 {name=p4 lab=mid}
C {opin.sym} -400 -220 0 0 {name=p5 lab=hi}
T {The string is 40 equal rppd segments of 500 ohm, 20 kohm in all, so it draws 60 uA at 1.2 V.
A tap moves in steps of 1/40 of vdd by moving segments between the groups on either side of it.
The lo and hi taps sit at 6/40 and 34/40 of vdd, placed from the received edge measured in the
typical lane. That edge leaves the rail sharply just before a crossing and settles slowly after it,
so no tap makes the sample nearer a crossing always read magnitude 1. A phase sweep of the typical
received data over one UI, with the recovery's 0.06 UI estimate correction, gave the best worst-case
pick at these taps. Taps nearer the rails are not reached when the transmit supply is 5 % below the
receive supply. Each group is a vector instance, and its width is its count.} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -340 0 0 {name=Rtop[5:0] w=1e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -370 0 0 {name=l1 lab=vdd,top[4:0]}
C {lab_pin.sym} 0 -310 0 0 {name=l2 lab=top[4:0],hi}
T {6 segments, hi at 34/40 of vdd} 30 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=Rupper[13:0] w=1e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l3 lab=hi,upper[12:0]}
C {lab_pin.sym} 0 -170 0 0 {name=l4 lab=upper[12:0],mid}
T {14 segments, mid at 20/40 of vdd} 30 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=Rlower[13:0] w=1e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -90 0 0 {name=l5 lab=mid,lower[12:0]}
C {lab_pin.sym} 0 -30 0 0 {name=l6 lab=lower[12:0],lo}
T {14 segments, lo at 6/40 of vdd} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 80 0 0 {name=Rbottom[5:0] w=1e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 50 0 0 {name=l7 lab=lo,bottom[4:0]}
C {lab_pin.sym} 0 110 0 0 {name=l8 lab=bottom[4:0],vss}
T {6 segments; 1 um wide for matching, 1.66 um long for 500 ohm with heads} 30 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -340 0 0 {name=Chi model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -370 0 0 {name=l9 lab=hi}
C {lab_pin.sym} 300 -310 0 0 {name=l10 lab=vss}
T {4 pF holds the kick of four comparators under 5 mV} 330 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=Cmid model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 300 -170 0 0 {name=l12 lab=vss}
T {4 pF, as on hi} 330 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -60 0 0 {name=Clo model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -90 0 0 {name=l13 lab=lo}
C {lab_pin.sym} 300 -30 0 0 {name=l14 lab=vss}
T {4 pF, as on hi} 330 -70 0 0 0.2 0.2 {}
