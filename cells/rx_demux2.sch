v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -800 -80 0 0 {name=p2 lab=p0}
C {ipin.sym} -800 -60 0 0 {name=p3 lab=p0b}
C {ipin.sym} -800 -40 0 0 {name=p4 lab=p1}
C {ipin.sym} -800 -20 0 0 {name=p5 lab=p1b}
C {opin.sym} -800 0 0 0 {name=p6 lab=q0}
C {opin.sym} -800 20 0 0 {name=p7 lab=q1}
C {iopin.sym} -800 40 0 0 {name=p8 lab=vdd}
C {iopin.sym} -800 60 0 0 {name=p9 lab=vss}
T {Each flop is clocked by a capture clock and its complement, which rx_demux_clock makes once
for the six demuxes on a divider. The output stage closes the slave's loop.} -800 -500 0 0 0.3 0.3 {}
T {flop on p0} 0 -400 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MP0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos for even edges} -340 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -230 0 1 {name=l_mp0_s lab=vdd}
C {lab_pin.sym} -420 -200 0 0 {name=l_mp0_g lab=d}
C {lab_pin.sym} -380 -170 0 1 {name=l_mp0_d lab=d0b}
C {lab_pin.sym} -380 -200 0 1 {name=l_mp0_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MN0 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {own buffer per flop, so that the other master opening cannot pull this one} -340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -30 0 1 {name=l_mn0_d lab=d0b}
C {lab_pin.sym} -420 0 0 0 {name=l_mn0_g lab=d}
C {lab_pin.sym} -380 30 0 1 {name=l_mn0_s lab=vss}
C {lab_pin.sym} -380 0 0 1 {name=l_mn0_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master switch, small so that six demuxes load a capture clock lightly} 60 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l_mp1_s lab=d0b}
C {lab_pin.sym} -20 -200 0 0 {name=l_mp1_g lab=p0}
C {lab_pin.sym} 20 -170 0 1 {name=l_mp1_d lab=master0}
C {lab_pin.sym} 20 -200 0 1 {name=l_mp1_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos} 60 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l_mn1_d lab=d0b}
C {lab_pin.sym} -20 0 0 0 {name=l_mn1_g lab=p0b}
C {lab_pin.sym} 20 30 0 1 {name=l_mn1_s lab=master0}
C {lab_pin.sym} 20 0 0 1 {name=l_mn1_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master inverter, drives the slave switch} 360 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -230 0 1 {name=l_mp2_s lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l_mp2_g lab=master0}
C {lab_pin.sym} 320 -170 0 1 {name=l_mp2_d lab=master0b}
C {lab_pin.sym} 320 -200 0 1 {name=l_mp2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos} 360 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l_mn2_d lab=master0b}
C {lab_pin.sym} 280 0 0 0 {name=l_mn2_g lab=master0}
C {lab_pin.sym} 320 30 0 1 {name=l_mn2_s lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l_mn2_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper only, small load on the master} 660 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 1 {name=l_mp3_s lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l_mp3_g lab=master0b}
C {lab_pin.sym} 620 -170 0 1 {name=l_mp3_d lab=master0_fb}
C {lab_pin.sym} 620 -200 0 1 {name=l_mp3_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width, keeper only} 660 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l_mn3_d lab=master0_fb}
C {lab_pin.sym} 580 0 0 0 {name=l_mn3_g lab=master0b}
C {lab_pin.sym} 620 30 0 1 {name=l_mn3_s lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l_mn3_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum keeper switch, holds a level only} 960 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -230 0 1 {name=l_mp4_s lab=master0_fb}
C {lab_pin.sym} 880 -200 0 0 {name=l_mp4_g lab=p0b}
C {lab_pin.sym} 920 -170 0 1 {name=l_mp4_d lab=master0}
C {lab_pin.sym} 920 -200 0 1 {name=l_mp4_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum keeper switch} 960 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l_mn4_d lab=master0_fb}
C {lab_pin.sym} 880 0 0 0 {name=l_mn4_g lab=p0}
C {lab_pin.sym} 920 30 0 1 {name=l_mn4_s lab=master0}
C {lab_pin.sym} 920 0 0 1 {name=l_mn4_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave switch, as the master's} 1260 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -230 0 1 {name=l_mp5_s lab=master0b}
C {lab_pin.sym} 1180 -200 0 0 {name=l_mp5_g lab=p0b}
C {lab_pin.sym} 1220 -170 0 1 {name=l_mp5_d lab=slave0}
C {lab_pin.sym} 1220 -200 0 1 {name=l_mp5_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos} 1260 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l_mn5_d lab=master0b}
C {lab_pin.sym} 1180 0 0 0 {name=l_mn5_g lab=p0}
C {lab_pin.sym} 1220 30 0 1 {name=l_mn5_s lab=slave0}
C {lab_pin.sym} 1220 0 0 1 {name=l_mn5_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MP6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave inverter, drives the output stage} 1560 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -230 0 1 {name=l_mp6_s lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l_mp6_g lab=slave0}
C {lab_pin.sym} 1520 -170 0 1 {name=l_mp6_d lab=slave0b}
C {lab_pin.sym} 1520 -200 0 1 {name=l_mp6_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos} 1560 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l_mn6_d lab=slave0b}
C {lab_pin.sym} 1480 0 0 0 {name=l_mn6_g lab=slave0}
C {lab_pin.sym} 1520 30 0 1 {name=l_mn6_s lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l_mn6_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output stage, drives a retiming flop input and its route and holds the slave} 1860 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -230 0 1 {name=l_mp7_s lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=l_mp7_g lab=slave0b}
C {lab_pin.sym} 1820 -170 0 1 {name=l_mp7_d lab=q0}
C {lab_pin.sym} 1820 -200 0 1 {name=l_mp7_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos} 1860 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l_mn7_d lab=q0}
C {lab_pin.sym} 1780 0 0 0 {name=l_mn7_g lab=slave0b}
C {lab_pin.sym} 1820 30 0 1 {name=l_mn7_s lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l_mn7_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MP8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum keeper switch, so that the output stage loses to the slave switch} 2160 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -230 0 1 {name=l_mp8_s lab=q0}
C {lab_pin.sym} 2080 -200 0 0 {name=l_mp8_g lab=p0}
C {lab_pin.sym} 2120 -170 0 1 {name=l_mp8_d lab=slave0}
C {lab_pin.sym} 2120 -200 0 1 {name=l_mp8_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum keeper switch} 2160 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l_mn8_d lab=q0}
C {lab_pin.sym} 2080 0 0 0 {name=l_mn8_g lab=p0b}
C {lab_pin.sym} 2120 30 0 1 {name=l_mn8_s lab=slave0}
C {lab_pin.sym} 2120 0 0 1 {name=l_mn8_b lab=vss}

T {flop on p1} 0 300 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -400 500 0 0 {name=MP20 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP0} -340 480 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 470 0 1 {name=l_mp20_s lab=vdd}
C {lab_pin.sym} -420 500 0 0 {name=l_mp20_g lab=d}
C {lab_pin.sym} -380 530 0 1 {name=l_mp20_d lab=d1b}
C {lab_pin.sym} -380 500 0 1 {name=l_mp20_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 700 0 0 {name=MN20 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN0} -340 680 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 670 0 1 {name=l_mn20_d lab=d1b}
C {lab_pin.sym} -420 700 0 0 {name=l_mn20_g lab=d}
C {lab_pin.sym} -380 730 0 1 {name=l_mn20_s lab=vss}
C {lab_pin.sym} -380 700 0 1 {name=l_mn20_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP21 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP1} 60 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 1 {name=l_mp21_s lab=d1b}
C {lab_pin.sym} -20 500 0 0 {name=l_mp21_g lab=p1}
C {lab_pin.sym} 20 530 0 1 {name=l_mp21_d lab=master1}
C {lab_pin.sym} 20 500 0 1 {name=l_mp21_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MN21 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN1} 60 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 670 0 1 {name=l_mn21_d lab=d1b}
C {lab_pin.sym} -20 700 0 0 {name=l_mn21_g lab=p1b}
C {lab_pin.sym} 20 730 0 1 {name=l_mn21_s lab=master1}
C {lab_pin.sym} 20 700 0 1 {name=l_mn21_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MP22 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP2} 360 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 470 0 1 {name=l_mp22_s lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l_mp22_g lab=master1}
C {lab_pin.sym} 320 530 0 1 {name=l_mp22_d lab=master1b}
C {lab_pin.sym} 320 500 0 1 {name=l_mp22_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MN22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN2} 360 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 670 0 1 {name=l_mn22_d lab=master1b}
C {lab_pin.sym} 280 700 0 0 {name=l_mn22_g lab=master1}
C {lab_pin.sym} 320 730 0 1 {name=l_mn22_s lab=vss}
C {lab_pin.sym} 320 700 0 1 {name=l_mn22_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MP23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP3} 660 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 470 0 1 {name=l_mp23_s lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l_mp23_g lab=master1b}
C {lab_pin.sym} 620 530 0 1 {name=l_mp23_d lab=master1_fb}
C {lab_pin.sym} 620 500 0 1 {name=l_mp23_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MN23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN3} 660 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 670 0 1 {name=l_mn23_d lab=master1_fb}
C {lab_pin.sym} 580 700 0 0 {name=l_mn23_g lab=master1b}
C {lab_pin.sym} 620 730 0 1 {name=l_mn23_s lab=vss}
C {lab_pin.sym} 620 700 0 1 {name=l_mn23_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MP24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP4} 960 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 470 0 1 {name=l_mp24_s lab=master1_fb}
C {lab_pin.sym} 880 500 0 0 {name=l_mp24_g lab=p1b}
C {lab_pin.sym} 920 530 0 1 {name=l_mp24_d lab=master1}
C {lab_pin.sym} 920 500 0 1 {name=l_mp24_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MN24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN4} 960 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 670 0 1 {name=l_mn24_d lab=master1_fb}
C {lab_pin.sym} 880 700 0 0 {name=l_mn24_g lab=p1}
C {lab_pin.sym} 920 730 0 1 {name=l_mn24_s lab=master1}
C {lab_pin.sym} 920 700 0 1 {name=l_mn24_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MP25 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP5} 1260 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 470 0 1 {name=l_mp25_s lab=master1b}
C {lab_pin.sym} 1180 500 0 0 {name=l_mp25_g lab=p1b}
C {lab_pin.sym} 1220 530 0 1 {name=l_mp25_d lab=slave1}
C {lab_pin.sym} 1220 500 0 1 {name=l_mp25_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MN25 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN5} 1260 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 670 0 1 {name=l_mn25_d lab=master1b}
C {lab_pin.sym} 1180 700 0 0 {name=l_mn25_g lab=p1}
C {lab_pin.sym} 1220 730 0 1 {name=l_mn25_s lab=slave1}
C {lab_pin.sym} 1220 700 0 1 {name=l_mn25_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MP26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP6} 1560 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 470 0 1 {name=l_mp26_s lab=vdd}
C {lab_pin.sym} 1480 500 0 0 {name=l_mp26_g lab=slave1}
C {lab_pin.sym} 1520 530 0 1 {name=l_mp26_d lab=slave1b}
C {lab_pin.sym} 1520 500 0 1 {name=l_mp26_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MN26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN6} 1560 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 670 0 1 {name=l_mn26_d lab=slave1b}
C {lab_pin.sym} 1480 700 0 0 {name=l_mn26_g lab=slave1}
C {lab_pin.sym} 1520 730 0 1 {name=l_mn26_s lab=vss}
C {lab_pin.sym} 1520 700 0 1 {name=l_mn26_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MP27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP7} 1860 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 470 0 1 {name=l_mp27_s lab=vdd}
C {lab_pin.sym} 1780 500 0 0 {name=l_mp27_g lab=slave1b}
C {lab_pin.sym} 1820 530 0 1 {name=l_mp27_d lab=q1}
C {lab_pin.sym} 1820 500 0 1 {name=l_mp27_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MN27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN7} 1860 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 670 0 1 {name=l_mn27_d lab=q1}
C {lab_pin.sym} 1780 700 0 0 {name=l_mn27_g lab=slave1b}
C {lab_pin.sym} 1820 730 0 1 {name=l_mn27_s lab=vss}
C {lab_pin.sym} 1820 700 0 1 {name=l_mn27_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=MP28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP8} 2160 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 470 0 1 {name=l_mp28_s lab=q1}
C {lab_pin.sym} 2080 500 0 0 {name=l_mp28_g lab=p1}
C {lab_pin.sym} 2120 530 0 1 {name=l_mp28_d lab=slave1}
C {lab_pin.sym} 2120 500 0 1 {name=l_mp28_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=MN28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN8} 2160 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 670 0 1 {name=l_mn28_d lab=q1}
C {lab_pin.sym} 2080 700 0 0 {name=l_mn28_g lab=p1b}
C {lab_pin.sym} 2120 730 0 1 {name=l_mn28_s lab=slave1}
C {lab_pin.sym} 2120 700 0 1 {name=l_mn28_b lab=vss}

C {capa.sym} -200 1000 0 0 {name=Cw1 m=1 value=2f}
T {wire estimate} -160 990 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 970 0 1 {name=l_cw1_p lab=d}
C {lab_pin.sym} -200 1030 0 1 {name=l_cw1_m lab=vss}
