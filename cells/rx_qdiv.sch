v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Latch a takes not b while ck is high, latch b takes a while ckb is high.
Every output rises on a falling latch node, pulled by an NMOS write stack, so the four rising
edges are made the same way and the quadrature depends only on ck against ckb.
The four latch nodes carry equal loads, which is why M15, M25, M56 and M57 are present though always off.
Reset drives both nodes of each latch, a and b low and ab and bb high, so the state does not depend on ck.
Reset must still be released while ck is low, or latch a takes its first edge at the release.} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=ckb}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=rst}
C {opin.sym} -400 -140 0 0 {name=p4 lab=i}
C {opin.sym} -400 -120 0 0 {name=p5 lab=q}
C {opin.sym} -400 -100 0 0 {name=p6 lab=ib}
C {opin.sym} -400 -80 0 0 {name=p7 lab=qb}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=vss}
T {reset inverter} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two stack gates only} 40 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -180 0 1 {name=p10 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=p11 lab=rst}
C {lab_pin.sym} 20 -120 0 1 {name=p12 lab=rstb}
C {lab_pin.sym} 20 -150 0 1 {name=p13 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M1} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 1 {name=p14 lab=rstb}
C {lab_pin.sym} -20 -50 0 0 {name=p15 lab=rst}
C {lab_pin.sym} 20 -20 0 1 {name=p16 lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=p17 lab=vss}
T {latch a, clocked by ck} 0 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, loses to the write stack at ff} 40 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 1 {name=p18 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=p19 lab=ab}
C {lab_pin.sym} 20 280 0 1 {name=p20 lab=a}
C {lab_pin.sym} 20 250 0 1 {name=p21 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 320 0 1 {name=p22 lab=a}
C {lab_pin.sym} -20 350 0 0 {name=p23 lab=ab}
C {lab_pin.sym} 20 380 0 1 {name=p24 lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=p25 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M3} 440 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 220 0 1 {name=p26 lab=vdd}
C {lab_pin.sym} 380 250 0 0 {name=p27 lab=a}
C {lab_pin.sym} 420 280 0 1 {name=p28 lab=ab}
C {lab_pin.sym} 420 250 0 1 {name=p29 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M4} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 320 0 1 {name=p30 lab=ab}
C {lab_pin.sym} 380 350 0 0 {name=p31 lab=a}
C {lab_pin.sym} 420 380 0 1 {name=p32 lab=vss}
C {lab_pin.sym} 420 350 0 1 {name=p33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {write, three in series beat the keeper} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 220 0 1 {name=p34 lab=ab}
C {lab_pin.sym} 780 250 0 0 {name=p35 lab=bb}
C {lab_pin.sym} 820 280 0 1 {name=p36 lab=aw}
C {lab_pin.sym} 820 250 0 1 {name=p37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M7} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 220 0 1 {name=p38 lab=a}
C {lab_pin.sym} 1180 250 0 0 {name=p39 lab=b}
C {lab_pin.sym} 1220 280 0 1 {name=p40 lab=aw}
C {lab_pin.sym} 1220 250 0 1 {name=p41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock switch, equal to M19 on ckb} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 320 0 1 {name=p42 lab=aw}
C {lab_pin.sym} 780 350 0 0 {name=p43 lab=ck}
C {lab_pin.sym} 820 380 0 1 {name=p44 lab=at}
C {lab_pin.sym} 820 350 0 1 {name=p45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide, so the reset gate costs little write current} 840 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 420 0 1 {name=p46 lab=at}
C {lab_pin.sym} 780 450 0 0 {name=p47 lab=rstb}
C {lab_pin.sym} 820 480 0 1 {name=p48 lab=vss}
C {lab_pin.sym} 820 450 0 1 {name=p49 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, beats the keeper alone} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 320 0 1 {name=p50 lab=a}
C {lab_pin.sym} 1180 350 0 0 {name=p51 lab=rst}
C {lab_pin.sym} 1220 380 0 1 {name=p52 lab=vss}
C {lab_pin.sym} 1220 350 0 1 {name=p53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off, matches the load of M11 on ab} 1240 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 420 0 1 {name=p54 lab=ab}
C {lab_pin.sym} 1180 450 0 0 {name=p55 lab=vss}
C {lab_pin.sym} 1220 480 0 1 {name=p56 lab=vss}
C {lab_pin.sym} 1220 450 0 1 {name=p57 lab=vss}
T {latch b, clocked by ckb} 0 640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M3} 40 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 720 0 1 {name=p58 lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=p59 lab=bb}
C {lab_pin.sym} 20 780 0 1 {name=p60 lab=b}
C {lab_pin.sym} 20 750 0 1 {name=p61 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M4} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 820 0 1 {name=p62 lab=b}
C {lab_pin.sym} -20 850 0 0 {name=p63 lab=bb}
C {lab_pin.sym} 20 880 0 1 {name=p64 lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=p65 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 750 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M3} 440 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 720 0 1 {name=p66 lab=vdd}
C {lab_pin.sym} 380 750 0 0 {name=p67 lab=b}
C {lab_pin.sym} 420 780 0 1 {name=p68 lab=bb}
C {lab_pin.sym} 420 750 0 1 {name=p69 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 850 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M4} 440 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 820 0 1 {name=p70 lab=bb}
C {lab_pin.sym} 380 850 0 0 {name=p71 lab=b}
C {lab_pin.sym} 420 880 0 1 {name=p72 lab=vss}
C {lab_pin.sym} 420 850 0 1 {name=p73 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M7} 840 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 720 0 1 {name=p74 lab=bb}
C {lab_pin.sym} 780 750 0 0 {name=p75 lab=a}
C {lab_pin.sym} 820 780 0 1 {name=p76 lab=bw}
C {lab_pin.sym} 820 750 0 1 {name=p77 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M7} 1240 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 720 0 1 {name=p78 lab=b}
C {lab_pin.sym} 1180 750 0 0 {name=p79 lab=ab}
C {lab_pin.sym} 1220 780 0 1 {name=p80 lab=bw}
C {lab_pin.sym} 1220 750 0 1 {name=p81 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 850 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M9} 840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 820 0 1 {name=p82 lab=bw}
C {lab_pin.sym} 780 850 0 0 {name=p83 lab=ckb}
C {lab_pin.sym} 820 880 0 1 {name=p84 lab=bt}
C {lab_pin.sym} 820 850 0 1 {name=p85 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 950 0 0 {name=M20 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M10} 840 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 920 0 1 {name=p86 lab=bt}
C {lab_pin.sym} 780 950 0 0 {name=p87 lab=rstb}
C {lab_pin.sym} 820 980 0 1 {name=p88 lab=vss}
C {lab_pin.sym} 820 950 0 1 {name=p89 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 850 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M11} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 820 0 1 {name=p90 lab=b}
C {lab_pin.sym} 1180 850 0 0 {name=p91 lab=rst}
C {lab_pin.sym} 1220 880 0 1 {name=p92 lab=vss}
C {lab_pin.sym} 1220 850 0 1 {name=p93 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 950 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M15} 1240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 920 0 1 {name=p94 lab=bb}
C {lab_pin.sym} 1180 950 0 0 {name=p95 lab=vss}
C {lab_pin.sym} 1220 980 0 1 {name=p96 lab=vss}
C {lab_pin.sym} 1220 950 0 1 {name=p97 lab=vss}
T {phase buffers, i from ab, ib from a, q from bb, qb from b} 0 1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first stage, light load on the latch} 40 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1220 0 1 {name=p100 lab=vdd}
C {lab_pin.sym} -20 1250 0 0 {name=p101 lab=ab}
C {lab_pin.sym} 20 1280 0 1 {name=p102 lab=ia}
C {lab_pin.sym} 20 1250 0 1 {name=p103 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M30} 40 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1320 0 1 {name=p104 lab=ia}
C {lab_pin.sym} -20 1350 0 0 {name=p105 lab=ab}
C {lab_pin.sym} 20 1380 0 1 {name=p106 lab=vss}
C {lab_pin.sym} 20 1350 0 1 {name=p107 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1250 0 0 {name=M32 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper of about 2.5} 440 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1220 0 1 {name=p108 lab=vdd}
C {lab_pin.sym} 380 1250 0 0 {name=p109 lab=ia}
C {lab_pin.sym} 420 1280 0 1 {name=p110 lab=ic}
C {lab_pin.sym} 420 1250 0 1 {name=p111 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1350 0 0 {name=M33 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M32} 440 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1320 0 1 {name=p112 lab=ic}
C {lab_pin.sym} 380 1350 0 0 {name=p113 lab=ia}
C {lab_pin.sym} 420 1380 0 1 {name=p114 lab=vss}
C {lab_pin.sym} 420 1350 0 1 {name=p115 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1250 0 0 {name=M34 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three comparator clocks, a divider and wire, about 60 fF} 840 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1220 0 1 {name=p116 lab=vdd}
C {lab_pin.sym} 780 1250 0 0 {name=p117 lab=ic}
C {lab_pin.sym} 820 1280 0 1 {name=p118 lab=i}
C {lab_pin.sym} 820 1250 0 1 {name=p119 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1350 0 0 {name=M35 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M34} 840 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1320 0 1 {name=p120 lab=i}
C {lab_pin.sym} 780 1350 0 0 {name=p121 lab=ic}
C {lab_pin.sym} 820 1380 0 1 {name=p122 lab=vss}
C {lab_pin.sym} 820 1350 0 1 {name=p123 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1550 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M30} 40 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1520 0 1 {name=p124 lab=vdd}
C {lab_pin.sym} -20 1550 0 0 {name=p125 lab=a}
C {lab_pin.sym} 20 1580 0 1 {name=p126 lab=iba}
C {lab_pin.sym} 20 1550 0 1 {name=p127 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1650 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M31} 40 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1620 0 1 {name=p128 lab=iba}
C {lab_pin.sym} -20 1650 0 0 {name=p129 lab=a}
C {lab_pin.sym} 20 1680 0 1 {name=p130 lab=vss}
C {lab_pin.sym} 20 1650 0 1 {name=p131 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1550 0 0 {name=M38 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M32} 440 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1520 0 1 {name=p132 lab=vdd}
C {lab_pin.sym} 380 1550 0 0 {name=p133 lab=iba}
C {lab_pin.sym} 420 1580 0 1 {name=p134 lab=ibb}
C {lab_pin.sym} 420 1550 0 1 {name=p135 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1650 0 0 {name=M39 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M33} 440 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1620 0 1 {name=p136 lab=ibb}
C {lab_pin.sym} 380 1650 0 0 {name=p137 lab=iba}
C {lab_pin.sym} 420 1680 0 1 {name=p138 lab=vss}
C {lab_pin.sym} 420 1650 0 1 {name=p139 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1550 0 0 {name=M40 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M34} 840 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1520 0 1 {name=p140 lab=vdd}
C {lab_pin.sym} 780 1550 0 0 {name=p141 lab=ibb}
C {lab_pin.sym} 820 1580 0 1 {name=p142 lab=ib}
C {lab_pin.sym} 820 1550 0 1 {name=p143 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1650 0 0 {name=M41 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M35} 840 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1620 0 1 {name=p144 lab=ib}
C {lab_pin.sym} 780 1650 0 0 {name=p145 lab=ibb}
C {lab_pin.sym} 820 1680 0 1 {name=p146 lab=vss}
C {lab_pin.sym} 820 1650 0 1 {name=p147 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1850 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M30} 40 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1820 0 1 {name=p148 lab=vdd}
C {lab_pin.sym} -20 1850 0 0 {name=p149 lab=bb}
C {lab_pin.sym} 20 1880 0 1 {name=p150 lab=qa}
C {lab_pin.sym} 20 1850 0 1 {name=p151 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1950 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M31} 40 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1920 0 1 {name=p152 lab=qa}
C {lab_pin.sym} -20 1950 0 0 {name=p153 lab=bb}
C {lab_pin.sym} 20 1980 0 1 {name=p154 lab=vss}
C {lab_pin.sym} 20 1950 0 1 {name=p155 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1850 0 0 {name=M44 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M32} 440 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1820 0 1 {name=p156 lab=vdd}
C {lab_pin.sym} 380 1850 0 0 {name=p157 lab=qa}
C {lab_pin.sym} 420 1880 0 1 {name=p158 lab=qc}
C {lab_pin.sym} 420 1850 0 1 {name=p159 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1950 0 0 {name=M45 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M33} 440 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1920 0 1 {name=p160 lab=qc}
C {lab_pin.sym} 380 1950 0 0 {name=p161 lab=qa}
C {lab_pin.sym} 420 1980 0 1 {name=p162 lab=vss}
C {lab_pin.sym} 420 1950 0 1 {name=p163 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1850 0 0 {name=M46 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M34} 840 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1820 0 1 {name=p164 lab=vdd}
C {lab_pin.sym} 780 1850 0 0 {name=p165 lab=qc}
C {lab_pin.sym} 820 1880 0 1 {name=p166 lab=q}
C {lab_pin.sym} 820 1850 0 1 {name=p167 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1950 0 0 {name=M47 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M35} 840 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1920 0 1 {name=p168 lab=q}
C {lab_pin.sym} 780 1950 0 0 {name=p169 lab=qc}
C {lab_pin.sym} 820 1980 0 1 {name=p170 lab=vss}
C {lab_pin.sym} 820 1950 0 1 {name=p171 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2150 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M30} 40 2110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2120 0 1 {name=p172 lab=vdd}
C {lab_pin.sym} -20 2150 0 0 {name=p173 lab=b}
C {lab_pin.sym} 20 2180 0 1 {name=p174 lab=qba}
C {lab_pin.sym} 20 2150 0 1 {name=p175 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2250 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M31} 40 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2220 0 1 {name=p176 lab=qba}
C {lab_pin.sym} -20 2250 0 0 {name=p177 lab=b}
C {lab_pin.sym} 20 2280 0 1 {name=p178 lab=vss}
C {lab_pin.sym} 20 2250 0 1 {name=p179 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2150 0 0 {name=M50 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M32} 440 2110 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2120 0 1 {name=p180 lab=vdd}
C {lab_pin.sym} 380 2150 0 0 {name=p181 lab=qba}
C {lab_pin.sym} 420 2180 0 1 {name=p182 lab=qbc}
C {lab_pin.sym} 420 2150 0 1 {name=p183 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2250 0 0 {name=M51 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M33} 440 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2220 0 1 {name=p184 lab=qbc}
C {lab_pin.sym} 380 2250 0 0 {name=p185 lab=qba}
C {lab_pin.sym} 420 2280 0 1 {name=p186 lab=vss}
C {lab_pin.sym} 420 2250 0 1 {name=p187 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2150 0 0 {name=M52 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M34} 840 2110 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2120 0 1 {name=p188 lab=vdd}
C {lab_pin.sym} 780 2150 0 0 {name=p189 lab=qbc}
C {lab_pin.sym} 820 2180 0 1 {name=p190 lab=qb}
C {lab_pin.sym} 820 2150 0 1 {name=p191 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2250 0 0 {name=M53 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M35} 840 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2220 0 1 {name=p192 lab=qb}
C {lab_pin.sym} 780 2250 0 0 {name=p193 lab=qbc}
C {lab_pin.sym} 820 2280 0 1 {name=p194 lab=vss}
C {lab_pin.sym} 820 2250 0 1 {name=p195 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 350 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset, holds ab high whatever ck does} 1640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 320 0 1 {name=p300 lab=vdd}
C {lab_pin.sym} 1580 350 0 0 {name=p301 lab=rstb}
C {lab_pin.sym} 1620 380 0 1 {name=p302 lab=ab}
C {lab_pin.sym} 1620 350 0 1 {name=p303 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 450 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off, matches the load of M54 on a} 1640 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 420 0 1 {name=p304 lab=vdd}
C {lab_pin.sym} 1580 450 0 0 {name=p305 lab=vdd}
C {lab_pin.sym} 1620 480 0 1 {name=p306 lab=a}
C {lab_pin.sym} 1620 450 0 1 {name=p307 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 850 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M54} 1640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 820 0 1 {name=p308 lab=vdd}
C {lab_pin.sym} 1580 850 0 0 {name=p309 lab=rstb}
C {lab_pin.sym} 1620 880 0 1 {name=p310 lab=bb}
C {lab_pin.sym} 1620 850 0 1 {name=p311 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 950 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M56} 1640 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 920 0 1 {name=p312 lab=vdd}
C {lab_pin.sym} 1580 950 0 0 {name=p313 lab=vdd}
C {lab_pin.sym} 1620 980 0 1 {name=p314 lab=b}
C {lab_pin.sym} 1620 950 0 1 {name=p315 lab=vdd}
