v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The output devices are driven by separate gates, a NAND to the PMOS and a NOR to the NMOS.
Each gate turns its device off through parallel transistors and on through a series pair,
so the output stage breaks before it makes and draws little crowbar current.
While en is low both output devices are off, M17 and M18 open their supply legs
and M19 and M20 pull each leg to the opposite rail. With the pad at mid-rail each output device
then has its gate half the supply past its source, which keeps its channel leakage at 125 C off the pad.
The enable inverter is small, so allow about 25 ns after en changes for the legs to follow.} -400 -360 0 0 0.3 0.3 {}
C {ipin.sym} -400 -280 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=en}
C {opin.sym} -400 -240 0 0 {name=p3 lab=pad}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vss}
T {enable inverter} 0 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static, switches only with en} 40 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 1 {name=p106 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=p107 lab=en}
C {lab_pin.sym} 20 290 0 1 {name=p108 lab=enb}
C {lab_pin.sym} 20 260 0 1 {name=p109 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=p110 lab=enb}
C {lab_pin.sym} 380 260 0 0 {name=p111 lab=en}
C {lab_pin.sym} 420 290 0 1 {name=p112 lab=vss}
C {lab_pin.sym} 420 260 0 1 {name=p113 lab=vss}
T {input buffers} 0 410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {light load on the mux output} 40 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 1 {name=p114 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=p115 lab=a}
C {lab_pin.sym} 20 550 0 1 {name=p116 lab=n1}
C {lab_pin.sym} 20 520 0 1 {name=p117 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=M4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=p118 lab=n1}
C {lab_pin.sym} 380 520 0 0 {name=p119 lab=a}
C {lab_pin.sym} 420 550 0 1 {name=p120 lab=vss}
C {lab_pin.sym} 420 520 0 1 {name=p121 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 520 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
T {wire, estimated} 830 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 490 0 1 {name=p122 lab=n1}
C {lab_pin.sym} 800 550 0 1 {name=p123 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=M5 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=p124 lab=vdd}
C {lab_pin.sym} 1180 520 0 0 {name=p125 lab=n1}
C {lab_pin.sym} 1220 550 0 1 {name=p126 lab=x}
C {lab_pin.sym} 1220 520 0 1 {name=p127 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=M6 l=0.13u w=6.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=p128 lab=x}
C {lab_pin.sym} 1580 520 0 0 {name=p129 lab=n1}
C {lab_pin.sym} 1620 550 0 1 {name=p130 lab=vss}
C {lab_pin.sym} 1620 520 0 1 {name=p131 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 650 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
T {wire, estimated} 30 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 620 0 1 {name=p132 lab=x}
C {lab_pin.sym} 0 680 0 1 {name=p133 lab=vss}
T {PMOS gate, NAND of x and en} 0 800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 910 0 0 {name=M7 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns the output PMOS off fast} 40 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 880 0 1 {name=p134 lab=vdd}
C {lab_pin.sym} -20 910 0 0 {name=p135 lab=x}
C {lab_pin.sym} 20 940 0 1 {name=p136 lab=gp}
C {lab_pin.sym} 20 910 0 1 {name=p137 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 910 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds gp high while en is low} 440 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 880 0 1 {name=p138 lab=vdd}
C {lab_pin.sym} 380 910 0 0 {name=p139 lab=en}
C {lab_pin.sym} 420 940 0 1 {name=p140 lab=gp}
C {lab_pin.sym} 420 910 0 1 {name=p141 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 910 0 0 {name=M9 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair turns the PMOS on slower} 840 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 880 0 1 {name=p142 lab=gp}
C {lab_pin.sym} 780 910 0 0 {name=p143 lab=x}
C {lab_pin.sym} 820 940 0 1 {name=p144 lab=gps}
C {lab_pin.sym} 820 910 0 1 {name=p145 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 910 0 0 {name=M10 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 880 0 1 {name=p146 lab=gps}
C {lab_pin.sym} 1180 910 0 0 {name=p147 lab=en}
C {lab_pin.sym} 1220 940 0 1 {name=p148 lab=vss}
C {lab_pin.sym} 1220 910 0 1 {name=p149 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 910 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
T {wire, estimated} 1630 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 880 0 1 {name=p150 lab=gp}
C {lab_pin.sym} 1600 940 0 1 {name=p151 lab=vss}
T {NMOS gate, NOR of x and enb} 0 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1170 0 0 {name=M11 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns the output NMOS off fast} 40 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1140 0 1 {name=p152 lab=gn}
C {lab_pin.sym} -20 1170 0 0 {name=p153 lab=x}
C {lab_pin.sym} 20 1200 0 1 {name=p154 lab=vss}
C {lab_pin.sym} 20 1170 0 1 {name=p155 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1170 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds gn low while en is low} 440 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1140 0 1 {name=p156 lab=gn}
C {lab_pin.sym} 380 1170 0 0 {name=p157 lab=enb}
C {lab_pin.sym} 420 1200 0 1 {name=p158 lab=vss}
C {lab_pin.sym} 420 1170 0 1 {name=p159 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1170 0 0 {name=M13 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair turns the NMOS on slower} 840 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1140 0 1 {name=p160 lab=gns}
C {lab_pin.sym} 780 1170 0 0 {name=p161 lab=x}
C {lab_pin.sym} 820 1200 0 1 {name=p162 lab=gn}
C {lab_pin.sym} 820 1170 0 1 {name=p163 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1170 0 0 {name=M14 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1140 0 1 {name=p164 lab=vdd}
C {lab_pin.sym} 1180 1170 0 0 {name=p165 lab=enb}
C {lab_pin.sym} 1220 1200 0 1 {name=p166 lab=gns}
C {lab_pin.sym} 1220 1170 0 1 {name=p167 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1600 1170 0 0 {name=C4 model=cparasitic C=6f spiceprefix=X}
T {wire, estimated} 1630 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1140 0 1 {name=p168 lab=gn}
C {lab_pin.sym} 1600 1200 0 1 {name=p169 lab=vss}
T {output stage and series termination} 0 1320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1430 0 0 {name=M15 l=0.13u w=260u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
T {with M17 and R1, 49 ohm at typical} 40 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1400 0 1 {name=p170 lab=pullup_source}
C {lab_pin.sym} -20 1430 0 0 {name=p171 lab=gp}
C {lab_pin.sym} 20 1460 0 1 {name=p172 lab=drv}
C {lab_pin.sym} 20 1430 0 1 {name=p173 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1430 0 0 {name=M16 l=0.13u w=95u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to M15} 440 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1400 0 1 {name=p174 lab=drv}
C {lab_pin.sym} 380 1430 0 0 {name=p175 lab=gn}
C {lab_pin.sym} 420 1460 0 1 {name=p176 lab=pulldown_source}
C {lab_pin.sym} 420 1430 0 1 {name=p177 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1430 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
T {wire, estimated} 830 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1400 0 1 {name=p178 lab=drv}
C {lab_pin.sym} 800 1460 0 1 {name=p179 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 1430 0 0 {name=R1 w=6e-6 l=0.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {series leg, steadies the impedance over corners} 1230 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1400 0 1 {name=p180 lab=pad}
C {lab_pin.sym} 1200 1460 0 1 {name=p181 lab=drv}
T {supply switches} 0 1580 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1690 0 0 {name=M17 l=0.13u w=880u ng=160 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static, 2 ohm at typical} 40 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1660 0 1 {name=p182 lab=vdd}
C {lab_pin.sym} -20 1690 0 0 {name=p183 lab=enb}
C {lab_pin.sym} 20 1720 0 1 {name=p184 lab=pullup_source}
C {lab_pin.sym} 20 1690 0 1 {name=p185 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1690 0 0 {name=M18 l=0.13u w=320u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static, 2 ohm at typical} 440 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1660 0 1 {name=p186 lab=pulldown_source}
C {lab_pin.sym} 380 1690 0 0 {name=p187 lab=en}
C {lab_pin.sym} 420 1720 0 1 {name=p188 lab=vss}
C {lab_pin.sym} 420 1690 0 1 {name=p189 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1690 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, carries only the leakage of M17} 840 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1660 0 1 {name=p190 lab=pullup_source}
C {lab_pin.sym} 780 1690 0 0 {name=p191 lab=enb}
C {lab_pin.sym} 820 1720 0 1 {name=p192 lab=vss}
C {lab_pin.sym} 820 1690 0 1 {name=p193 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1690 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, carries only the leakage of M18} 1240 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1660 0 1 {name=p194 lab=vdd}
C {lab_pin.sym} 1180 1690 0 0 {name=p195 lab=en}
C {lab_pin.sym} 1220 1720 0 1 {name=p196 lab=pulldown_source}
C {lab_pin.sym} 1220 1690 0 1 {name=p197 lab=vdd}
