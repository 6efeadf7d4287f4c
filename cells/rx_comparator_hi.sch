v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -700 0 0 {name=p1 lab=in}
C {ipin.sym} -1200 -680 0 0 {name=p2 lab=ref}
C {ipin.sym} -1200 -660 0 0 {name=p3 lab=cal}
C {ipin.sym} -1200 -640 0 0 {name=p4 lab=trim5}
C {ipin.sym} -1200 -620 0 0 {name=p5 lab=trim4}
C {ipin.sym} -1200 -600 0 0 {name=p6 lab=trim3}
C {ipin.sym} -1200 -580 0 0 {name=p7 lab=trim2}
C {ipin.sym} -1200 -560 0 0 {name=p8 lab=trim1}
C {ipin.sym} -1200 -540 0 0 {name=p9 lab=trim0}
C {ipin.sym} -1200 -520 0 0 {name=p10 lab=clk}
C {opin.sym} -1200 -500 0 0 {name=p11 lab=q}
C {opin.sym} -1200 -480 0 0 {name=p12 lab=qb}
C {iopin.sym} -1200 -460 0 0 {name=p13 lab=vdd}
C {iopin.sym} -1200 -440 0 0 {name=p14 lab=vss}
T {NMOS-input StrongARM. A delayed bypass (clkd) pulls the integration nodes pa and pb down about two gate
delays after the clock edge, so that the latch regenerates with full current once the input pair has integrated.
Trim is binary-weighted MOS capacitance on the integration nodes: bits 0 to 4 on pa, bit 5 (weight 32) on pb,
so that the two's-complement code is the imbalance in units. A positive code raises the threshold.} -1200 -820 0 0 0.3 0.3 {}

T {input switches} -800 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -600 0 0 {name=Mcal_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -630 0 1 {name=l1 lab=calb}
C {lab_pin.sym} -820 -600 0 0 {name=l2 lab=cal}
C {lab_pin.sym} -780 -570 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -780 -600 0 1 {name=l4 lab=vss}
T {minimum, drives four switch gates} -720 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -480 0 0 {name=Mcal_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -510 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -820 -480 0 0 {name=l6 lab=cal}
C {lab_pin.sym} -780 -450 0 1 {name=l7 lab=calb}
C {lab_pin.sym} -780 -480 0 1 {name=l8 lab=vdd}
T {twice the nmos for equal edges} -720 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -360 0 0 {name=Min_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -390 0 1 {name=l9 lab=in}
C {lab_pin.sym} -820 -360 0 0 {name=l10 lab=calb}
C {lab_pin.sym} -780 -330 0 1 {name=l11 lab=gin}
C {lab_pin.sym} -780 -360 0 1 {name=l12 lab=vss}
T {series switch, small so that it adds little to the input capacitance} -720 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -240 0 0 {name=Min_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -270 0 1 {name=l13 lab=in}
C {lab_pin.sym} -820 -240 0 0 {name=l14 lab=cal}
C {lab_pin.sym} -780 -210 0 1 {name=l15 lab=gin}
C {lab_pin.sym} -780 -240 0 1 {name=l16 lab=vdd}
T {carries the switch near the hi tap, where the nmos is off} -720 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -120 0 0 {name=Mtie_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -150 0 1 {name=l17 lab=ref}
C {lab_pin.sym} -820 -120 0 0 {name=l18 lab=cal}
C {lab_pin.sym} -780 -90 0 1 {name=l19 lab=gin}
C {lab_pin.sym} -780 -120 0 1 {name=l20 lab=vss}
T {cal tie, as the series switch} -720 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 0 0 0 {name=Mtie_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -30 0 1 {name=l21 lab=ref}
C {lab_pin.sym} -820 0 0 0 {name=l22 lab=calb}
C {lab_pin.sym} -780 30 0 1 {name=l23 lab=gin}
C {lab_pin.sym} -780 0 0 1 {name=l24 lab=vdd}
T {cal tie, as the series switch} -720 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 120 0 0 {name=Mref_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 90 0 1 {name=l25 lab=ref}
C {lab_pin.sym} -820 120 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -780 150 0 1 {name=l27 lab=gref}
C {lab_pin.sym} -780 120 0 1 {name=l28 lab=vss}
T {always on, matches the series switch so that both gates see the same kick} -720 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 240 0 0 {name=Mref_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 210 0 1 {name=l29 lab=ref}
C {lab_pin.sym} -820 240 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -780 270 0 1 {name=l31 lab=gref}
C {lab_pin.sym} -780 240 0 1 {name=l32 lab=vdd}
T {always on, as the series switch} -720 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 360 0 0 {name=Mdummy_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 330 0 1 {name=l33 lab=ref}
C {lab_pin.sym} -820 360 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -780 390 0 1 {name=l35 lab=gref}
C {lab_pin.sym} -780 360 0 1 {name=l36 lab=vss}
T {always off, matches the cal tie on gin} -720 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 480 0 0 {name=Mdummy_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 450 0 1 {name=l37 lab=ref}
C {lab_pin.sym} -820 480 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -780 510 0 1 {name=l39 lab=gref}
C {lab_pin.sym} -780 480 0 1 {name=l40 lab=vdd}
T {always off, matches the cal tie on gin} -720 470 0 0 0.2 0.2 {}

T {clock and delayed bypass clock} -200 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -600 0 0 {name=Mclkb_n l=0.13u w=1.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -630 0 1 {name=l41 lab=clkb}
C {lab_pin.sym} -220 -600 0 0 {name=l42 lab=clk}
C {lab_pin.sym} -180 -570 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -180 -600 0 1 {name=l44 lab=vss}
T {strong pull-down, only the falling clkb is timed} -120 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -480 0 0 {name=Mclkb_p l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -510 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -220 -480 0 0 {name=l46 lab=clk}
C {lab_pin.sym} -180 -450 0 1 {name=l47 lab=clkb}
C {lab_pin.sym} -180 -480 0 1 {name=l48 lab=vdd}
T {weak, clkb rises during reset} -120 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -360 0 0 {name=Mclkd_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -390 0 1 {name=l49 lab=clkd}
C {lab_pin.sym} -220 -360 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} -180 -330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -180 -360 0 1 {name=l52 lab=vss}
T {weak, clkd falls during reset} -120 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -240 0 0 {name=Mclkd_p l=0.13u w=2.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -220 -240 0 0 {name=l54 lab=clkb}
C {lab_pin.sym} -180 -210 0 1 {name=l55 lab=clkd}
C {lab_pin.sym} -180 -240 0 1 {name=l56 lab=vdd}
T {drives both bypass gates; sized with the bypass for the delay that gives the best 10 mV time} -120 -250 0 0 0.2 0.2 {}

T {StrongARM} 400 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=Mtail l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 380 -600 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 420 -570 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 420 -600 0 1 {name=l60 lab=vss}
T {wide, so that the pair keeps its overdrive; the gain levels off above this} 480 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=Minput l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=l61 lab=pa}
C {lab_pin.sym} 380 -480 0 0 {name=l62 lab=gin}
C {lab_pin.sym} 420 -450 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 420 -480 0 1 {name=l64 lab=vss}
T {input pair, sized for a few fF of input capacitance} 480 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -360 0 0 {name=Mreference l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -390 0 1 {name=l65 lab=pb}
C {lab_pin.sym} 380 -360 0 0 {name=l66 lab=gref}
C {lab_pin.sym} 420 -330 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 420 -360 0 1 {name=l68 lab=vss}
T {matches Minput} 480 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -240 0 0 {name=Mbypass_a l=0.13u w=4.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l69 lab=pa}
C {lab_pin.sym} 380 -240 0 0 {name=l70 lab=clkd}
C {lab_pin.sym} 420 -210 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 -240 0 1 {name=l72 lab=vss}
T {about twice the pair, so that the latch is not starved by the pair} 480 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=Mbypass_b l=0.13u w=4.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l73 lab=pb}
C {lab_pin.sym} 380 -120 0 0 {name=l74 lab=clkd}
C {lab_pin.sym} 420 -90 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 420 -120 0 1 {name=l76 lab=vss}
T {matches Mbypass_a} 480 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mlatch_na l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l77 lab=xa}
C {lab_pin.sym} 380 0 0 0 {name=l78 lab=xb}
C {lab_pin.sym} 420 30 0 1 {name=l79 lab=pa}
C {lab_pin.sym} 420 0 0 1 {name=l80 lab=vss}
T {latch nmos, wide against the nand and reset loads on xa} 480 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=Mlatch_nb l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l81 lab=xb}
C {lab_pin.sym} 380 120 0 0 {name=l82 lab=xa}
C {lab_pin.sym} 420 150 0 1 {name=l83 lab=pb}
C {lab_pin.sym} 420 120 0 1 {name=l84 lab=vss}
T {matches Mlatch_na} 480 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=Mlatch_pa l=0.13u w=1.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 380 240 0 0 {name=l86 lab=xb}
C {lab_pin.sym} 420 270 0 1 {name=l87 lab=xa}
C {lab_pin.sym} 420 240 0 1 {name=l88 lab=vdd}
T {latch pmos, restores the losing side quickly so that the nand falls} 480 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 360 0 0 {name=Mlatch_pb l=0.13u w=1.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 380 360 0 0 {name=l90 lab=xa}
C {lab_pin.sym} 420 390 0 1 {name=l91 lab=xb}
C {lab_pin.sym} 420 360 0 1 {name=l92 lab=vdd}
T {matches Mlatch_pa} 480 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=Mreset_a l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 380 480 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 420 510 0 1 {name=l95 lab=xa}
C {lab_pin.sym} 420 480 0 1 {name=l96 lab=vdd}
T {also recharges pa through the latch within the slow corner's reset, which ends the memory of the last decision} 480 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Mreset_b l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 420 630 0 1 {name=l99 lab=xb}
C {lab_pin.sym} 420 600 0 1 {name=l100 lab=vdd}
T {matches Mreset_a} 480 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=Mequalise l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=l101 lab=pa}
C {lab_pin.sym} 380 720 0 0 {name=l102 lab=clkb}
C {lab_pin.sym} 420 750 0 1 {name=l103 lab=pb}
C {lab_pin.sym} 420 720 0 1 {name=l104 lab=vss}
T {small, removes what is left of the last decision between pa and pb during reset} 480 710 0 0 0.2 0.2 {}

T {trim capacitors} 1100 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -600 0 0 {name=Mtrim0 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 1 {name=l105 lab=pa}
C {lab_pin.sym} 1080 -600 0 0 {name=l106 lab=trim0}
C {lab_pin.sym} 1120 -570 0 1 {name=l107 lab=pa}
C {lab_pin.sym} 1120 -600 0 1 {name=l108 lab=vss}
T {one unit, about 2 mV; its channel forms once the trim bit is high} 1180 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -480 0 0 {name=Mtrim1 l=0.25u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -510 0 1 {name=l109 lab=pa}
C {lab_pin.sym} 1080 -480 0 0 {name=l110 lab=trim1}
C {lab_pin.sym} 1120 -450 0 1 {name=l111 lab=pa}
C {lab_pin.sym} 1120 -480 0 1 {name=l112 lab=vss}
T {two units} 1180 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -360 0 0 {name=Mtrim2 l=0.25u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -390 0 1 {name=l113 lab=pa}
C {lab_pin.sym} 1080 -360 0 0 {name=l114 lab=trim2}
C {lab_pin.sym} 1120 -330 0 1 {name=l115 lab=pa}
C {lab_pin.sym} 1120 -360 0 1 {name=l116 lab=vss}
T {four units} 1180 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -240 0 0 {name=Mtrim3 l=0.25u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 1 {name=l117 lab=pa}
C {lab_pin.sym} 1080 -240 0 0 {name=l118 lab=trim3}
C {lab_pin.sym} 1120 -210 0 1 {name=l119 lab=pa}
C {lab_pin.sym} 1120 -240 0 1 {name=l120 lab=vss}
T {eight units} 1180 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -120 0 0 {name=Mtrim4 l=0.25u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -150 0 1 {name=l121 lab=pa}
C {lab_pin.sym} 1080 -120 0 0 {name=l122 lab=trim4}
C {lab_pin.sym} 1120 -90 0 1 {name=l123 lab=pa}
C {lab_pin.sym} 1120 -120 0 1 {name=l124 lab=vss}
T {16 units} 1180 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=Mtrim5 l=0.25u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l125 lab=pb}
C {lab_pin.sym} 1080 0 0 0 {name=l126 lab=trim5}
C {lab_pin.sym} 1120 30 0 1 {name=l127 lab=pb}
C {lab_pin.sym} 1120 0 0 1 {name=l128 lab=vss}
T {32 units on the ref side: the sign bit} 1180 -10 0 0 0.2 0.2 {}

T {SR latch} 1700 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=Mq_set l=0.13u w=3.07u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1680 -600 0 0 {name=l130 lab=xa}
C {lab_pin.sym} 1720 -570 0 1 {name=l131 lab=q}
C {lab_pin.sym} 1720 -600 0 1 {name=l132 lab=vdd}
T {raises q straight from xa, sized for the rising q} 1780 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -480 0 0 {name=Mq_hold l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -510 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1680 -480 0 0 {name=l134 lab=qb}
C {lab_pin.sym} 1720 -450 0 1 {name=l135 lab=q}
C {lab_pin.sym} 1720 -480 0 1 {name=l136 lab=vdd}
T {only holds q high, kept small to load qb little} 1780 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -360 0 0 {name=Mq_top l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -390 0 1 {name=l137 lab=q}
C {lab_pin.sym} 1680 -360 0 0 {name=l138 lab=qb}
C {lab_pin.sym} 1720 -330 0 1 {name=l139 lab=q_stack}
C {lab_pin.sym} 1720 -360 0 1 {name=l140 lab=vss}
T {pulls q down once qb rises} 1780 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -240 0 0 {name=Mq_bottom l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -270 0 1 {name=l141 lab=q_stack}
C {lab_pin.sym} 1680 -240 0 0 {name=l142 lab=xa}
C {lab_pin.sym} 1720 -210 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1720 -240 0 1 {name=l144 lab=vss}
T {xa at the bottom of the stack, so that its load does not follow the stored state} 1780 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -120 0 0 {name=Mqb_set l=0.13u w=3.07u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -150 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1680 -120 0 0 {name=l146 lab=xb}
C {lab_pin.sym} 1720 -90 0 1 {name=l147 lab=qb}
C {lab_pin.sym} 1720 -120 0 1 {name=l148 lab=vdd}
T {matches Mq_set} 1780 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=Mqb_hold l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l150 lab=q}
C {lab_pin.sym} 1720 30 0 1 {name=l151 lab=qb}
C {lab_pin.sym} 1720 0 0 1 {name=l152 lab=vdd}
T {matches Mq_hold} 1780 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 120 0 0 {name=Mqb_top l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 90 0 1 {name=l153 lab=qb}
C {lab_pin.sym} 1680 120 0 0 {name=l154 lab=q}
C {lab_pin.sym} 1720 150 0 1 {name=l155 lab=qb_stack}
C {lab_pin.sym} 1720 120 0 1 {name=l156 lab=vss}
T {matches Mq_top} 1780 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 240 0 0 {name=Mqb_bottom l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 210 0 1 {name=l157 lab=qb_stack}
C {lab_pin.sym} 1680 240 0 0 {name=l158 lab=xb}
C {lab_pin.sym} 1720 270 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1720 240 0 1 {name=l160 lab=vss}
T {matches Mq_bottom} 1780 230 0 0 0.2 0.2 {}

T {wire estimates} 1700 380 0 0 0.4 0.4 {}
C {capa.sym} 1700 500 0 0 {name=Cw1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 470 0 1 {name=l161 lab=xa}
C {lab_pin.sym} 1700 530 0 1 {name=l162 lab=vss}
T {wire estimate} 1740 490 0 0 0.2 0.2 {}
C {capa.sym} 1900 500 0 0 {name=Cw2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 470 0 1 {name=l163 lab=xb}
C {lab_pin.sym} 1900 530 0 1 {name=l164 lab=vss}
T {wire estimate} 1940 490 0 0 0.2 0.2 {}
C {capa.sym} 2100 500 0 0 {name=Cw3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 470 0 1 {name=l165 lab=pa}
C {lab_pin.sym} 2100 530 0 1 {name=l166 lab=vss}
T {wire estimate} 2140 490 0 0 0.2 0.2 {}
C {capa.sym} 1700 660 0 0 {name=Cw4 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 630 0 1 {name=l167 lab=pb}
C {lab_pin.sym} 1700 690 0 1 {name=l168 lab=vss}
T {wire estimate} 1740 650 0 0 0.2 0.2 {}
C {capa.sym} 1900 660 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 630 0 1 {name=l169 lab=clk}
C {lab_pin.sym} 1900 690 0 1 {name=l170 lab=vss}
T {wire estimate} 1940 650 0 0 0.2 0.2 {}
C {capa.sym} 2100 660 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 630 0 1 {name=l171 lab=q}
C {lab_pin.sym} 2100 690 0 1 {name=l172 lab=vss}
T {wire estimate} 2140 650 0 0 0.2 0.2 {}
C {capa.sym} 2300 660 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 630 0 1 {name=l173 lab=qb}
C {lab_pin.sym} 2300 690 0 1 {name=l174 lab=vss}
T {wire estimate} 2340 650 0 0 0.2 0.2 {}
