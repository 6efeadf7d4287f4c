v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {y follows d0 while clk is low and d1 while clk is high, so d0 leaves first.
d0 and d1 change together shortly after the rising clk edge.
The d0 latch is transparent while clk is high and the d1 latch while clk is low,
so each latch holds through the half period in which it is selected and every edge of y comes from clk and clkb.
The d1 latch closes on the rising edge that launches new data, so the upstream clock-to-output delay must exceed its hold time.
The select uses transmission gates from static latch outputs. A clocked-inverter select left a floating stack node
that moved each edge of y by up to 10 ps with the bit before last.} -400 -440 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p101 lab=d0}
C {ipin.sym} -400 20 0 0 {name=p102 lab=d1}
C {ipin.sym} -400 40 0 0 {name=p103 lab=clk}
C {ipin.sym} -400 60 0 0 {name=p104 lab=clkb}
C {opin.sym} -400 80 0 0 {name=p105 lab=y}
C {iopin.sym} -400 100 0 0 {name=p106 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p107 lab=vss}
T {d0 latch} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input switch, a0 settles well within the half period} 100 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=d0}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=a0}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M1, passes the high level} 100 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 1 {name=p5 lab=d0}
C {lab_pin.sym} -20 150 0 0 {name=p6 lab=clkb}
C {lab_pin.sym} 20 180 0 1 {name=p7 lab=a0}
C {lab_pin.sym} 20 150 0 1 {name=p8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives m through the select, twice M4 for equal edges} 500 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=p10 lab=a0}
C {lab_pin.sym} 420 30 0 1 {name=p11 lab=c0}
C {lab_pin.sym} 420 0 0 1 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives m and the output gate through the select} 500 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 120 0 1 {name=p13 lab=c0}
C {lab_pin.sym} 380 150 0 0 {name=p14 lab=a0}
C {lab_pin.sym} 420 180 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper, clock device at the rail so no stack charge reaches a0} 900 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=p18 lab=clk}
C {lab_pin.sym} 820 30 0 1 {name=p19 lab=p0f}
C {lab_pin.sym} 820 0 0 1 {name=p20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper, only holds a0} 900 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 120 0 1 {name=p21 lab=p0f}
C {lab_pin.sym} 780 150 0 0 {name=p22 lab=c0}
C {lab_pin.sym} 820 180 0 1 {name=p23 lab=a0}
C {lab_pin.sym} 820 150 0 1 {name=p24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper, only holds a0} 900 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 1 {name=p25 lab=a0}
C {lab_pin.sym} 780 300 0 0 {name=p26 lab=c0}
C {lab_pin.sym} 820 330 0 1 {name=p27 lab=n0f}
C {lab_pin.sym} 820 300 0 1 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper clock, small clock load} 900 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 420 0 1 {name=p29 lab=n0f}
C {lab_pin.sym} 780 450 0 0 {name=p30 lab=clkb}
C {lab_pin.sym} 820 480 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 820 450 0 1 {name=p32 lab=vss}
T {d1 latch} 1200 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M1, both latches match} 1300 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=p33 lab=d1}
C {lab_pin.sym} 1180 0 0 0 {name=p34 lab=clkb}
C {lab_pin.sym} 1220 30 0 1 {name=p35 lab=a1}
C {lab_pin.sym} 1220 0 0 1 {name=p36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M2} 1300 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 120 0 1 {name=p37 lab=d1}
C {lab_pin.sym} 1180 150 0 0 {name=p38 lab=clk}
C {lab_pin.sym} 1220 180 0 1 {name=p39 lab=a1}
C {lab_pin.sym} 1220 150 0 1 {name=p40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M11 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M3} 1700 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=p41 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=p42 lab=a1}
C {lab_pin.sym} 1620 30 0 1 {name=p43 lab=c1}
C {lab_pin.sym} 1620 0 0 1 {name=p44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=M12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M4} 1700 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 120 0 1 {name=p45 lab=c1}
C {lab_pin.sym} 1580 150 0 0 {name=p46 lab=a1}
C {lab_pin.sym} 1620 180 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 1620 150 0 1 {name=p48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M5} 2100 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 1 {name=p49 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=p50 lab=clkb}
C {lab_pin.sym} 2020 30 0 1 {name=p51 lab=p1f}
C {lab_pin.sym} 2020 0 0 1 {name=p52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 150 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M6} 2100 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 120 0 1 {name=p53 lab=p1f}
C {lab_pin.sym} 1980 150 0 0 {name=p54 lab=c1}
C {lab_pin.sym} 2020 180 0 1 {name=p55 lab=a1}
C {lab_pin.sym} 2020 150 0 1 {name=p56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M7} 2100 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 1 {name=p57 lab=a1}
C {lab_pin.sym} 1980 300 0 0 {name=p58 lab=c1}
C {lab_pin.sym} 2020 330 0 1 {name=p59 lab=n1f}
C {lab_pin.sym} 2020 300 0 1 {name=p60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M8} 2100 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 420 0 1 {name=p61 lab=n1f}
C {lab_pin.sym} 1980 450 0 0 {name=p62 lab=clk}
C {lab_pin.sym} 2020 480 0 1 {name=p63 lab=vss}
C {lab_pin.sym} 2020 450 0 1 {name=p64 lab=vss}
T {select} 2400 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M17 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {select switch, sets the fall of m} 2500 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 1 {name=p65 lab=c0}
C {lab_pin.sym} 2380 0 0 0 {name=p66 lab=clkb}
C {lab_pin.sym} 2420 30 0 1 {name=p67 lab=m}
C {lab_pin.sym} 2420 0 0 1 {name=p68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 150 0 0 {name=M18 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice M17, so m rises as fast as it falls} 2500 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 120 0 1 {name=p69 lab=c0}
C {lab_pin.sym} 2380 150 0 0 {name=p70 lab=clk}
C {lab_pin.sym} 2420 180 0 1 {name=p71 lab=m}
C {lab_pin.sym} 2420 150 0 1 {name=p72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M19 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M17, both halves match} 2900 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 1 {name=p73 lab=c1}
C {lab_pin.sym} 2780 0 0 0 {name=p74 lab=clk}
C {lab_pin.sym} 2820 30 0 1 {name=p75 lab=m}
C {lab_pin.sym} 2820 0 0 1 {name=p76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 150 0 0 {name=M20 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M18} 2900 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 120 0 1 {name=p77 lab=c1}
C {lab_pin.sym} 2780 150 0 0 {name=p78 lab=clkb}
C {lab_pin.sym} 2820 180 0 1 {name=p79 lab=m}
C {lab_pin.sym} 2820 150 0 1 {name=p80 lab=vdd}
T {output} 3200 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=M21 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ratio to M22 trimmed for equal rise and fall of y into the tx_driver input} 3300 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -30 0 1 {name=p81 lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=p82 lab=m}
C {lab_pin.sym} 3220 30 0 1 {name=p83 lab=y}
C {lab_pin.sym} 3220 0 0 1 {name=p84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 150 0 0 {name=M22 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the 7 um tx_driver input stage with 60 to 75 ps edges} 3300 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 120 0 1 {name=p85 lab=y}
C {lab_pin.sym} 3180 150 0 0 {name=p86 lab=m}
C {lab_pin.sym} 3220 180 0 1 {name=p87 lab=vss}
C {lab_pin.sym} 3220 150 0 1 {name=p88 lab=vss}
T {wire loads} 3600 -120 0 0 0.4 0.4 {}
C {capa.sym} 3600 0 0 0 {name=Cw1 m=1 value=2f}
T {wire estimate, y to the next stage} 3640 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 -30 0 1 {name=p89 lab=y}
C {lab_pin.sym} 3600 30 0 1 {name=p90 lab=vss}
C {capa.sym} 3600 150 0 0 {name=Cw2 m=1 value=0.5f}
T {wire estimate} 3640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 120 0 1 {name=p91 lab=m}
C {lab_pin.sym} 3600 180 0 1 {name=p92 lab=vss}
C {capa.sym} 3600 300 0 0 {name=Cw3 m=1 value=0.5f}
T {wire estimate} 3640 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 270 0 1 {name=p93 lab=c0}
C {lab_pin.sym} 3600 330 0 1 {name=p94 lab=vss}
C {capa.sym} 3600 450 0 0 {name=Cw4 m=1 value=0.5f}
T {wire estimate} 3640 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 420 0 1 {name=p95 lab=c1}
C {lab_pin.sym} 3600 480 0 1 {name=p96 lab=vss}
C {capa.sym} 3600 600 0 0 {name=Cw5 m=1 value=1.5f}
T {wire estimate, clk to six gates} 3640 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 570 0 1 {name=p97 lab=clk}
C {lab_pin.sym} 3600 630 0 1 {name=p98 lab=vss}
C {capa.sym} 3600 750 0 0 {name=Cw6 m=1 value=1.5f}
T {wire estimate, clkb to six gates} 3640 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 720 0 1 {name=p99 lab=clkb}
C {lab_pin.sym} 3600 780 0 1 {name=p100 lab=vss}
