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
T {Double-tail comparator for the mid tap. The first stage integrates the input onto da and db,
which rest at vdd and fall while clk is high. The second stage is a latch with its own tail,
opened by clkb. Its nodes oa and ob rest low, held by da and db, and are let go as those fall, so
the side whose d falls first rises first and the latch regenerates without the input pair in its
path. q is set through one inverter and cleared by ob directly, and each hold device is cut by the
node that drives the opposite edge, so no keeper fights an edge. Trim is the binary MOS capacitance
of rx_comparator_mid, here on da and db.} -1200 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -600 0 0 {name=Mtail l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -630 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -820 -600 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -780 -570 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -780 -600 0 1 {name=l4 lab=vss}
T {wide, so the tail is down soon after the slow phase edge} -700 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -440 0 0 {name=Minput l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -470 0 1 {name=l5 lab=da}
C {lab_pin.sym} -820 -440 0 0 {name=l6 lab=in}
C {lab_pin.sym} -780 -410 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -780 -440 0 1 {name=l8 lab=vss}
T {wide for gain at 0.57 V at slow, input load as rx_comparator_mid} -700 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -280 0 0 {name=Mreference l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -310 0 1 {name=l9 lab=db}
C {lab_pin.sym} -820 -280 0 0 {name=l10 lab=ref}
C {lab_pin.sym} -780 -250 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -780 -280 0 1 {name=l12 lab=vss}
T {matches the input device} -700 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -120 0 0 {name=Mreset_da l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -150 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -820 -120 0 0 {name=l14 lab=clk}
C {lab_pin.sym} -780 -90 0 1 {name=l15 lab=da}
C {lab_pin.sym} -780 -120 0 1 {name=l16 lab=vdd}
T {restores d to vdd within the low phase at slow} -700 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 40 0 0 {name=Mreset_db l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 10 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -820 40 0 0 {name=l18 lab=clk}
C {lab_pin.sym} -780 70 0 1 {name=l19 lab=db}
C {lab_pin.sym} -780 40 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 200 0 0 {name=Mequal_d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 170 0 1 {name=l21 lab=db}
C {lab_pin.sym} -820 200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} -780 230 0 1 {name=l23 lab=da}
C {lab_pin.sym} -780 200 0 1 {name=l24 lab=vdd}
T {shorts da to db through the reset, so an input step late in it leaves no difference} -700 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 360 0 0 {name=Mreset_tail l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -820 360 0 0 {name=l26 lab=clk}
C {lab_pin.sym} -780 390 0 1 {name=l27 lab=tail}
C {lab_pin.sym} -780 360 0 1 {name=l28 lab=vdd}
T {tail starts from vdd every cycle, whatever the last input} -700 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 520 0 0 {name=Mclock_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 490 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -820 520 0 0 {name=l30 lab=clk}
C {lab_pin.sym} -780 550 0 1 {name=l31 lab=clkb}
C {lab_pin.sym} -780 520 0 1 {name=l32 lab=vdd}
T {strong nmos, so clkb opens the latch tail while the first stage still integrates} -700 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 680 0 0 {name=Mclock_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 650 0 1 {name=l33 lab=clkb}
C {lab_pin.sym} -820 680 0 0 {name=l34 lab=clk}
C {lab_pin.sym} -780 710 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -780 680 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 840 0 0 {name=Mtail_latch l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 810 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -820 840 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} -780 870 0 1 {name=l39 lab=stail}
C {lab_pin.sym} -780 840 0 1 {name=l40 lab=vdd}
T {second tail, the latch regenerates from vdd without the input pair in its path} -700 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1000 0 0 {name=Mlatch_pa l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 970 0 1 {name=l41 lab=stail}
C {lab_pin.sym} -820 1000 0 0 {name=l42 lab=ob}
C {lab_pin.sym} -780 1030 0 1 {name=l43 lab=oa}
C {lab_pin.sym} -780 1000 0 1 {name=l44 lab=vdd}
T {regeneration, strong at the low level where the latch starts} -700 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1160 0 0 {name=Mlatch_pb l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 1130 0 1 {name=l45 lab=stail}
C {lab_pin.sym} -820 1160 0 0 {name=l46 lab=oa}
C {lab_pin.sym} -780 1190 0 1 {name=l47 lab=ob}
C {lab_pin.sym} -780 1160 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=Mlatch_na l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l49 lab=oa}
C {lab_pin.sym} 180 -600 0 0 {name=l50 lab=ob}
C {lab_pin.sym} 220 -570 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 -600 0 1 {name=l52 lab=vss}
T {pulls the losing o back} 300 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -440 0 0 {name=Mlatch_nb l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l53 lab=ob}
C {lab_pin.sym} 180 -440 0 0 {name=l54 lab=oa}
C {lab_pin.sym} 220 -410 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 220 -440 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -280 0 0 {name=Mreset_oa l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -310 0 1 {name=l57 lab=oa}
C {lab_pin.sym} 180 -280 0 0 {name=l58 lab=da}
C {lab_pin.sym} 220 -250 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 220 -280 0 1 {name=l60 lab=vss}
T {holds o low while its d is high and hands the difference of d to the latch} 300 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=Mreset_ob l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l61 lab=ob}
C {lab_pin.sym} 180 -120 0 0 {name=l62 lab=db}
C {lab_pin.sym} 220 -90 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 220 -120 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 40 0 0 {name=Minvert_ap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 180 40 0 0 {name=l66 lab=oa}
C {lab_pin.sym} 220 70 0 1 {name=l67 lab=na}
C {lab_pin.sym} 220 40 0 1 {name=l68 lab=vdd}
T {trips early on a rising o} 300 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Minvert_an l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l69 lab=na}
C {lab_pin.sym} 180 200 0 0 {name=l70 lab=oa}
C {lab_pin.sym} 220 230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 360 0 0 {name=Minvert_bp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 180 360 0 0 {name=l74 lab=ob}
C {lab_pin.sym} 220 390 0 1 {name=l75 lab=nb}
C {lab_pin.sym} 220 360 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=Minvert_bn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l77 lab=nb}
C {lab_pin.sym} 180 520 0 0 {name=l78 lab=ob}
C {lab_pin.sym} 220 550 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 220 520 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 680 0 0 {name=Mset_q l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 180 680 0 0 {name=l82 lab=na}
C {lab_pin.sym} 220 710 0 1 {name=l83 lab=q}
C {lab_pin.sym} 220 680 0 1 {name=l84 lab=vdd}
T {drives one demux input and its route} 300 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 840 0 0 {name=Mclear_q l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l85 lab=q}
C {lab_pin.sym} 180 840 0 0 {name=l86 lab=ob}
C {lab_pin.sym} 220 870 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 220 840 0 1 {name=l88 lab=vss}
T {as the pull-up} 300 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=Mset_qb l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 180 1000 0 0 {name=l90 lab=nb}
C {lab_pin.sym} 220 1030 0 1 {name=l91 lab=qb}
C {lab_pin.sym} 220 1000 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1160 0 0 {name=Mclear_qb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1130 0 1 {name=l93 lab=qb}
C {lab_pin.sym} 180 1160 0 0 {name=l94 lab=oa}
C {lab_pin.sym} 220 1190 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 220 1160 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=Mhold_q_up l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1080 -600 0 0 {name=l98 lab=ob}
C {lab_pin.sym} 1120 -570 0 1 {name=l99 lab=hq_up}
C {lab_pin.sym} 1120 -600 0 1 {name=l100 lab=vdd}
T {holds q through the reset, cut by the o that clears it} 1200 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -440 0 0 {name=Mhold_q_upper l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -470 0 1 {name=l101 lab=hq_up}
C {lab_pin.sym} 1080 -440 0 0 {name=l102 lab=qb}
C {lab_pin.sym} 1120 -410 0 1 {name=l103 lab=q}
C {lab_pin.sym} 1120 -440 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -280 0 0 {name=Mhold_q_down l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -310 0 1 {name=l105 lab=q}
C {lab_pin.sym} 1080 -280 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 1120 -250 0 1 {name=l107 lab=hq_down}
C {lab_pin.sym} 1120 -280 0 1 {name=l108 lab=vss}
T {cut by the n that sets q, so no keeper fights an edge} 1200 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -120 0 0 {name=Mhold_q_lower l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -150 0 1 {name=l109 lab=hq_down}
C {lab_pin.sym} 1080 -120 0 0 {name=l110 lab=na}
C {lab_pin.sym} 1120 -90 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1120 -120 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 40 0 0 {name=Mhold_qb_up l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 10 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1080 40 0 0 {name=l114 lab=oa}
C {lab_pin.sym} 1120 70 0 1 {name=l115 lab=hqb_up}
C {lab_pin.sym} 1120 40 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=Mhold_qb_upper l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l117 lab=hqb_up}
C {lab_pin.sym} 1080 200 0 0 {name=l118 lab=q}
C {lab_pin.sym} 1120 230 0 1 {name=l119 lab=qb}
C {lab_pin.sym} 1120 200 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 360 0 0 {name=Mhold_qb_down l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 330 0 1 {name=l121 lab=qb}
C {lab_pin.sym} 1080 360 0 0 {name=l122 lab=q}
C {lab_pin.sym} 1120 390 0 1 {name=l123 lab=hqb_down}
C {lab_pin.sym} 1120 360 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=Mhold_qb_lower l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 1 {name=l125 lab=hqb_down}
C {lab_pin.sym} 1080 520 0 0 {name=l126 lab=nb}
C {lab_pin.sym} 1120 550 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1120 520 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 680 0 0 {name=Mtrim0 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 650 0 1 {name=l129 lab=trim0}
C {lab_pin.sym} 1080 680 0 0 {name=l130 lab=db}
C {lab_pin.sym} 1120 710 0 1 {name=l131 lab=trim0}
C {lab_pin.sym} 1120 680 0 1 {name=l132 lab=vss}
T {trim array as rx_comparator_mid, on da and db} 1200 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 840 0 0 {name=Mtrim1 l=0.6u w=0.31u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 810 0 1 {name=l133 lab=trim1}
C {lab_pin.sym} 1080 840 0 0 {name=l134 lab=db}
C {lab_pin.sym} 1120 870 0 1 {name=l135 lab=trim1}
C {lab_pin.sym} 1120 840 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=Mtrim2 l=0.6u w=0.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l137 lab=trim2}
C {lab_pin.sym} 1080 1000 0 0 {name=l138 lab=db}
C {lab_pin.sym} 1120 1030 0 1 {name=l139 lab=trim2}
C {lab_pin.sym} 1120 1000 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1160 0 0 {name=Mtrim3 l=0.6u w=0.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1130 0 1 {name=l141 lab=trim3}
C {lab_pin.sym} 1080 1160 0 0 {name=l142 lab=db}
C {lab_pin.sym} 1120 1190 0 1 {name=l143 lab=trim3}
C {lab_pin.sym} 1120 1160 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -600 0 0 {name=Mtrim4 l=0.6u w=1.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l145 lab=trim4}
C {lab_pin.sym} 1980 -600 0 0 {name=l146 lab=db}
C {lab_pin.sym} 2020 -570 0 1 {name=l147 lab=trim4}
C {lab_pin.sym} 2020 -600 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -440 0 0 {name=Mtrim5 l=0.6u w=2.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -470 0 1 {name=l149 lab=trim5_b}
C {lab_pin.sym} 1980 -440 0 0 {name=l150 lab=db}
C {lab_pin.sym} 2020 -410 0 1 {name=l151 lab=trim5_b}
C {lab_pin.sym} 2020 -440 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -280 0 0 {name=Mtrim_dummy l=0.6u w=0.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -310 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1980 -280 0 0 {name=l154 lab=da}
C {lab_pin.sym} 2020 -250 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2020 -280 0 1 {name=l156 lab=vss}
T {off, as bits 0 to 2 stand on db} 2100 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -120 0 0 {name=Mtrim3_da l=0.6u w=0.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -150 0 1 {name=l157 lab=trim3_b}
C {lab_pin.sym} 1980 -120 0 0 {name=l158 lab=da}
C {lab_pin.sym} 2020 -90 0 1 {name=l159 lab=trim3_b}
C {lab_pin.sym} 2020 -120 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 40 0 0 {name=Mtrim4_da l=0.6u w=1.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 10 0 1 {name=l161 lab=trim4_b}
C {lab_pin.sym} 1980 40 0 0 {name=l162 lab=da}
C {lab_pin.sym} 2020 70 0 1 {name=l163 lab=trim4_b}
C {lab_pin.sym} 2020 40 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=Mtrim5_da l=0.6u w=2.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l165 lab=trim5}
C {lab_pin.sym} 1980 200 0 0 {name=l166 lab=da}
C {lab_pin.sym} 2020 230 0 1 {name=l167 lab=trim5}
C {lab_pin.sym} 2020 200 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 360 0 0 {name=Mtrim_reference l=0.6u w=0.47u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1980 360 0 0 {name=l170 lab=da}
C {lab_pin.sym} 2020 390 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2020 360 0 1 {name=l172 lab=vss}
T {3 units centre the range on code 0} 2100 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=Mtrim_invert3_p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1980 520 0 0 {name=l174 lab=trim3}
C {lab_pin.sym} 2020 550 0 1 {name=l175 lab=trim3_b}
C {lab_pin.sym} 2020 520 0 1 {name=l176 lab=vdd}
T {8 um, so that the line holds while d swings under the bit} 2100 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 680 0 0 {name=Mtrim_invert3_n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 650 0 1 {name=l177 lab=trim3_b}
C {lab_pin.sym} 1980 680 0 0 {name=l178 lab=trim3}
C {lab_pin.sym} 2020 710 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2020 680 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 840 0 0 {name=Mtrim_invert4_p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1980 840 0 0 {name=l182 lab=trim4}
C {lab_pin.sym} 2020 870 0 1 {name=l183 lab=trim4_b}
C {lab_pin.sym} 2020 840 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=Mtrim_invert4_n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l185 lab=trim4_b}
C {lab_pin.sym} 1980 1000 0 0 {name=l186 lab=trim4}
C {lab_pin.sym} 2020 1030 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2020 1000 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1160 0 0 {name=Mtrim_invert5_p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1130 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1980 1160 0 0 {name=l190 lab=trim5}
C {lab_pin.sym} 2020 1190 0 1 {name=l191 lab=trim5_b}
C {lab_pin.sym} 2020 1160 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -600 0 0 {name=Mtrim_invert5_n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -630 0 1 {name=l193 lab=trim5_b}
C {lab_pin.sym} 2880 -600 0 0 {name=l194 lab=trim5}
C {lab_pin.sym} 2920 -570 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2920 -600 0 1 {name=l196 lab=vss}
C {capa.sym} 3800 -600 0 0 {name=Cw1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 -630 0 1 {name=l197 lab=oa}
C {lab_pin.sym} 3800 -570 0 1 {name=l198 lab=vss}
T {wire estimate} 3900 -610 0 0 0.2 0.2 {}
C {capa.sym} 3800 -440 0 0 {name=Cw2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 -470 0 1 {name=l199 lab=ob}
C {lab_pin.sym} 3800 -410 0 1 {name=l200 lab=vss}
T {wire estimate} 3900 -450 0 0 0.2 0.2 {}
C {capa.sym} 3800 -280 0 0 {name=Cw3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 -310 0 1 {name=l201 lab=da}
C {lab_pin.sym} 3800 -250 0 1 {name=l202 lab=vss}
T {wire estimate} 3900 -290 0 0 0.2 0.2 {}
C {capa.sym} 3800 -120 0 0 {name=Cw4 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 -150 0 1 {name=l203 lab=db}
C {lab_pin.sym} 3800 -90 0 1 {name=l204 lab=vss}
T {wire estimate} 3900 -130 0 0 0.2 0.2 {}
C {capa.sym} 3800 40 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 10 0 1 {name=l205 lab=clk}
C {lab_pin.sym} 3800 70 0 1 {name=l206 lab=vss}
T {wire estimate} 3900 30 0 0 0.2 0.2 {}
C {capa.sym} 3800 200 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 170 0 1 {name=l207 lab=q}
C {lab_pin.sym} 3800 230 0 1 {name=l208 lab=vss}
T {wire estimate} 3900 190 0 0 0.2 0.2 {}
C {capa.sym} 3800 360 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 330 0 1 {name=l209 lab=qb}
C {lab_pin.sym} 3800 390 0 1 {name=l210 lab=vss}
T {wire estimate} 3900 350 0 0 0.2 0.2 {}
