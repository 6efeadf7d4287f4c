* netlisted by xschem from cells/tx_mux2.sch (make netlists), do not edit
.subckt tx_mux2 d0 d1 clk clkb y vdd vss
*.PININFO d0:I d1:I clk:I clkb:I y:O vdd:B vss:B
XM1 d0 clk a0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 a0 clkb d0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM3 c0 a0 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XM4 c0 a0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XM5 p0f clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM6 a0 c0 p0f vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM7 a0 c0 n0f vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM8 n0f clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM9 d1 clkb a1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM10 a1 clk d1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM11 c1 a1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XM12 c1 a1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XM13 p1f clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM14 a1 c1 p1f vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM15 a1 c1 n1f vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM16 n1f clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM17 c0 clkb m vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XM18 m clk c0 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XM19 c1 clk m vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XM20 m clkb c1 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XM21 y m vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XM22 y m vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
Cw1 y vss 2f m=1
Cw2 m vss 0.5f m=1
Cw3 c0 vss 0.5f m=1
Cw4 c1 vss 0.5f m=1
Cw5 clk vss 1.5f m=1
Cw6 clkb vss 1.5f m=1
.ends
