v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -800 -80 0 0 {name=p2 lab=p0}
C {ipin.sym} -800 -60 0 0 {name=p3 lab=p1}
C {opin.sym} -800 -40 0 0 {name=p4 lab=q0}
C {opin.sym} -800 -20 0 0 {name=p5 lab=q1}
C {iopin.sym} -800 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 20 0 0 {name=p7 lab=vss}
T {flop on p0} 0 -200 0 0 0.3 0.3 {}
T {flop on p1} 0 300 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=MP0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos for even edges} -340 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -130 0 1 {name=l_mp0_s lab=vdd}
C {lab_pin.sym} -420 -100 0 0 {name=l_mp0_g lab=d}
C {lab_pin.sym} -380 -70 0 1 {name=l_mp0_d lab=d0b}
C {lab_pin.sym} -380 -100 0 1 {name=l_mp0_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MN0 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {own buffer per flop, so that the other master opening cannot pull this one, 0.7u for a setup near 45 ps at slow} -340 80 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 70 0 1 {name=l_mn0_d lab=d0b}
C {lab_pin.sym} -420 100 0 0 {name=l_mn0_g lab=d}
C {lab_pin.sym} -380 130 0 1 {name=l_mn0_s lab=vss}
C {lab_pin.sym} -380 100 0 1 {name=l_mn0_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {local clock, one gate on the divider} 60 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l_mp1_s lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l_mp1_g lab=p0}
C {lab_pin.sym} 20 -70 0 1 {name=l_mp1_d lab=clk0b}
C {lab_pin.sym} 20 -100 0 1 {name=l_mp1_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives four switch gates and the next inverter} 60 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l_mn1_d lab=clk0b}
C {lab_pin.sym} -20 100 0 0 {name=l_mn1_g lab=p0}
C {lab_pin.sym} 20 130 0 1 {name=l_mn1_s lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l_mn1_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches the first stage, so both phases switch together} 360 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -130 0 1 {name=l_mp2_s lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l_mp2_g lab=clk0b}
C {lab_pin.sym} 320 -70 0 1 {name=l_mp2_d lab=clk0}
C {lab_pin.sym} 320 -100 0 1 {name=l_mp2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives four switch gates} 360 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 1 {name=l_mn2_d lab=clk0}
C {lab_pin.sym} 280 100 0 0 {name=l_mn2_g lab=clk0b}
C {lab_pin.sym} 320 130 0 1 {name=l_mn2_s lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l_mn2_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master switch, passes the high level} 660 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 1 {name=l_mp3_s lab=d0b}
C {lab_pin.sym} 580 -100 0 0 {name=l_mp3_g lab=clk0}
C {lab_pin.sym} 620 -70 0 1 {name=l_mp3_d lab=master0}
C {lab_pin.sym} 620 -100 0 1 {name=l_mp3_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master switch, sets the setup time with the input inverter} 660 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 1 {name=l_mn3_d lab=d0b}
C {lab_pin.sym} 580 100 0 0 {name=l_mn3_g lab=clk0b}
C {lab_pin.sym} 620 130 0 1 {name=l_mn3_s lab=master0}
C {lab_pin.sym} 620 100 0 1 {name=l_mn3_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master inverter, drives the slave switch} 960 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -130 0 1 {name=l_mp4_s lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l_mp4_g lab=master0}
C {lab_pin.sym} 920 -70 0 1 {name=l_mp4_d lab=master0b}
C {lab_pin.sym} 920 -100 0 1 {name=l_mp4_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos, drives the slave switch} 960 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 70 0 1 {name=l_mn4_d lab=master0b}
C {lab_pin.sym} 880 100 0 0 {name=l_mn4_g lab=master0}
C {lab_pin.sym} 920 130 0 1 {name=l_mn4_s lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l_mn4_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper only, small load on the master} 1260 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -130 0 1 {name=l_mp5_s lab=vdd}
C {lab_pin.sym} 1180 -100 0 0 {name=l_mp5_g lab=master0b}
C {lab_pin.sym} 1220 -70 0 1 {name=l_mp5_d lab=master0_fb}
C {lab_pin.sym} 1220 -100 0 1 {name=l_mp5_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width, keeper only} 1260 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 70 0 1 {name=l_mn5_d lab=master0_fb}
C {lab_pin.sym} 1180 100 0 0 {name=l_mn5_g lab=master0b}
C {lab_pin.sym} 1220 130 0 1 {name=l_mn5_s lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l_mn5_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper switch, small so that a late overlap is harmless} 1560 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -130 0 1 {name=l_mp6_s lab=master0_fb}
C {lab_pin.sym} 1480 -100 0 0 {name=l_mp6_g lab=clk0b}
C {lab_pin.sym} 1520 -70 0 1 {name=l_mp6_d lab=master0}
C {lab_pin.sym} 1520 -100 0 1 {name=l_mp6_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width keeper switch} 1560 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 70 0 1 {name=l_mn6_d lab=master0_fb}
C {lab_pin.sym} 1480 100 0 0 {name=l_mn6_g lab=clk0}
C {lab_pin.sym} 1520 130 0 1 {name=l_mn6_s lab=master0}
C {lab_pin.sym} 1520 100 0 1 {name=l_mn6_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MP7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave switch, as the master's} 1860 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -130 0 1 {name=l_mp7_s lab=master0b}
C {lab_pin.sym} 1780 -100 0 0 {name=l_mp7_g lab=clk0b}
C {lab_pin.sym} 1820 -70 0 1 {name=l_mp7_d lab=slave0}
C {lab_pin.sym} 1820 -100 0 1 {name=l_mp7_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MN7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave switch, as the master's} 1860 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 70 0 1 {name=l_mn7_d lab=master0b}
C {lab_pin.sym} 1780 100 0 0 {name=l_mn7_g lab=clk0}
C {lab_pin.sym} 1820 130 0 1 {name=l_mn7_s lab=slave0}
C {lab_pin.sym} 1820 100 0 1 {name=l_mn7_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MP8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave inverter, drives the output stage and keeper} 2160 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -130 0 1 {name=l_mp8_s lab=vdd}
C {lab_pin.sym} 2080 -100 0 0 {name=l_mp8_g lab=slave0}
C {lab_pin.sym} 2120 -70 0 1 {name=l_mp8_d lab=slave0b}
C {lab_pin.sym} 2120 -100 0 1 {name=l_mp8_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MN8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos} 2160 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 70 0 1 {name=l_mn8_d lab=slave0b}
C {lab_pin.sym} 2080 100 0 0 {name=l_mn8_g lab=slave0}
C {lab_pin.sym} 2120 130 0 1 {name=l_mn8_s lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l_mn8_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper only, small load on the slave} 2460 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -130 0 1 {name=l_mp9_s lab=vdd}
C {lab_pin.sym} 2380 -100 0 0 {name=l_mp9_g lab=slave0b}
C {lab_pin.sym} 2420 -70 0 1 {name=l_mp9_d lab=slave0_fb}
C {lab_pin.sym} 2420 -100 0 1 {name=l_mp9_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width, keeper only} 2460 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 70 0 1 {name=l_mn9_d lab=slave0_fb}
C {lab_pin.sym} 2380 100 0 0 {name=l_mn9_g lab=slave0b}
C {lab_pin.sym} 2420 130 0 1 {name=l_mn9_s lab=vss}
C {lab_pin.sym} 2420 100 0 1 {name=l_mn9_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -100 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper switch, small so that a late overlap is harmless} 2760 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 -130 0 1 {name=l_mp10_s lab=slave0_fb}
C {lab_pin.sym} 2680 -100 0 0 {name=l_mp10_g lab=clk0}
C {lab_pin.sym} 2720 -70 0 1 {name=l_mp10_d lab=slave0}
C {lab_pin.sym} 2720 -100 0 1 {name=l_mp10_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width keeper switch} 2760 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 70 0 1 {name=l_mn10_d lab=slave0_fb}
C {lab_pin.sym} 2680 100 0 0 {name=l_mn10_g lab=clk0b}
C {lab_pin.sym} 2720 130 0 1 {name=l_mn10_s lab=slave0}
C {lab_pin.sym} 2720 100 0 1 {name=l_mn10_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives a retiming flop input and its route} 3060 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 -130 0 1 {name=l_mp11_s lab=vdd}
C {lab_pin.sym} 2980 -100 0 0 {name=l_mp11_g lab=slave0b}
C {lab_pin.sym} 3020 -70 0 1 {name=l_mp11_d lab=q0}
C {lab_pin.sym} 3020 -100 0 1 {name=l_mp11_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives a retiming flop input and its route} 3060 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 70 0 1 {name=l_mn11_d lab=q0}
C {lab_pin.sym} 2980 100 0 0 {name=l_mn11_g lab=slave0b}
C {lab_pin.sym} 3020 130 0 1 {name=l_mn11_s lab=vss}
C {lab_pin.sym} 3020 100 0 1 {name=l_mn11_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} -400 400 0 0 {name=MP20 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos for even edges} -340 380 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 370 0 1 {name=l_mp20_s lab=vdd}
C {lab_pin.sym} -420 400 0 0 {name=l_mp20_g lab=d}
C {lab_pin.sym} -380 430 0 1 {name=l_mp20_d lab=d1b}
C {lab_pin.sym} -380 400 0 1 {name=l_mp20_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=MN20 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as the p0 flop's input buffer} -340 580 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 570 0 1 {name=l_mn20_d lab=d1b}
C {lab_pin.sym} -420 600 0 0 {name=l_mn20_g lab=d}
C {lab_pin.sym} -380 630 0 1 {name=l_mn20_s lab=vss}
C {lab_pin.sym} -380 600 0 1 {name=l_mn20_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {local clock, one gate on the divider} 60 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l_mp21_s lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l_mp21_g lab=p1}
C {lab_pin.sym} 20 430 0 1 {name=l_mp21_d lab=clk1b}
C {lab_pin.sym} 20 400 0 1 {name=l_mp21_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives four switch gates and the next inverter} 60 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l_mn21_d lab=clk1b}
C {lab_pin.sym} -20 600 0 0 {name=l_mn21_g lab=p1}
C {lab_pin.sym} 20 630 0 1 {name=l_mn21_s lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l_mn21_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MP22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches the first stage, so both phases switch together} 360 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 370 0 1 {name=l_mp22_s lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l_mp22_g lab=clk1b}
C {lab_pin.sym} 320 430 0 1 {name=l_mp22_d lab=clk1}
C {lab_pin.sym} 320 400 0 1 {name=l_mp22_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives four switch gates} 360 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 1 {name=l_mn22_d lab=clk1}
C {lab_pin.sym} 280 600 0 0 {name=l_mn22_g lab=clk1b}
C {lab_pin.sym} 320 630 0 1 {name=l_mn22_s lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l_mn22_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MP23 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master switch, passes the high level} 660 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 1 {name=l_mp23_s lab=d1b}
C {lab_pin.sym} 580 400 0 0 {name=l_mp23_g lab=clk1}
C {lab_pin.sym} 620 430 0 1 {name=l_mp23_d lab=master1}
C {lab_pin.sym} 620 400 0 1 {name=l_mp23_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master switch, sets the setup time with the input inverter} 660 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 1 {name=l_mn23_d lab=d1b}
C {lab_pin.sym} 580 600 0 0 {name=l_mn23_g lab=clk1b}
C {lab_pin.sym} 620 630 0 1 {name=l_mn23_s lab=master1}
C {lab_pin.sym} 620 600 0 1 {name=l_mn23_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MP24 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master inverter, drives the slave switch} 960 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 370 0 1 {name=l_mp24_s lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l_mp24_g lab=master1}
C {lab_pin.sym} 920 430 0 1 {name=l_mp24_d lab=master1b}
C {lab_pin.sym} 920 400 0 1 {name=l_mp24_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MN24 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos, drives the slave switch} 960 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 1 {name=l_mn24_d lab=master1b}
C {lab_pin.sym} 880 600 0 0 {name=l_mn24_g lab=master1}
C {lab_pin.sym} 920 630 0 1 {name=l_mn24_s lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l_mn24_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MP25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper only, small load on the master} 1260 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l_mp25_s lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l_mp25_g lab=master1b}
C {lab_pin.sym} 1220 430 0 1 {name=l_mp25_d lab=master1_fb}
C {lab_pin.sym} 1220 400 0 1 {name=l_mp25_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width, keeper only} 1260 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l_mn25_d lab=master1_fb}
C {lab_pin.sym} 1180 600 0 0 {name=l_mn25_g lab=master1b}
C {lab_pin.sym} 1220 630 0 1 {name=l_mn25_s lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l_mn25_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MP26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper switch, small so that a late overlap is harmless} 1560 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 370 0 1 {name=l_mp26_s lab=master1_fb}
C {lab_pin.sym} 1480 400 0 0 {name=l_mp26_g lab=clk1b}
C {lab_pin.sym} 1520 430 0 1 {name=l_mp26_d lab=master1}
C {lab_pin.sym} 1520 400 0 1 {name=l_mp26_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MN26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width keeper switch} 1560 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 1 {name=l_mn26_d lab=master1_fb}
C {lab_pin.sym} 1480 600 0 0 {name=l_mn26_g lab=clk1}
C {lab_pin.sym} 1520 630 0 1 {name=l_mn26_s lab=master1}
C {lab_pin.sym} 1520 600 0 1 {name=l_mn26_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MP27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave switch, as the master's} 1860 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 370 0 1 {name=l_mp27_s lab=master1b}
C {lab_pin.sym} 1780 400 0 0 {name=l_mp27_g lab=clk1b}
C {lab_pin.sym} 1820 430 0 1 {name=l_mp27_d lab=slave1}
C {lab_pin.sym} 1820 400 0 1 {name=l_mp27_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MN27 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave switch, as the master's} 1860 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 1 {name=l_mn27_d lab=master1b}
C {lab_pin.sym} 1780 600 0 0 {name=l_mn27_g lab=clk1}
C {lab_pin.sym} 1820 630 0 1 {name=l_mn27_s lab=slave1}
C {lab_pin.sym} 1820 600 0 1 {name=l_mn27_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MP28 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave inverter, drives the output stage and keeper} 2160 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 370 0 1 {name=l_mp28_s lab=vdd}
C {lab_pin.sym} 2080 400 0 0 {name=l_mp28_g lab=slave1}
C {lab_pin.sym} 2120 430 0 1 {name=l_mp28_d lab=slave1b}
C {lab_pin.sym} 2120 400 0 1 {name=l_mp28_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MN28 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos} 2160 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 570 0 1 {name=l_mn28_d lab=slave1b}
C {lab_pin.sym} 2080 600 0 0 {name=l_mn28_g lab=slave1}
C {lab_pin.sym} 2120 630 0 1 {name=l_mn28_s lab=vss}
C {lab_pin.sym} 2120 600 0 1 {name=l_mn28_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MP29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper only, small load on the slave} 2460 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 370 0 1 {name=l_mp29_s lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=l_mp29_g lab=slave1b}
C {lab_pin.sym} 2420 430 0 1 {name=l_mp29_d lab=slave1_fb}
C {lab_pin.sym} 2420 400 0 1 {name=l_mp29_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MN29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width, keeper only} 2460 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 570 0 1 {name=l_mn29_d lab=slave1_fb}
C {lab_pin.sym} 2380 600 0 0 {name=l_mn29_g lab=slave1b}
C {lab_pin.sym} 2420 630 0 1 {name=l_mn29_s lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l_mn29_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=MP30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper switch, small so that a late overlap is harmless} 2760 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 370 0 1 {name=l_mp30_s lab=slave1_fb}
C {lab_pin.sym} 2680 400 0 0 {name=l_mp30_g lab=clk1}
C {lab_pin.sym} 2720 430 0 1 {name=l_mp30_d lab=slave1}
C {lab_pin.sym} 2720 400 0 1 {name=l_mp30_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=MN30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width keeper switch} 2760 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 570 0 1 {name=l_mn30_d lab=slave1_fb}
C {lab_pin.sym} 2680 600 0 0 {name=l_mn30_g lab=clk1b}
C {lab_pin.sym} 2720 630 0 1 {name=l_mn30_s lab=slave1}
C {lab_pin.sym} 2720 600 0 1 {name=l_mn30_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MP31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives a retiming flop input and its route} 3060 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 370 0 1 {name=l_mp31_s lab=vdd}
C {lab_pin.sym} 2980 400 0 0 {name=l_mp31_g lab=slave1b}
C {lab_pin.sym} 3020 430 0 1 {name=l_mp31_d lab=q1}
C {lab_pin.sym} 3020 400 0 1 {name=l_mp31_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=MN31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives a retiming flop input and its route} 3060 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 570 0 1 {name=l_mn31_d lab=q1}
C {lab_pin.sym} 2980 600 0 0 {name=l_mn31_g lab=slave1b}
C {lab_pin.sym} 3020 630 0 1 {name=l_mn31_s lab=vss}
C {lab_pin.sym} 3020 600 0 1 {name=l_mn31_b lab=vss}

C {capa.sym} -200 800 0 0 {name=Cw1 m=1 value=2f}
T {wire estimate} -160 790 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 770 0 1 {name=l_cw1_p lab=d}
C {lab_pin.sym} -200 830 0 1 {name=l_cw1_m lab=vss}
C {capa.sym} 100 800 0 0 {name=Cw2 m=1 value=1f}
T {wire estimate} 140 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 770 0 1 {name=l_cw2_p lab=clk0b}
C {lab_pin.sym} 100 830 0 1 {name=l_cw2_m lab=vss}
C {capa.sym} 400 800 0 0 {name=Cw3 m=1 value=1f}
T {wire estimate} 440 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 770 0 1 {name=l_cw3_p lab=clk0}
C {lab_pin.sym} 400 830 0 1 {name=l_cw3_m lab=vss}
C {capa.sym} 700 800 0 0 {name=Cw4 m=1 value=1f}
T {wire estimate} 740 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 770 0 1 {name=l_cw4_p lab=clk1b}
C {lab_pin.sym} 700 830 0 1 {name=l_cw4_m lab=vss}
C {capa.sym} 1000 800 0 0 {name=Cw5 m=1 value=1f}
T {wire estimate} 1040 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 770 0 1 {name=l_cw5_p lab=clk1}
C {lab_pin.sym} 1000 830 0 1 {name=l_cw5_m lab=vss}
