v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {in and ref are both divided by three toward vdd (inc, refc), and the threshold stays at the mean of in.
The first pair is pseudo-differential, so t1 follows inc up and drops to refc - vgs while inc is low.
An uneven tail current then gives da and db unequal swings, and ckb rises late against ck by the
difference (24 ps at slow with inc = (in + vdd) / 2). The 3:1 divider cuts the movement of t1 by a third,
and M5 and the tails are drawn wide for a low saturation voltage, so M6 holds its current while t1 is low.
R4, R5 and R6 load ref like 4 x R3 to vdd/2. That bleed keeps ref about 0.1 V above a clock
stopped low until hold is asserted. It also moves the threshold by a fifth of the gap between
the clock's mean and vdd/2 (12 mV at a 120 mV supply split), a few ps of duty error.
out and outb are cross-coupled at each buffer level so that their crossings line up.
A slow PMOS against a fast NMOS delays every rising edge. ck rises through M22 and M30 and falls through M38,
so M38 and M40 are drawn small and their slow edge balances the skew of the other two stages.} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=hold}
C {opin.sym} -400 -240 0 0 {name=p4 lab=out}
C {opin.sym} -400 -220 0 0 {name=p5 lab=outb}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
T {input attenuator and self-reference} 0 -360 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -250 0 0 {name=R1 w=1e-6 l=16.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {4.4 kohm, 1.45 kohm with R2, keeps the pole at inc near 20 ps} 30 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -280 0 1 {name=p8 lab=in}
C {lab_pin.sym} 0 -220 0 1 {name=p9 lab=inc}
C {sg13g2_pr/rppd.sym} 400 -250 0 0 {name=R2 w=1e-6 l=8.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {half of R1, inc = (in + 2 vdd) / 3} 430 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -280 0 1 {name=p10 lab=vdd}
C {lab_pin.sym} 400 -220 0 1 {name=p11 lab=inc}
C {sg13g2_pr/rppd.sym} 800 -250 0 0 {name=R3 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {25 kohm filter resistor, 16 ns with C1 and the bleed} 830 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -280 0 1 {name=p12 lab=in}
C {lab_pin.sym} 800 -220 0 1 {name=p13 lab=average}
C {sg13g2_pr/cap_cmim.sym} 1200 -250 0 0 {name=C1 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
T {0.8 pF, ripple near 20 mV pp, settles in 100 ns} 1230 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -280 0 1 {name=p14 lab=ref}
C {lab_pin.sym} 1200 -220 0 1 {name=p15 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=R4 w=0.5e-6 l=256e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {133 kohm, R4 + R5 = 8 x R3} 30 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -80 0 1 {name=p16 lab=ref}
C {lab_pin.sym} 0 -20 0 1 {name=p17 lab=refc}
C {sg13g2_pr/rppd.sym} 400 -50 0 0 {name=R5 w=0.5e-6 l=128e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {half of R4, refc = (ref + 2 vdd) / 3} 430 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -80 0 1 {name=p18 lab=vdd}
C {lab_pin.sym} 400 -20 0 1 {name=p19 lab=refc}
C {sg13g2_pr/rppd.sym} 800 -50 0 0 {name=R6 w=0.5e-6 l=384e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R4 + R5, balances their pull toward vdd} 830 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -80 0 1 {name=p20 lab=ref}
C {lab_pin.sym} 800 -20 0 1 {name=p21 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -50 0 0 {name=C2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {0.2 pF, holds refc against the kick of M8} 1230 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -80 0 1 {name=p22 lab=refc}
C {lab_pin.sym} 1200 -20 0 1 {name=p23 lab=vss}
T {hold switch to the tie divider} 0 90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two switch gates} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=p24 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=p25 lab=hold}
C {lab_pin.sym} 20 230 0 1 {name=p26 lab=holdb}
C {lab_pin.sym} 20 200 0 1 {name=p27 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M1} 40 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=p28 lab=holdb}
C {lab_pin.sym} -20 300 0 0 {name=p29 lab=hold}
C {lab_pin.sym} 20 330 0 1 {name=p30 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=p31 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {with M4 about 2 kohm, 1/12 of R3} 440 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 1 {name=p32 lab=ref}
C {lab_pin.sym} 380 300 0 0 {name=p33 lab=hold}
C {lab_pin.sym} 420 330 0 1 {name=p34 lab=tie}
C {lab_pin.sym} 420 300 0 1 {name=p35 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice M3 for the weaker PMOS} 840 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 1 {name=p36 lab=ref}
C {lab_pin.sym} 780 300 0 0 {name=p37 lab=holdb}
C {lab_pin.sym} 820 330 0 1 {name=p38 lab=tie}
C {lab_pin.sym} 820 300 0 1 {name=p39 lab=vdd}
T {bias} 1200 90 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R7 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kohm, about 55 uA into M5} 1230 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 170 0 1 {name=p40 lab=vdd}
C {lab_pin.sym} 1200 230 0 1 {name=p41 lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel for a steady mirror} 1240 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 1 {name=p42 lab=vb}
C {lab_pin.sym} 1180 300 0 0 {name=p43 lab=vb}
C {lab_pin.sym} 1220 330 0 1 {name=p44 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=p45 lab=vss}
T {first pair, resistive loads} 0 440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=M6 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 x M5, 0.2 mA tail} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 620 0 1 {name=p46 lab=t1}
C {lab_pin.sym} -20 650 0 0 {name=p47 lab=vb}
C {lab_pin.sym} 20 680 0 1 {name=p48 lab=vss}
C {lab_pin.sym} 20 650 0 1 {name=p49 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switches fully within 0.2 V of inc} 440 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 520 0 1 {name=p50 lab=da}
C {lab_pin.sym} 380 550 0 0 {name=p51 lab=inc}
C {lab_pin.sym} 420 580 0 1 {name=p52 lab=t1}
C {lab_pin.sym} 420 550 0 1 {name=p53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {equal to M7} 840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 520 0 1 {name=p54 lab=db}
C {lab_pin.sym} 780 550 0 0 {name=p55 lab=refc}
C {lab_pin.sym} 820 580 0 1 {name=p56 lab=t1}
C {lab_pin.sym} 820 550 0 1 {name=p57 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 550 0 0 {name=R8 w=1e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2 kohm, 0.4 V swing keeps M10 and M11 saturated} 1230 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 520 0 1 {name=p58 lab=vdd}
C {lab_pin.sym} 1200 580 0 1 {name=p59 lab=da}
C {sg13g2_pr/rppd.sym} 1600 550 0 0 {name=R9 w=1e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal to R8} 1630 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 520 0 1 {name=p60 lab=vdd}
C {lab_pin.sym} 1600 580 0 1 {name=p61 lab=db}
T {second pair, resistive loads} 0 790 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M9 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M6} 40 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 1 {name=p62 lab=t4}
C {lab_pin.sym} -20 1000 0 0 {name=p63 lab=vb}
C {lab_pin.sym} 20 1030 0 1 {name=p64 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=p65 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M7} 440 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 1 {name=p66 lab=ea}
C {lab_pin.sym} 380 900 0 0 {name=p67 lab=da}
C {lab_pin.sym} 420 930 0 1 {name=p68 lab=t4}
C {lab_pin.sym} 420 900 0 1 {name=p69 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M7} 840 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 870 0 1 {name=p70 lab=eb}
C {lab_pin.sym} 780 900 0 0 {name=p71 lab=db}
C {lab_pin.sym} 820 930 0 1 {name=p72 lab=t4}
C {lab_pin.sym} 820 900 0 1 {name=p73 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R10 w=1e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R8} 1230 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 870 0 1 {name=p74 lab=vdd}
C {lab_pin.sym} 1200 930 0 1 {name=p75 lab=ea}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=R11 w=1e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R8} 1630 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 870 0 1 {name=p76 lab=vdd}
C {lab_pin.sym} 1600 930 0 1 {name=p77 lab=eb}
T {two mirror-loaded pairs of opposite sense, x falls and y rises with in} 0 1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=M12 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 x M5, 0.1 mA tail} 40 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1320 0 1 {name=p78 lab=t2}
C {lab_pin.sym} -20 1350 0 0 {name=p79 lab=vb}
C {lab_pin.sym} 20 1380 0 1 {name=p80 lab=vss}
C {lab_pin.sym} 20 1350 0 1 {name=p81 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M7 for half the tail} 440 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1220 0 1 {name=p82 lab=dx}
C {lab_pin.sym} 380 1250 0 0 {name=p83 lab=eb}
C {lab_pin.sym} 420 1280 0 1 {name=p84 lab=t2}
C {lab_pin.sym} 420 1250 0 1 {name=p85 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {equal to M13} 840 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1220 0 1 {name=p86 lab=x}
C {lab_pin.sym} 780 1250 0 0 {name=p87 lab=ea}
C {lab_pin.sym} 820 1280 0 1 {name=p88 lab=t2}
C {lab_pin.sym} 820 1250 0 1 {name=p89 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror, slews x as fast as M14 pulls it down} 1240 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1220 0 1 {name=p90 lab=vdd}
C {lab_pin.sym} 1180 1250 0 0 {name=p91 lab=dx}
C {lab_pin.sym} 1220 1280 0 1 {name=p92 lab=dx}
C {lab_pin.sym} 1220 1250 0 1 {name=p93 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1250 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal to M15} 1640 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1220 0 1 {name=p94 lab=vdd}
C {lab_pin.sym} 1580 1250 0 0 {name=p95 lab=dx}
C {lab_pin.sym} 1620 1280 0 1 {name=p96 lab=x}
C {lab_pin.sym} 1620 1250 0 1 {name=p97 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M17 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M12} 40 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 1 {name=p98 lab=t3}
C {lab_pin.sym} -20 1600 0 0 {name=p99 lab=vb}
C {lab_pin.sym} 20 1630 0 1 {name=p100 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=p101 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M13} 440 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1470 0 1 {name=p102 lab=dy}
C {lab_pin.sym} 380 1500 0 0 {name=p103 lab=ea}
C {lab_pin.sym} 420 1530 0 1 {name=p104 lab=t3}
C {lab_pin.sym} 420 1500 0 1 {name=p105 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M13} 840 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1470 0 1 {name=p106 lab=y}
C {lab_pin.sym} 780 1500 0 0 {name=p107 lab=eb}
C {lab_pin.sym} 820 1530 0 1 {name=p108 lab=t3}
C {lab_pin.sym} 820 1500 0 1 {name=p109 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M15} 1240 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 1 {name=p110 lab=vdd}
C {lab_pin.sym} 1180 1500 0 0 {name=p111 lab=dy}
C {lab_pin.sym} 1220 1530 0 1 {name=p112 lab=dy}
C {lab_pin.sym} 1220 1500 0 1 {name=p113 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M15} 1640 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1470 0 1 {name=p114 lab=vdd}
C {lab_pin.sym} 1580 1500 0 0 {name=p115 lab=dy}
C {lab_pin.sym} 1620 1530 0 1 {name=p116 lab=y}
C {lab_pin.sym} 1620 1500 0 1 {name=p117 lab=vdd}
T {cross-coupled buffers} 0 1740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1850 0 0 {name=M22 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {light load on x} 40 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1820 0 1 {name=p118 lab=vdd}
C {lab_pin.sym} -20 1850 0 0 {name=p119 lab=x}
C {lab_pin.sym} 20 1880 0 1 {name=p120 lab=x1}
C {lab_pin.sym} 20 1850 0 1 {name=p121 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1950 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ratio to M22 centres the trip on x} 40 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1920 0 1 {name=p122 lab=x1}
C {lab_pin.sym} -20 1950 0 0 {name=p123 lab=x}
C {lab_pin.sym} 20 1980 0 1 {name=p124 lab=vss}
C {lab_pin.sym} 20 1950 0 1 {name=p125 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1850 0 0 {name=M24 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M22} 440 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1820 0 1 {name=p126 lab=vdd}
C {lab_pin.sym} 380 1850 0 0 {name=p127 lab=y}
C {lab_pin.sym} 420 1880 0 1 {name=p128 lab=y1}
C {lab_pin.sym} 420 1850 0 1 {name=p129 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1950 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M23} 440 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1920 0 1 {name=p130 lab=y1}
C {lab_pin.sym} 380 1950 0 0 {name=p131 lab=y}
C {lab_pin.sym} 420 1980 0 1 {name=p132 lab=vss}
C {lab_pin.sym} 420 1950 0 1 {name=p133 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1850 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupling, weaker than M22} 840 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1820 0 1 {name=p134 lab=vdd}
C {lab_pin.sym} 780 1850 0 0 {name=p135 lab=x1}
C {lab_pin.sym} 820 1880 0 1 {name=p136 lab=y1}
C {lab_pin.sym} 820 1850 0 1 {name=p137 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1950 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M26} 840 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1920 0 1 {name=p138 lab=y1}
C {lab_pin.sym} 780 1950 0 0 {name=p139 lab=x1}
C {lab_pin.sym} 820 1980 0 1 {name=p140 lab=vss}
C {lab_pin.sym} 820 1950 0 1 {name=p141 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1850 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M26} 1240 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1820 0 1 {name=p142 lab=vdd}
C {lab_pin.sym} 1180 1850 0 0 {name=p143 lab=y1}
C {lab_pin.sym} 1220 1880 0 1 {name=p144 lab=x1}
C {lab_pin.sym} 1220 1850 0 1 {name=p145 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1950 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M27} 1240 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1920 0 1 {name=p146 lab=x1}
C {lab_pin.sym} 1180 1950 0 0 {name=p147 lab=y1}
C {lab_pin.sym} 1220 1980 0 1 {name=p148 lab=vss}
C {lab_pin.sym} 1220 1950 0 1 {name=p149 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2150 0 0 {name=M30 l=0.13u w=15.24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {trimmed against M31 for the duty of ck at slow_cold and fs, extracted dividers on the spine} 40 2110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2120 0 1 {name=p150 lab=vdd}
C {lab_pin.sym} -20 2150 0 0 {name=p151 lab=y2}
C {lab_pin.sym} 20 2180 0 1 {name=p152 lab=out}
C {lab_pin.sym} 20 2150 0 1 {name=p153 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2250 0 0 {name=M31 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {the spine: 160 fF of wire and sixteen dividers} 40 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2220 0 1 {name=p154 lab=out}
C {lab_pin.sym} -20 2250 0 0 {name=p155 lab=y2}
C {lab_pin.sym} 20 2280 0 1 {name=p156 lab=vss}
C {lab_pin.sym} 20 2250 0 1 {name=p157 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2150 0 0 {name=M32 l=0.13u w=15.24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M30} 440 2110 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2120 0 1 {name=p158 lab=vdd}
C {lab_pin.sym} 380 2150 0 0 {name=p159 lab=x2}
C {lab_pin.sym} 420 2180 0 1 {name=p160 lab=outb}
C {lab_pin.sym} 420 2150 0 1 {name=p161 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2250 0 0 {name=M33 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M31} 440 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2220 0 1 {name=p162 lab=outb}
C {lab_pin.sym} 380 2250 0 0 {name=p163 lab=x2}
C {lab_pin.sym} 420 2280 0 1 {name=p164 lab=vss}
C {lab_pin.sym} 420 2250 0 1 {name=p165 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2150 0 0 {name=M34 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupling, a third of M30} 840 2110 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2120 0 1 {name=p166 lab=vdd}
C {lab_pin.sym} 780 2150 0 0 {name=p167 lab=out}
C {lab_pin.sym} 820 2180 0 1 {name=p168 lab=outb}
C {lab_pin.sym} 820 2150 0 1 {name=p169 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2250 0 0 {name=M35 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M34} 840 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2220 0 1 {name=p170 lab=outb}
C {lab_pin.sym} 780 2250 0 0 {name=p171 lab=out}
C {lab_pin.sym} 820 2280 0 1 {name=p172 lab=vss}
C {lab_pin.sym} 820 2250 0 1 {name=p173 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2150 0 0 {name=M36 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M34} 1240 2110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2120 0 1 {name=p174 lab=vdd}
C {lab_pin.sym} 1180 2150 0 0 {name=p175 lab=outb}
C {lab_pin.sym} 1220 2180 0 1 {name=p176 lab=out}
C {lab_pin.sym} 1220 2150 0 1 {name=p177 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2250 0 0 {name=M37 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M35} 1240 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2220 0 1 {name=p178 lab=out}
C {lab_pin.sym} 1180 2250 0 0 {name=p179 lab=outb}
C {lab_pin.sym} 1220 2280 0 1 {name=p180 lab=vss}
C {lab_pin.sym} 1220 2250 0 1 {name=p181 lab=vss}
T {tie divider} 1600 90 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=R12 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 kohm, 6 uA with R13, shared with no comparator} 1630 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 170 0 1 {name=p182 lab=vdd}
C {lab_pin.sym} 1600 230 0 1 {name=p183 lab=tie}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=R13 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal to R12, tie = vdd / 2} 2030 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 170 0 1 {name=p184 lab=tie}
C {lab_pin.sym} 2000 230 0 1 {name=p185 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 200 0 0 {name=C3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {2 pF, 2.5 x C1, drops about 110 mV when hold is asserted after a long stop} 2430 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 170 0 1 {name=p186 lab=tie}
C {lab_pin.sym} 2400 230 0 1 {name=p187 lab=vss}
T {spine pre-drivers, cross-coupled like the stages around them} 0 2390 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=M38 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, so its slow edge into M30 offsets the skew of M22 and M30} 40 2460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2470 0 1 {name=p200 lab=vdd}
C {lab_pin.sym} -20 2500 0 0 {name=p201 lab=x1}
C {lab_pin.sym} 20 2530 0 1 {name=p202 lab=y2}
C {lab_pin.sym} 20 2500 0 1 {name=p203 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M39 l=0.13u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ratio to M38 near that of M22 to M23} 40 2560 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2570 0 1 {name=p204 lab=y2}
C {lab_pin.sym} -20 2600 0 0 {name=p205 lab=x1}
C {lab_pin.sym} 20 2630 0 1 {name=p206 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=p207 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2500 0 0 {name=M40 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M38} 440 2460 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2470 0 1 {name=p208 lab=vdd}
C {lab_pin.sym} 380 2500 0 0 {name=p209 lab=y1}
C {lab_pin.sym} 420 2530 0 1 {name=p210 lab=x2}
C {lab_pin.sym} 420 2500 0 1 {name=p211 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=M41 l=0.13u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M39} 440 2560 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2570 0 1 {name=p212 lab=x2}
C {lab_pin.sym} 380 2600 0 0 {name=p213 lab=y1}
C {lab_pin.sym} 420 2630 0 1 {name=p214 lab=vss}
C {lab_pin.sym} 420 2600 0 1 {name=p215 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2500 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupling, three quarters of M38} 840 2460 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2470 0 1 {name=p216 lab=vdd}
C {lab_pin.sym} 780 2500 0 0 {name=p217 lab=x2}
C {lab_pin.sym} 820 2530 0 1 {name=p218 lab=y2}
C {lab_pin.sym} 820 2500 0 1 {name=p219 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=p220 lab=y2}
C {lab_pin.sym} 780 2600 0 0 {name=p221 lab=x2}
C {lab_pin.sym} 820 2630 0 1 {name=p222 lab=vss}
C {lab_pin.sym} 820 2600 0 1 {name=p223 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2500 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M42} 1240 2460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2470 0 1 {name=p224 lab=vdd}
C {lab_pin.sym} 1180 2500 0 0 {name=p225 lab=y2}
C {lab_pin.sym} 1220 2530 0 1 {name=p226 lab=x2}
C {lab_pin.sym} 1220 2500 0 1 {name=p227 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M43} 1240 2560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2570 0 1 {name=p228 lab=x2}
C {lab_pin.sym} 1180 2600 0 0 {name=p229 lab=y2}
C {lab_pin.sym} 1220 2630 0 1 {name=p230 lab=vss}
C {lab_pin.sym} 1220 2600 0 1 {name=p231 lab=vss}
T {averaging switch, open while hold is high} 2000 290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M46 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {with M47 about 0.5 kohm, 1/50 of R3. R3 outweighs the tie, so it is cut off while hold is high} 2040 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 370 0 1 {name=p232 lab=ref}
C {lab_pin.sym} 1980 400 0 0 {name=p233 lab=holdb}
C {lab_pin.sym} 2020 430 0 1 {name=p234 lab=average}
C {lab_pin.sym} 2020 400 0 1 {name=p235 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=M47 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice M46} 2440 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 470 0 1 {name=p236 lab=ref}
C {lab_pin.sym} 2380 500 0 0 {name=p237 lab=hold}
C {lab_pin.sym} 2420 530 0 1 {name=p238 lab=average}
C {lab_pin.sym} 2420 500 0 1 {name=p239 lab=vdd}
