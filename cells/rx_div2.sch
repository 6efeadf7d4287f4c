v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Reset clears both latches (m = s = 0), the state just after a rising edge, so the divider
comes up the same way whether rst falls with ck low or high.
Both outputs rise on a falling latch node, so p0 and p1 are matched.} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=rst}
C {opin.sym} -400 -160 0 0 {name=p3 lab=p0}
C {opin.sym} -400 -140 0 0 {name=p4 lab=p1}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
T {clock and reset inverters} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives one latch clock gate and M3} 40 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -180 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=p8 lab=ck}
C {lab_pin.sym} 20 -120 0 1 {name=p9 lab=ckn}
C {lab_pin.sym} 20 -150 0 1 {name=p10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M1 for an even edge} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 1 {name=p11 lab=ckn}
C {lab_pin.sym} -20 -50 0 0 {name=p12 lab=ck}
C {lab_pin.sym} 20 -20 0 1 {name=p13 lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {delays the slave clock by one gate so that the master closes first} 440 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -180 0 1 {name=p15 lab=vdd}
C {lab_pin.sym} 380 -150 0 0 {name=p16 lab=ckn}
C {lab_pin.sym} 420 -120 0 1 {name=p17 lab=ckd}
C {lab_pin.sym} 420 -150 0 1 {name=p18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M3} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -80 0 1 {name=p19 lab=ckd}
C {lab_pin.sym} 380 -50 0 0 {name=p20 lab=ckn}
C {lab_pin.sym} 420 -20 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 420 -50 0 1 {name=p22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two stack gates only} 840 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -180 0 1 {name=p23 lab=vdd}
C {lab_pin.sym} 780 -150 0 0 {name=p24 lab=rst}
C {lab_pin.sym} 820 -120 0 1 {name=p25 lab=rstb}
C {lab_pin.sym} 820 -150 0 1 {name=p26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M5} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -80 0 1 {name=p27 lab=rstb}
C {lab_pin.sym} 780 -50 0 0 {name=p28 lab=rst}
C {lab_pin.sym} 820 -20 0 1 {name=p29 lab=vss}
C {lab_pin.sym} 820 -50 0 1 {name=p30 lab=vss}
T {master latch, m = not s while ck is low} 0 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, loses to the write stack at ff} 40 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 1 {name=p31 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=p32 lab=mb}
C {lab_pin.sym} 20 280 0 1 {name=p33 lab=m}
C {lab_pin.sym} 20 250 0 1 {name=p34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 320 0 1 {name=p35 lab=m}
C {lab_pin.sym} -20 350 0 0 {name=p36 lab=mb}
C {lab_pin.sym} 20 380 0 1 {name=p37 lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=p38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M7} 440 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 220 0 1 {name=p39 lab=vdd}
C {lab_pin.sym} 380 250 0 0 {name=p40 lab=m}
C {lab_pin.sym} 420 280 0 1 {name=p41 lab=mb}
C {lab_pin.sym} 420 250 0 1 {name=p42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M8} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 320 0 1 {name=p43 lab=mb}
C {lab_pin.sym} 380 350 0 0 {name=p44 lab=m}
C {lab_pin.sym} 420 380 0 1 {name=p45 lab=vss}
C {lab_pin.sym} 420 350 0 1 {name=p46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {write, three in series beat the keeper} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 220 0 1 {name=p47 lab=mb}
C {lab_pin.sym} 780 250 0 0 {name=p48 lab=sb}
C {lab_pin.sym} 820 280 0 1 {name=p49 lab=mw}
C {lab_pin.sym} 820 250 0 1 {name=p50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M11} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 220 0 1 {name=p51 lab=m}
C {lab_pin.sym} 1180 250 0 0 {name=p52 lab=s}
C {lab_pin.sym} 1220 280 0 1 {name=p53 lab=mw}
C {lab_pin.sym} 1220 250 0 1 {name=p54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock switch of the write stack} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 320 0 1 {name=p55 lab=mw}
C {lab_pin.sym} 780 350 0 0 {name=p56 lab=ckn}
C {lab_pin.sym} 820 380 0 1 {name=p57 lab=mt}
C {lab_pin.sym} 820 350 0 1 {name=p58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide, so the reset gate costs little write current} 840 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 420 0 1 {name=p59 lab=mt}
C {lab_pin.sym} 780 450 0 0 {name=p60 lab=rstb}
C {lab_pin.sym} 820 480 0 1 {name=p61 lab=vss}
C {lab_pin.sym} 820 450 0 1 {name=p62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, beats the keeper alone} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 320 0 1 {name=p63 lab=m}
C {lab_pin.sym} 1180 350 0 0 {name=p64 lab=rst}
C {lab_pin.sym} 1220 380 0 1 {name=p65 lab=vss}
C {lab_pin.sym} 1220 350 0 1 {name=p66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off, matches the load of M15 on mb} 1240 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 420 0 1 {name=p67 lab=mb}
C {lab_pin.sym} 1180 450 0 0 {name=p68 lab=vss}
C {lab_pin.sym} 1220 480 0 1 {name=p69 lab=vss}
C {lab_pin.sym} 1220 450 0 1 {name=p70 lab=vss}
T {slave latch, s = m while ck is high} 0 640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M7} 40 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 720 0 1 {name=p71 lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=p72 lab=sb}
C {lab_pin.sym} 20 780 0 1 {name=p73 lab=s}
C {lab_pin.sym} 20 750 0 1 {name=p74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M8} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 820 0 1 {name=p75 lab=s}
C {lab_pin.sym} -20 850 0 0 {name=p76 lab=sb}
C {lab_pin.sym} 20 880 0 1 {name=p77 lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=p78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 750 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M7} 440 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 720 0 1 {name=p79 lab=vdd}
C {lab_pin.sym} 380 750 0 0 {name=p80 lab=s}
C {lab_pin.sym} 420 780 0 1 {name=p81 lab=sb}
C {lab_pin.sym} 420 750 0 1 {name=p82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 850 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M8} 440 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 820 0 1 {name=p83 lab=sb}
C {lab_pin.sym} 380 850 0 0 {name=p84 lab=s}
C {lab_pin.sym} 420 880 0 1 {name=p85 lab=vss}
C {lab_pin.sym} 420 850 0 1 {name=p86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=M21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M11} 840 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 720 0 1 {name=p87 lab=sb}
C {lab_pin.sym} 780 750 0 0 {name=p88 lab=m}
C {lab_pin.sym} 820 780 0 1 {name=p89 lab=sw}
C {lab_pin.sym} 820 750 0 1 {name=p90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=M22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M11} 1240 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 720 0 1 {name=p91 lab=s}
C {lab_pin.sym} 1180 750 0 0 {name=p92 lab=mb}
C {lab_pin.sym} 1220 780 0 1 {name=p93 lab=sw}
C {lab_pin.sym} 1220 750 0 1 {name=p94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 850 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M13} 840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 820 0 1 {name=p95 lab=sw}
C {lab_pin.sym} 780 850 0 0 {name=p96 lab=ckd}
C {lab_pin.sym} 820 880 0 1 {name=p97 lab=st}
C {lab_pin.sym} 820 850 0 1 {name=p98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 950 0 0 {name=M24 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M14} 840 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 920 0 1 {name=p99 lab=st}
C {lab_pin.sym} 780 950 0 0 {name=p100 lab=rstb}
C {lab_pin.sym} 820 980 0 1 {name=p101 lab=vss}
C {lab_pin.sym} 820 950 0 1 {name=p102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 850 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M15} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 820 0 1 {name=p103 lab=s}
C {lab_pin.sym} 1180 850 0 0 {name=p104 lab=rst}
C {lab_pin.sym} 1220 880 0 1 {name=p105 lab=vss}
C {lab_pin.sym} 1220 850 0 1 {name=p106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 950 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M16} 1240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 920 0 1 {name=p107 lab=sb}
C {lab_pin.sym} 1180 950 0 0 {name=p108 lab=vss}
C {lab_pin.sym} 1220 980 0 1 {name=p109 lab=vss}
C {lab_pin.sym} 1220 950 0 1 {name=p110 lab=vss}
T {output buffers, p0 from sb and p1 from s} 0 1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first stage, light load on the latch} 40 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1220 0 1 {name=p111 lab=vdd}
C {lab_pin.sym} -20 1250 0 0 {name=p112 lab=sb}
C {lab_pin.sym} 20 1280 0 1 {name=p113 lab=p0a}
C {lab_pin.sym} 20 1250 0 1 {name=p114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M27} 40 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1320 0 1 {name=p115 lab=p0a}
C {lab_pin.sym} -20 1350 0 0 {name=p116 lab=sb}
C {lab_pin.sym} 20 1380 0 1 {name=p117 lab=vss}
C {lab_pin.sym} 20 1350 0 1 {name=p118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1250 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper of two} 440 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1220 0 1 {name=p119 lab=vdd}
C {lab_pin.sym} 380 1250 0 0 {name=p120 lab=p0a}
C {lab_pin.sym} 420 1280 0 1 {name=p121 lab=p0b}
C {lab_pin.sym} 420 1250 0 1 {name=p122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1350 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M29} 440 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1320 0 1 {name=p123 lab=p0b}
C {lab_pin.sym} 380 1350 0 0 {name=p124 lab=p0a}
C {lab_pin.sym} 420 1380 0 1 {name=p125 lab=vss}
C {lab_pin.sym} 420 1350 0 1 {name=p126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1250 0 0 {name=M31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {six demux clocks and wire, about 40 fF} 840 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1220 0 1 {name=p127 lab=vdd}
C {lab_pin.sym} 780 1250 0 0 {name=p128 lab=p0b}
C {lab_pin.sym} 820 1280 0 1 {name=p129 lab=p0}
C {lab_pin.sym} 820 1250 0 1 {name=p130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1350 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M31} 840 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1320 0 1 {name=p131 lab=p0}
C {lab_pin.sym} 780 1350 0 0 {name=p132 lab=p0b}
C {lab_pin.sym} 820 1380 0 1 {name=p133 lab=vss}
C {lab_pin.sym} 820 1350 0 1 {name=p134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1550 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M27} 40 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1520 0 1 {name=p135 lab=vdd}
C {lab_pin.sym} -20 1550 0 0 {name=p136 lab=s}
C {lab_pin.sym} 20 1580 0 1 {name=p137 lab=p1a}
C {lab_pin.sym} 20 1550 0 1 {name=p138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1650 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M28} 40 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1620 0 1 {name=p139 lab=p1a}
C {lab_pin.sym} -20 1650 0 0 {name=p140 lab=s}
C {lab_pin.sym} 20 1680 0 1 {name=p141 lab=vss}
C {lab_pin.sym} 20 1650 0 1 {name=p142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1550 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M29} 440 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1520 0 1 {name=p143 lab=vdd}
C {lab_pin.sym} 380 1550 0 0 {name=p144 lab=p1a}
C {lab_pin.sym} 420 1580 0 1 {name=p145 lab=p1b}
C {lab_pin.sym} 420 1550 0 1 {name=p146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1650 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M30} 440 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1620 0 1 {name=p147 lab=p1b}
C {lab_pin.sym} 380 1650 0 0 {name=p148 lab=p1a}
C {lab_pin.sym} 420 1680 0 1 {name=p149 lab=vss}
C {lab_pin.sym} 420 1650 0 1 {name=p150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1550 0 0 {name=M37 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M31} 840 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1520 0 1 {name=p151 lab=vdd}
C {lab_pin.sym} 780 1550 0 0 {name=p152 lab=p1b}
C {lab_pin.sym} 820 1580 0 1 {name=p153 lab=p1}
C {lab_pin.sym} 820 1550 0 1 {name=p154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1650 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M32} 840 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1620 0 1 {name=p155 lab=p1}
C {lab_pin.sym} 780 1650 0 0 {name=p156 lab=p1b}
C {lab_pin.sym} 820 1680 0 1 {name=p157 lab=vss}
C {lab_pin.sym} 820 1650 0 1 {name=p158 lab=vss}
