v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -700 0 0 {name=p1 lab=in}
C {ipin.sym} -1200 -680 0 0 {name=p2 lab=ref}
C {ipin.sym} -1200 -660 0 0 {name=p3 lab=trim5}
C {ipin.sym} -1200 -640 0 0 {name=p4 lab=trim4}
C {ipin.sym} -1200 -620 0 0 {name=p5 lab=trim3}
C {ipin.sym} -1200 -600 0 0 {name=p6 lab=trim2}
C {ipin.sym} -1200 -580 0 0 {name=p7 lab=trim1}
C {ipin.sym} -1200 -560 0 0 {name=p8 lab=trim0}
C {ipin.sym} -1200 -540 0 0 {name=p9 lab=clk}
C {opin.sym} -1200 -520 0 0 {name=p10 lab=q}
C {opin.sym} -1200 -500 0 0 {name=p11 lab=qb}
C {iopin.sym} -1200 -480 0 0 {name=p12 lab=vdd}
C {iopin.sym} -1200 -460 0 0 {name=p13 lab=vss}
T {StrongARM for the mid tap with complementary pairs. The NMOS pair integrates on pa and pb, and
the PMOS pair feeds the sources of the PMOS latch devices, so both pairs push x the same way
and never drive one node against each other. While clk is low every internal node (tail, pa, pb,
ua, ub, xa, xb) is pulled to vdd, and pa is shorted to pb and xa to xb. x drives one small
inverter only. Trim is binary MOS capacitance on pa and pb as in rx_comparator_hi.} -1200 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -600 0 0 {name=Mtail l=0.13u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -630 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -820 -600 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -780 -570 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -780 -600 0 1 {name=l4 lab=vss}
T {wide, the nmos pair has little overdrive at mid-rail at slow} -700 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -440 0 0 {name=Minput l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -470 0 1 {name=l5 lab=pa}
C {lab_pin.sym} -820 -440 0 0 {name=l6 lab=in}
C {lab_pin.sym} -780 -410 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -780 -440 0 1 {name=l8 lab=vss}
T {nmos pair, wide for gain at 0.57 V at slow} -700 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -280 0 0 {name=Mreference l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -310 0 1 {name=l9 lab=pb}
C {lab_pin.sym} -820 -280 0 0 {name=l10 lab=ref}
C {lab_pin.sym} -780 -250 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -780 -280 0 1 {name=l12 lab=vss}
T {matches the input device} -700 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -120 0 0 {name=Mlatch_na l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -150 0 1 {name=l13 lab=xa}
C {lab_pin.sym} -820 -120 0 0 {name=l14 lab=xb}
C {lab_pin.sym} -780 -90 0 1 {name=l15 lab=pa}
C {lab_pin.sym} -780 -120 0 1 {name=l16 lab=vss}
T {regeneration} -700 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 40 0 0 {name=Mlatch_nb l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 10 0 1 {name=l17 lab=xb}
C {lab_pin.sym} -820 40 0 0 {name=l18 lab=xa}
C {lab_pin.sym} -780 70 0 1 {name=l19 lab=pb}
C {lab_pin.sym} -780 40 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 200 0 0 {name=Mreset_xa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -820 200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} -780 230 0 1 {name=l23 lab=xa}
C {lab_pin.sym} -780 200 0 1 {name=l24 lab=vdd}
T {restores x within half a period at slow} -700 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 360 0 0 {name=Mreset_xb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -820 360 0 0 {name=l26 lab=clk}
C {lab_pin.sym} -780 390 0 1 {name=l27 lab=xb}
C {lab_pin.sym} -780 360 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 520 0 0 {name=Mreset_pa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 490 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -820 520 0 0 {name=l30 lab=clk}
C {lab_pin.sym} -780 550 0 1 {name=l31 lab=pa}
C {lab_pin.sym} -780 520 0 1 {name=l32 lab=vdd}
T {restores the integration node, as x} -700 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 680 0 0 {name=Mreset_pb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 650 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -820 680 0 0 {name=l34 lab=clk}
C {lab_pin.sym} -780 710 0 1 {name=l35 lab=pb}
C {lab_pin.sym} -780 680 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 840 0 0 {name=Mreset_tail l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 810 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -820 840 0 0 {name=l38 lab=clk}
C {lab_pin.sym} -780 870 0 1 {name=l39 lab=tail}
C {lab_pin.sym} -780 840 0 1 {name=l40 lab=vdd}
T {tail starts from vdd every cycle, whatever the last input, also with the input at the rail} -700 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1000 0 0 {name=Mtrim0 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 970 0 1 {name=l41 lab=trim0}
C {lab_pin.sym} -820 1000 0 0 {name=l42 lab=pb}
C {lab_pin.sym} -780 1030 0 1 {name=l43 lab=trim0}
C {lab_pin.sym} -780 1000 0 1 {name=l44 lab=vss}
T {unit finger 0.15 by 0.6 um. every trim device repeats it, so that the narrow-width shift of the capacitance scales with the weight at every corner} -700 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1160 0 0 {name=Mtrim1 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 1130 0 1 {name=l45 lab=trim1}
C {lab_pin.sym} -820 1160 0 0 {name=l46 lab=pb}
C {lab_pin.sym} -780 1190 0 1 {name=l47 lab=trim1}
C {lab_pin.sym} -780 1160 0 1 {name=l48 lab=vss}
T {half of weight 2} -700 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -600 0 0 {name=Mtrim2 l=0.6u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -630 0 1 {name=l49 lab=trim2}
C {lab_pin.sym} 80 -600 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 120 -570 0 1 {name=l51 lab=trim2}
C {lab_pin.sym} 120 -600 0 1 {name=l52 lab=vss}
T {half of weight 4} 200 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -440 0 0 {name=Mtrim3 l=0.6u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -470 0 1 {name=l53 lab=trim3}
C {lab_pin.sym} 80 -440 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 120 -410 0 1 {name=l55 lab=trim3}
C {lab_pin.sym} 120 -440 0 1 {name=l56 lab=vss}
T {bits 1 to 5 put half their weight on each node, so every code loads pa and pb alike} 200 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -280 0 0 {name=Mtrim4 l=0.6u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -310 0 1 {name=l57 lab=trim4}
C {lab_pin.sym} 80 -280 0 0 {name=l58 lab=pb}
C {lab_pin.sym} 120 -250 0 1 {name=l59 lab=trim4}
C {lab_pin.sym} 120 -280 0 1 {name=l60 lab=vss}
T {half of weight 16} 200 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=Mtrim5 l=0.6u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -150 0 1 {name=l61 lab=trim5_b}
C {lab_pin.sym} 80 -120 0 0 {name=l62 lab=pb}
C {lab_pin.sym} 120 -90 0 1 {name=l63 lab=trim5_b}
C {lab_pin.sym} 120 -120 0 1 {name=l64 lab=vss}
T {half of the sign bit, on pb while trim5 is high} 200 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=Mtrim_dummy l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 80 40 0 0 {name=l66 lab=pa}
C {lab_pin.sym} 120 70 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 120 40 0 1 {name=l68 lab=vss}
T {off, matches bit 0 on pb} 200 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -600 0 0 {name=Mtrim3_pa l=0.6u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=ltrim_3ad lab=trim3_b}
C {lab_pin.sym} 2980 -600 0 0 {name=ltrim_3ag lab=pa}
C {lab_pin.sym} 3020 -570 0 1 {name=ltrim_3as lab=trim3_b}
C {lab_pin.sym} 3020 -600 0 1 {name=ltrim_3ab lab=vss}
T {other half of bit 3, through its inverter} 3100 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -440 0 0 {name=Mtrim4_pa l=0.6u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -470 0 1 {name=ltrim_4ad lab=trim4_b}
C {lab_pin.sym} 2980 -440 0 0 {name=ltrim_4ag lab=pa}
C {lab_pin.sym} 3020 -410 0 1 {name=ltrim_4as lab=trim4_b}
C {lab_pin.sym} 3020 -440 0 1 {name=ltrim_4ab lab=vss}
T {other half of bit 4} 3100 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -280 0 0 {name=Mtrim5_pa l=0.6u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -310 0 1 {name=ltrim_5ad lab=trim5}
C {lab_pin.sym} 2980 -280 0 0 {name=ltrim_5ag lab=pa}
C {lab_pin.sym} 3020 -250 0 1 {name=ltrim_5as lab=trim5}
C {lab_pin.sym} 3020 -280 0 1 {name=ltrim_5ab lab=vss}
T {other half of the sign bit, on pa while trim5 is low} 3100 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -120 0 0 {name=Mtrim1_pa l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -150 0 1 {name=ltrim_rd lab=trim1_b}
C {lab_pin.sym} 2980 -120 0 0 {name=ltrim_rg lab=pa}
C {lab_pin.sym} 3020 -90 0 1 {name=ltrim_rs lab=trim1_b}
C {lab_pin.sym} 3020 -120 0 1 {name=ltrim_rb lab=vss}
T {other half of bit 1} 3100 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 40 0 0 {name=Mtrim_invert3_p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 10 0 1 {name=ltrim_3pd lab=vdd}
C {lab_pin.sym} 2980 40 0 0 {name=ltrim_3pg lab=trim3}
C {lab_pin.sym} 3020 70 0 1 {name=ltrim_3ps lab=trim3_b}
C {lab_pin.sym} 3020 40 0 1 {name=ltrim_3pb lab=vdd}
T {8 um, so that the line holds while pa swings under the bit} 3100 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=Mtrim_invert3_n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=ltrim_3nd lab=trim3_b}
C {lab_pin.sym} 2980 200 0 0 {name=ltrim_3ng lab=trim3}
C {lab_pin.sym} 3020 230 0 1 {name=ltrim_3ns lab=vss}
C {lab_pin.sym} 3020 200 0 1 {name=ltrim_3nb lab=vss}
T {as the pmos} 3100 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 360 0 0 {name=Mtrim_invert4_p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 330 0 1 {name=ltrim_4pd lab=vdd}
C {lab_pin.sym} 2980 360 0 0 {name=ltrim_4pg lab=trim4}
C {lab_pin.sym} 3020 390 0 1 {name=ltrim_4ps lab=trim4_b}
C {lab_pin.sym} 3020 360 0 1 {name=ltrim_4pb lab=vdd}
T {as bit 3} 3100 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 520 0 0 {name=Mtrim_invert4_n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 490 0 1 {name=ltrim_4nd lab=trim4_b}
C {lab_pin.sym} 2980 520 0 0 {name=ltrim_4ng lab=trim4}
C {lab_pin.sym} 3020 550 0 1 {name=ltrim_4ns lab=vss}
C {lab_pin.sym} 3020 520 0 1 {name=ltrim_4nb lab=vss}
T {as bit 3} 3100 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 680 0 0 {name=Mtrim_invert5_p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 650 0 1 {name=ltrim_5pd lab=vdd}
C {lab_pin.sym} 2980 680 0 0 {name=ltrim_5pg lab=trim5}
C {lab_pin.sym} 3020 710 0 1 {name=ltrim_5ps lab=trim5_b}
C {lab_pin.sym} 3020 680 0 1 {name=ltrim_5pb lab=vdd}
T {as bit 3} 3100 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 840 0 0 {name=Mtrim_invert5_n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 810 0 1 {name=ltrim_5nd lab=trim5_b}
C {lab_pin.sym} 2980 840 0 0 {name=ltrim_5ng lab=trim5}
C {lab_pin.sym} 3020 870 0 1 {name=ltrim_5ns lab=vss}
C {lab_pin.sym} 3020 840 0 1 {name=ltrim_5nb lab=vss}
T {as bit 3} 3100 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1000 0 0 {name=Mtrim2_pa l=0.6u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=ltrim_2ad lab=trim2_b}
C {lab_pin.sym} 2980 1000 0 0 {name=ltrim_2ag lab=pa}
C {lab_pin.sym} 3020 1030 0 1 {name=ltrim_2as lab=trim2_b}
C {lab_pin.sym} 3020 1000 0 1 {name=ltrim_2ab lab=vss}
T {other half of bit 2} 3100 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1160 0 0 {name=Mtrim_invert1_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1130 0 1 {name=ltrim_1pd lab=vdd}
C {lab_pin.sym} 2980 1160 0 0 {name=ltrim_1pg lab=trim1}
C {lab_pin.sym} 3020 1190 0 1 {name=ltrim_1ps lab=trim1_b}
C {lab_pin.sym} 3020 1160 0 1 {name=ltrim_1pb lab=vdd}
T {2 um, a quarter of bit 3's for at most half its load} 3100 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1320 0 0 {name=Mtrim_invert1_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1290 0 1 {name=ltrim_1nd lab=trim1_b}
C {lab_pin.sym} 2980 1320 0 0 {name=ltrim_1ng lab=trim1}
C {lab_pin.sym} 3020 1350 0 1 {name=ltrim_1ns lab=vss}
C {lab_pin.sym} 3020 1320 0 1 {name=ltrim_1nb lab=vss}
T {as the pmos} 3100 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1480 0 0 {name=Mtrim_invert2_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1450 0 1 {name=ltrim_2pd lab=vdd}
C {lab_pin.sym} 2980 1480 0 0 {name=ltrim_2pg lab=trim2}
C {lab_pin.sym} 3020 1510 0 1 {name=ltrim_2ps lab=trim2_b}
C {lab_pin.sym} 3020 1480 0 1 {name=ltrim_2pb lab=vdd}
T {as bit 1} 3100 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1640 0 0 {name=Mtrim_invert2_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1610 0 1 {name=ltrim_2nd lab=trim2_b}
C {lab_pin.sym} 2980 1640 0 0 {name=ltrim_2ng lab=trim2}
C {lab_pin.sym} 3020 1670 0 1 {name=ltrim_2ns lab=vss}
C {lab_pin.sym} 3020 1640 0 1 {name=ltrim_2nb lab=vss}
T {as bit 1} 3100 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=Mbuffer_ap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l70 lab=xa}
C {lab_pin.sym} 120 230 0 1 {name=l71 lab=ya}
C {lab_pin.sym} 120 200 0 1 {name=l72 lab=vdd}
T {trips early on a falling x} 200 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=Mbuffer_an l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=l73 lab=ya}
C {lab_pin.sym} 80 360 0 0 {name=l74 lab=xa}
C {lab_pin.sym} 120 390 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 120 360 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 520 0 0 {name=Mbuffer_bp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 490 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 80 520 0 0 {name=l78 lab=xb}
C {lab_pin.sym} 120 550 0 1 {name=l79 lab=yb}
C {lab_pin.sym} 120 520 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 680 0 0 {name=Mbuffer_bn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 650 0 1 {name=l81 lab=yb}
C {lab_pin.sym} 80 680 0 0 {name=l82 lab=xb}
C {lab_pin.sym} 120 710 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 120 680 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 840 0 0 {name=Mdrive_ap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 80 840 0 0 {name=l86 lab=ya}
C {lab_pin.sym} 120 870 0 1 {name=l87 lab=za}
C {lab_pin.sym} 120 840 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=Mdrive_an l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l89 lab=za}
C {lab_pin.sym} 80 1000 0 0 {name=l90 lab=ya}
C {lab_pin.sym} 120 1030 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 120 1000 0 1 {name=l92 lab=vss}
T {trips early on a rising y} 200 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1160 0 0 {name=Mdrive_bp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1130 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 80 1160 0 0 {name=l94 lab=yb}
C {lab_pin.sym} 120 1190 0 1 {name=l95 lab=zb}
C {lab_pin.sym} 120 1160 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=Mdrive_bn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l97 lab=zb}
C {lab_pin.sym} 980 -600 0 0 {name=l98 lab=yb}
C {lab_pin.sym} 1020 -570 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1020 -600 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -440 0 0 {name=Mq_up l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 980 -440 0 0 {name=l102 lab=za}
C {lab_pin.sym} 1020 -410 0 1 {name=l103 lab=q}
C {lab_pin.sym} 1020 -440 0 1 {name=l104 lab=vdd}
T {drives one demux input and its route} 1100 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -280 0 0 {name=Mq_down l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -310 0 1 {name=l105 lab=q}
C {lab_pin.sym} 980 -280 0 0 {name=l106 lab=yb}
C {lab_pin.sym} 1020 -250 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1020 -280 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -120 0 0 {name=Mqb_up l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 980 -120 0 0 {name=l110 lab=zb}
C {lab_pin.sym} 1020 -90 0 1 {name=l111 lab=qb}
C {lab_pin.sym} 1020 -120 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=Mqb_down l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l113 lab=qb}
C {lab_pin.sym} 980 40 0 0 {name=l114 lab=ya}
C {lab_pin.sym} 1020 70 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1020 40 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=Mkeep_qp l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l118 lab=qb}
C {lab_pin.sym} 1020 230 0 1 {name=l119 lab=q}
C {lab_pin.sym} 1020 200 0 1 {name=l120 lab=vdd}
T {weak keeper, holds q through the reset phase} 1100 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=Mkeep_qn l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l121 lab=q}
C {lab_pin.sym} 980 360 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 1020 390 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1020 360 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 520 0 0 {name=Mkeep_qbp l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l126 lab=q}
C {lab_pin.sym} 1020 550 0 1 {name=l127 lab=qb}
C {lab_pin.sym} 1020 520 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 680 0 0 {name=Mkeep_qbn l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 650 0 1 {name=l129 lab=qb}
C {lab_pin.sym} 980 680 0 0 {name=l130 lab=q}
C {lab_pin.sym} 1020 710 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1020 680 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 840 0 0 {name=Mlatch_pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l133 lab=ua}
C {lab_pin.sym} 980 840 0 0 {name=l134 lab=xb}
C {lab_pin.sym} 1020 870 0 1 {name=l135 lab=xa}
C {lab_pin.sym} 1020 840 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=Mlatch_pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l137 lab=ub}
C {lab_pin.sym} 980 1000 0 0 {name=l138 lab=xa}
C {lab_pin.sym} 1020 1030 0 1 {name=l139 lab=xb}
C {lab_pin.sym} 1020 1000 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1160 0 0 {name=Mpinput l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 980 1160 0 0 {name=l142 lab=in}
C {lab_pin.sym} 1020 1190 0 1 {name=l143 lab=ua}
C {lab_pin.sym} 1020 1160 0 1 {name=l144 lab=vdd}
T {pmos pair feeds the pmos latch sources, so it adds to the nmos pair} 1100 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -600 0 0 {name=Mpreference l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1880 -600 0 0 {name=l146 lab=ref}
C {lab_pin.sym} 1920 -570 0 1 {name=l147 lab=ub}
C {lab_pin.sym} 1920 -600 0 1 {name=l148 lab=vdd}
T {matches the pmos input device} 2000 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -440 0 0 {name=Mreset_ua l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -470 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1880 -440 0 0 {name=l150 lab=clk}
C {lab_pin.sym} 1920 -410 0 1 {name=l151 lab=ua}
C {lab_pin.sym} 1920 -440 0 1 {name=l152 lab=vdd}
T {restores the pmos pair drains} 2000 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -280 0 0 {name=Mreset_ub l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -310 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1880 -280 0 0 {name=l154 lab=clk}
C {lab_pin.sym} 1920 -250 0 1 {name=l155 lab=ub}
C {lab_pin.sym} 1920 -280 0 1 {name=l156 lab=vdd}
C {capa.sym} 1900 -120 0 0 {name=Cw1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -150 0 1 {name=l157 lab=xa}
C {lab_pin.sym} 1900 -90 0 1 {name=l158 lab=vss}
T {wire estimate} 2000 -130 0 0 0.2 0.2 {}
C {capa.sym} 1900 40 0 0 {name=Cw2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 10 0 1 {name=l159 lab=xb}
C {lab_pin.sym} 1900 70 0 1 {name=l160 lab=vss}
T {wire estimate} 2000 30 0 0 0.2 0.2 {}
C {capa.sym} 1900 200 0 0 {name=Cw3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 170 0 1 {name=l161 lab=pa}
C {lab_pin.sym} 1900 230 0 1 {name=l162 lab=vss}
T {wire estimate} 2000 190 0 0 0.2 0.2 {}
C {capa.sym} 1900 360 0 0 {name=Cw4 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 330 0 1 {name=l163 lab=pb}
C {lab_pin.sym} 1900 390 0 1 {name=l164 lab=vss}
T {wire estimate} 2000 350 0 0 0.2 0.2 {}
C {capa.sym} 1900 520 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 490 0 1 {name=l165 lab=clk}
C {lab_pin.sym} 1900 550 0 1 {name=l166 lab=vss}
T {wire estimate} 2000 510 0 0 0.2 0.2 {}
C {capa.sym} 1900 680 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 650 0 1 {name=l167 lab=q}
C {lab_pin.sym} 1900 710 0 1 {name=l168 lab=vss}
T {wire estimate} 2000 670 0 0 0.2 0.2 {}
C {capa.sym} 1900 840 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 810 0 1 {name=l169 lab=qb}
C {lab_pin.sym} 1900 870 0 1 {name=l170 lab=vss}
T {wire estimate} 2000 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -600 0 0 {name=Mequal_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=l171 lab=pb}
C {lab_pin.sym} 2780 -600 0 0 {name=l172 lab=clk}
C {lab_pin.sym} 2820 -570 0 1 {name=l173 lab=pa}
C {lab_pin.sym} 2820 -600 0 1 {name=l174 lab=vdd}
T {shorts pa to pb through the reset, so an input step late in it leaves no difference} 2900 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -440 0 0 {name=Mequal_x l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -470 0 1 {name=l175 lab=xb}
C {lab_pin.sym} 2780 -440 0 0 {name=l176 lab=clk}
C {lab_pin.sym} 2820 -410 0 1 {name=l177 lab=xa}
C {lab_pin.sym} 2820 -440 0 1 {name=l178 lab=vdd}
T {shorts xa to xb, as pa to pb} 2900 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1800 0 0 {name=Mbleed_a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 1 {name=lbleed_ad lab=pa}
C {lab_pin.sym} 2980 1800 0 0 {name=lbleed_ag lab=clk}
C {lab_pin.sym} 3020 1830 0 1 {name=lbleed_as lab=vss}
C {lab_pin.sym} 3020 1800 0 1 {name=lbleed_ab lab=vss}
T {0.6/0.3 um. pa and pb bleed to ground through each decision, so the reset lifts both from 0 whatever the input, and at slow and -40 C the latch starts sooner (a rising input at the tap taken 228 ps after the edge, 497 ps without)} 3100 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1960 0 0 {name=Mbleed_b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1930 0 1 {name=lbleed_bd lab=pb}
C {lab_pin.sym} 2980 1960 0 0 {name=lbleed_bg lab=clk}
C {lab_pin.sym} 3020 1990 0 1 {name=lbleed_bs lab=vss}
C {lab_pin.sym} 3020 1960 0 1 {name=lbleed_bb lab=vss}
T {matches the pa bleed} 3100 1950 0 0 0.2 0.2 {}
