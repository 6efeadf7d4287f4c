v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Latch a takes not b while ck is high, latch b takes a while ckb is high.
Each latch node is written by a clocked NMOS stack and a clocked PMOS stack, so both nodes of a
latch are driven on every edge and each phase stays high for close to 1,000 ps at every corner.
The four latch nodes carry equal loads, which is why M17, M18, M33 and M34 are present though always off.
Reset drives both nodes of each latch, a and b low and ab and bb high, and opens every write stack,
so the state does not depend on ck.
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
T {reset is a level, a small inverter serves} 40 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -180 0 1 {name=p10 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=p11 lab=rst}
C {lab_pin.sym} 20 -120 0 1 {name=p12 lab=rstb}
C {lab_pin.sym} 20 -150 0 1 {name=p13 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M1} 440 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -180 0 1 {name=p14 lab=rstb}
C {lab_pin.sym} 380 -150 0 0 {name=p15 lab=rst}
C {lab_pin.sym} 420 -120 0 1 {name=p16 lab=vss}
C {lab_pin.sym} 420 -150 0 1 {name=p17 lab=vss}
T {latch a, clocked by ck} 0 100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 210 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, holds the state while the clock is stopped} 40 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 180 0 1 {name=p18 lab=vdd}
C {lab_pin.sym} -20 210 0 0 {name=p19 lab=ab}
C {lab_pin.sym} 20 240 0 1 {name=p20 lab=a}
C {lab_pin.sym} 20 210 0 1 {name=p21 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 210 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper} 440 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 180 0 1 {name=p22 lab=a}
C {lab_pin.sym} 380 210 0 0 {name=p23 lab=ab}
C {lab_pin.sym} 420 240 0 1 {name=p24 lab=vss}
C {lab_pin.sym} 420 210 0 1 {name=p25 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 210 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M3} 840 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 180 0 1 {name=p26 lab=vdd}
C {lab_pin.sym} 780 210 0 0 {name=p27 lab=a}
C {lab_pin.sym} 820 240 0 1 {name=p28 lab=ab}
C {lab_pin.sym} 820 210 0 1 {name=p29 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 210 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M4} 1240 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 180 0 1 {name=p30 lab=ab}
C {lab_pin.sym} 1180 210 0 0 {name=p31 lab=a}
C {lab_pin.sym} 1220 240 0 1 {name=p32 lab=vss}
C {lab_pin.sym} 1220 210 0 1 {name=p33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 310 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {write down, three in series beat the keeper} 40 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 280 0 1 {name=p34 lab=ab}
C {lab_pin.sym} -20 310 0 0 {name=p35 lab=bb}
C {lab_pin.sym} 20 340 0 1 {name=p36 lab=aw}
C {lab_pin.sym} 20 310 0 1 {name=p37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 310 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M7} 440 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 280 0 1 {name=p38 lab=a}
C {lab_pin.sym} 380 310 0 0 {name=p39 lab=b}
C {lab_pin.sym} 420 340 0 1 {name=p40 lab=aw}
C {lab_pin.sym} 420 310 0 1 {name=p41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 310 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock switch, equal to M25 on ckb, light on the spine} 840 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 280 0 1 {name=p42 lab=aw}
C {lab_pin.sym} 780 310 0 0 {name=p43 lab=ck}
C {lab_pin.sym} 820 340 0 1 {name=p44 lab=at}
C {lab_pin.sym} 820 310 0 1 {name=p45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 310 0 0 {name=M10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide, so the reset gate costs little write current} 1240 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 280 0 1 {name=p46 lab=at}
C {lab_pin.sym} 1180 310 0 0 {name=p47 lab=rstb}
C {lab_pin.sym} 1220 340 0 1 {name=p48 lab=vss}
C {lab_pin.sym} 1220 310 0 1 {name=p49 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 410 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {write up, twice M7 for equal edges} 40 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 380 0 1 {name=p50 lab=ap}
C {lab_pin.sym} -20 410 0 0 {name=p51 lab=bb}
C {lab_pin.sym} 20 440 0 1 {name=p52 lab=ab}
C {lab_pin.sym} 20 410 0 1 {name=p53 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 410 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M11} 440 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 380 0 1 {name=p54 lab=ap}
C {lab_pin.sym} 380 410 0 0 {name=p55 lab=b}
C {lab_pin.sym} 420 440 0 1 {name=p56 lab=a}
C {lab_pin.sym} 420 410 0 1 {name=p57 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 410 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock switch, equal to M29 on ck, light on the spine} 840 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 380 0 1 {name=p58 lab=ah}
C {lab_pin.sym} 780 410 0 0 {name=p59 lab=ckb}
C {lab_pin.sym} 820 440 0 1 {name=p60 lab=ap}
C {lab_pin.sym} 820 410 0 1 {name=p61 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 410 0 0 {name=M14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M10} 1240 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 380 0 1 {name=p62 lab=vdd}
C {lab_pin.sym} 1180 410 0 0 {name=p63 lab=rst}
C {lab_pin.sym} 1220 440 0 1 {name=p64 lab=ah}
C {lab_pin.sym} 1220 410 0 1 {name=p65 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, beats the keeper alone} 40 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 480 0 1 {name=p66 lab=a}
C {lab_pin.sym} -20 510 0 0 {name=p67 lab=rst}
C {lab_pin.sym} 20 540 0 1 {name=p68 lab=vss}
C {lab_pin.sym} 20 510 0 1 {name=p69 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 510 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset, holds ab high whatever ck does} 440 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 480 0 1 {name=p70 lab=vdd}
C {lab_pin.sym} 380 510 0 0 {name=p71 lab=rstb}
C {lab_pin.sym} 420 540 0 1 {name=p72 lab=ab}
C {lab_pin.sym} 420 510 0 1 {name=p73 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 510 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off, matches the load of M15 on ab} 840 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 480 0 1 {name=p74 lab=ab}
C {lab_pin.sym} 780 510 0 0 {name=p75 lab=vss}
C {lab_pin.sym} 820 540 0 1 {name=p76 lab=vss}
C {lab_pin.sym} 820 510 0 1 {name=p77 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 510 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off, matches the load of M16 on a} 1240 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 480 0 1 {name=p78 lab=vdd}
C {lab_pin.sym} 1180 510 0 0 {name=p79 lab=vdd}
C {lab_pin.sym} 1220 540 0 1 {name=p80 lab=a}
C {lab_pin.sym} 1220 510 0 1 {name=p81 lab=vdd}
T {latch b, clocked by ckb} 0 760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 870 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, holds the state while the clock is stopped} 40 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 840 0 1 {name=p82 lab=vdd}
C {lab_pin.sym} -20 870 0 0 {name=p83 lab=bb}
C {lab_pin.sym} 20 900 0 1 {name=p84 lab=b}
C {lab_pin.sym} 20 870 0 1 {name=p85 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 870 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper} 440 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 840 0 1 {name=p86 lab=b}
C {lab_pin.sym} 380 870 0 0 {name=p87 lab=bb}
C {lab_pin.sym} 420 900 0 1 {name=p88 lab=vss}
C {lab_pin.sym} 420 870 0 1 {name=p89 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 870 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M19} 840 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 840 0 1 {name=p90 lab=vdd}
C {lab_pin.sym} 780 870 0 0 {name=p91 lab=b}
C {lab_pin.sym} 820 900 0 1 {name=p92 lab=bb}
C {lab_pin.sym} 820 870 0 1 {name=p93 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 870 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M20} 1240 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 840 0 1 {name=p94 lab=bb}
C {lab_pin.sym} 1180 870 0 0 {name=p95 lab=b}
C {lab_pin.sym} 1220 900 0 1 {name=p96 lab=vss}
C {lab_pin.sym} 1220 870 0 1 {name=p97 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 970 0 0 {name=M23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {write down, three in series beat the keeper} 40 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 940 0 1 {name=p98 lab=bb}
C {lab_pin.sym} -20 970 0 0 {name=p99 lab=a}
C {lab_pin.sym} 20 1000 0 1 {name=p100 lab=bw}
C {lab_pin.sym} 20 970 0 1 {name=p101 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 970 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M23} 440 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 940 0 1 {name=p102 lab=b}
C {lab_pin.sym} 380 970 0 0 {name=p103 lab=ab}
C {lab_pin.sym} 420 1000 0 1 {name=p104 lab=bw}
C {lab_pin.sym} 420 970 0 1 {name=p105 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 970 0 0 {name=M25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock switch, equal to M9 on ck, light on the spine} 840 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 940 0 1 {name=p106 lab=bw}
C {lab_pin.sym} 780 970 0 0 {name=p107 lab=ckb}
C {lab_pin.sym} 820 1000 0 1 {name=p108 lab=bt}
C {lab_pin.sym} 820 970 0 1 {name=p109 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 970 0 0 {name=M26 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide, so the reset gate costs little write current} 1240 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 940 0 1 {name=p110 lab=bt}
C {lab_pin.sym} 1180 970 0 0 {name=p111 lab=rstb}
C {lab_pin.sym} 1220 1000 0 1 {name=p112 lab=vss}
C {lab_pin.sym} 1220 970 0 1 {name=p113 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1070 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {write up, twice M23 for equal edges} 40 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1040 0 1 {name=p114 lab=bp}
C {lab_pin.sym} -20 1070 0 0 {name=p115 lab=a}
C {lab_pin.sym} 20 1100 0 1 {name=p116 lab=bb}
C {lab_pin.sym} 20 1070 0 1 {name=p117 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1070 0 0 {name=M28 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M27} 440 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1040 0 1 {name=p118 lab=bp}
C {lab_pin.sym} 380 1070 0 0 {name=p119 lab=ab}
C {lab_pin.sym} 420 1100 0 1 {name=p120 lab=b}
C {lab_pin.sym} 420 1070 0 1 {name=p121 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1070 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock switch, equal to M13 on ckb, light on the spine} 840 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1040 0 1 {name=p122 lab=bh}
C {lab_pin.sym} 780 1070 0 0 {name=p123 lab=ck}
C {lab_pin.sym} 820 1100 0 1 {name=p124 lab=bp}
C {lab_pin.sym} 820 1070 0 1 {name=p125 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1070 0 0 {name=M30 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M26} 1240 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1040 0 1 {name=p126 lab=vdd}
C {lab_pin.sym} 1180 1070 0 0 {name=p127 lab=rst}
C {lab_pin.sym} 1220 1100 0 1 {name=p128 lab=bh}
C {lab_pin.sym} 1220 1070 0 1 {name=p129 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1170 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, beats the keeper alone} 40 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1140 0 1 {name=p130 lab=b}
C {lab_pin.sym} -20 1170 0 0 {name=p131 lab=rst}
C {lab_pin.sym} 20 1200 0 1 {name=p132 lab=vss}
C {lab_pin.sym} 20 1170 0 1 {name=p133 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1170 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset, holds bb high whatever ck does} 440 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1140 0 1 {name=p134 lab=vdd}
C {lab_pin.sym} 380 1170 0 0 {name=p135 lab=rstb}
C {lab_pin.sym} 420 1200 0 1 {name=p136 lab=bb}
C {lab_pin.sym} 420 1170 0 1 {name=p137 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1170 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off, matches the load of M31 on bb} 840 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1140 0 1 {name=p138 lab=bb}
C {lab_pin.sym} 780 1170 0 0 {name=p139 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=p140 lab=vss}
C {lab_pin.sym} 820 1170 0 1 {name=p141 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1170 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off, matches the load of M32 on b} 1240 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1140 0 1 {name=p142 lab=vdd}
C {lab_pin.sym} 1180 1170 0 0 {name=p143 lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=p144 lab=b}
C {lab_pin.sym} 1220 1170 0 1 {name=p145 lab=vdd}
T {phase buffers, i from ab, ib from a, q from bb, qb from b} 0 1420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1530 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first stage, light load on the latch} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1500 0 1 {name=p146 lab=vdd}
C {lab_pin.sym} -20 1530 0 0 {name=p147 lab=ab}
C {lab_pin.sym} 20 1560 0 1 {name=p148 lab=i1}
C {lab_pin.sym} 20 1530 0 1 {name=p149 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1530 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M35} 440 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1500 0 1 {name=p150 lab=i1}
C {lab_pin.sym} 380 1530 0 0 {name=p151 lab=ab}
C {lab_pin.sym} 420 1560 0 1 {name=p152 lab=vss}
C {lab_pin.sym} 420 1530 0 1 {name=p153 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1530 0 0 {name=M37 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper of about 2.5} 840 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1500 0 1 {name=p154 lab=vdd}
C {lab_pin.sym} 780 1530 0 0 {name=p155 lab=i1}
C {lab_pin.sym} 820 1560 0 1 {name=p156 lab=i2}
C {lab_pin.sym} 820 1530 0 1 {name=p157 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1530 0 0 {name=M38 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M37} 1240 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1500 0 1 {name=p158 lab=i2}
C {lab_pin.sym} 1180 1530 0 0 {name=p159 lab=i1}
C {lab_pin.sym} 1220 1560 0 1 {name=p160 lab=vss}
C {lab_pin.sym} 1220 1530 0 1 {name=p161 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1630 0 0 {name=M39 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three comparator clocks, a divider and wire, about 60 fF} 40 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1600 0 1 {name=p162 lab=vdd}
C {lab_pin.sym} -20 1630 0 0 {name=p163 lab=i2}
C {lab_pin.sym} 20 1660 0 1 {name=p164 lab=i}
C {lab_pin.sym} 20 1630 0 1 {name=p165 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1630 0 0 {name=M40 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {over half of M39, so the phase falls as fast as it rises} 440 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1600 0 1 {name=p166 lab=i}
C {lab_pin.sym} 380 1630 0 0 {name=p167 lab=i2}
C {lab_pin.sym} 420 1660 0 1 {name=p168 lab=vss}
C {lab_pin.sym} 420 1630 0 1 {name=p169 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1630 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M35} 840 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1600 0 1 {name=p170 lab=vdd}
C {lab_pin.sym} 780 1630 0 0 {name=p171 lab=a}
C {lab_pin.sym} 820 1660 0 1 {name=p172 lab=ib1}
C {lab_pin.sym} 820 1630 0 1 {name=p173 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1630 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M36} 1240 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1600 0 1 {name=p174 lab=ib1}
C {lab_pin.sym} 1180 1630 0 0 {name=p175 lab=a}
C {lab_pin.sym} 1220 1660 0 1 {name=p176 lab=vss}
C {lab_pin.sym} 1220 1630 0 1 {name=p177 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1730 0 0 {name=M43 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M37} 40 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1700 0 1 {name=p178 lab=vdd}
C {lab_pin.sym} -20 1730 0 0 {name=p179 lab=ib1}
C {lab_pin.sym} 20 1760 0 1 {name=p180 lab=ib2}
C {lab_pin.sym} 20 1730 0 1 {name=p181 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1730 0 0 {name=M44 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M38} 440 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1700 0 1 {name=p182 lab=ib2}
C {lab_pin.sym} 380 1730 0 0 {name=p183 lab=ib1}
C {lab_pin.sym} 420 1760 0 1 {name=p184 lab=vss}
C {lab_pin.sym} 420 1730 0 1 {name=p185 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1730 0 0 {name=M45 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M39} 840 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1700 0 1 {name=p186 lab=vdd}
C {lab_pin.sym} 780 1730 0 0 {name=p187 lab=ib2}
C {lab_pin.sym} 820 1760 0 1 {name=p188 lab=ib}
C {lab_pin.sym} 820 1730 0 1 {name=p189 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1730 0 0 {name=M46 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M40} 1240 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1700 0 1 {name=p190 lab=ib}
C {lab_pin.sym} 1180 1730 0 0 {name=p191 lab=ib2}
C {lab_pin.sym} 1220 1760 0 1 {name=p192 lab=vss}
C {lab_pin.sym} 1220 1730 0 1 {name=p193 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1830 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M35} 40 1790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1800 0 1 {name=p194 lab=vdd}
C {lab_pin.sym} -20 1830 0 0 {name=p195 lab=bb}
C {lab_pin.sym} 20 1860 0 1 {name=p196 lab=q1}
C {lab_pin.sym} 20 1830 0 1 {name=p197 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1830 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M36} 440 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1800 0 1 {name=p198 lab=q1}
C {lab_pin.sym} 380 1830 0 0 {name=p199 lab=bb}
C {lab_pin.sym} 420 1860 0 1 {name=p200 lab=vss}
C {lab_pin.sym} 420 1830 0 1 {name=p201 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1830 0 0 {name=M49 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M37} 840 1790 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1800 0 1 {name=p202 lab=vdd}
C {lab_pin.sym} 780 1830 0 0 {name=p203 lab=q1}
C {lab_pin.sym} 820 1860 0 1 {name=p204 lab=q2}
C {lab_pin.sym} 820 1830 0 1 {name=p205 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1830 0 0 {name=M50 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M38} 1240 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1800 0 1 {name=p206 lab=q2}
C {lab_pin.sym} 1180 1830 0 0 {name=p207 lab=q1}
C {lab_pin.sym} 1220 1860 0 1 {name=p208 lab=vss}
C {lab_pin.sym} 1220 1830 0 1 {name=p209 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1930 0 0 {name=M51 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M39} 40 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1900 0 1 {name=p210 lab=vdd}
C {lab_pin.sym} -20 1930 0 0 {name=p211 lab=q2}
C {lab_pin.sym} 20 1960 0 1 {name=p212 lab=q}
C {lab_pin.sym} 20 1930 0 1 {name=p213 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1930 0 0 {name=M52 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M40} 440 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1900 0 1 {name=p214 lab=q}
C {lab_pin.sym} 380 1930 0 0 {name=p215 lab=q2}
C {lab_pin.sym} 420 1960 0 1 {name=p216 lab=vss}
C {lab_pin.sym} 420 1930 0 1 {name=p217 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1930 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M35} 840 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1900 0 1 {name=p218 lab=vdd}
C {lab_pin.sym} 780 1930 0 0 {name=p219 lab=b}
C {lab_pin.sym} 820 1960 0 1 {name=p220 lab=qb1}
C {lab_pin.sym} 820 1930 0 1 {name=p221 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1930 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M36} 1240 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1900 0 1 {name=p222 lab=qb1}
C {lab_pin.sym} 1180 1930 0 0 {name=p223 lab=b}
C {lab_pin.sym} 1220 1960 0 1 {name=p224 lab=vss}
C {lab_pin.sym} 1220 1930 0 1 {name=p225 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2030 0 0 {name=M55 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M37} 40 1990 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2000 0 1 {name=p226 lab=vdd}
C {lab_pin.sym} -20 2030 0 0 {name=p227 lab=qb1}
C {lab_pin.sym} 20 2060 0 1 {name=p228 lab=qb2}
C {lab_pin.sym} 20 2030 0 1 {name=p229 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2030 0 0 {name=M56 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M38} 440 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2000 0 1 {name=p230 lab=qb2}
C {lab_pin.sym} 380 2030 0 0 {name=p231 lab=qb1}
C {lab_pin.sym} 420 2060 0 1 {name=p232 lab=vss}
C {lab_pin.sym} 420 2030 0 1 {name=p233 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2030 0 0 {name=M57 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M39} 840 1990 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2000 0 1 {name=p234 lab=vdd}
C {lab_pin.sym} 780 2030 0 0 {name=p235 lab=qb2}
C {lab_pin.sym} 820 2060 0 1 {name=p236 lab=qb}
C {lab_pin.sym} 820 2030 0 1 {name=p237 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2030 0 0 {name=M58 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M40} 1240 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2000 0 1 {name=p238 lab=qb}
C {lab_pin.sym} 1180 2030 0 0 {name=p239 lab=qb2}
C {lab_pin.sym} 1220 2060 0 1 {name=p240 lab=vss}
C {lab_pin.sym} 1220 2030 0 1 {name=p241 lab=vss}
