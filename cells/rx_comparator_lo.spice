* netlisted by xschem from cells/rx_comparator_lo.sch (make netlists), do not edit
.subckt rx_comparator_lo in ref cal trim5 trim4 trim3 trim2 trim1 trim0 clk q qb vdd vss
*.PININFO in:I ref:I cal:I trim5:I trim4:I trim3:I trim2:I trim1:I trim0:I clk:I q:O qb:O vdd:B vss:B
XMcal_n calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMcal_p calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMin_n in calb gin vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMin_p gin cal in vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMtie_n ref cal gin vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMtie_p gin calb ref vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMref_n ref vdd gref vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMref_p gref vss ref vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMdummy_n ref vss gref vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMdummy_p gref vdd ref vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMclkb_n clkb clk vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
XMclkb_p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMdrive_a pa pd vss vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMdrive_b pb pc vss vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMlatch_na xa xb pa vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMlatch_nb xb xa pb vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMlatch_pa xa xb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMlatch_pb xb xa vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMreset_a xa clk vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMreset_b xb clk vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMequalise pa clkb pb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMtrim0 pd trim0 pd vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1
XMtrim1 pd trim1 pd vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=2
XMtrim2 pd trim2 pd vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=4
XMtrim3 pd trim3 pd vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=8
XMtrim4 pd trim4 pd vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=16
XMtrim5 pc trim5 pc vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=32
XMptail ptail clkb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 m=1
XMpinput pc gin ptail vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMpreference pd gref ptail vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMpreset_c pc clkb vss vss sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMpreset_d pd clkb vss vss sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMq_set q xa vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 m=1
XMq_hold q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMq_top q qb q_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMq_bottom q_stack xa vss vss sg13_lv_nmos w=2.56u l=0.13u ng=1 m=1
XMqb_set qb xb vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 m=1
XMqb_hold qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMqb_top qb q qb_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMqb_bottom qb_stack xb vss vss sg13_lv_nmos w=2.56u l=0.13u ng=1 m=1
Cw1 xa vss 0.5f m=1
Cw2 xb vss 0.5f m=1
Cw3 pc vss 0.5f m=1
Cw4 pd vss 0.5f m=1
Cw5 clk vss 2f m=1
Cw6 q vss 1f m=1
Cw7 qb vss 1f m=1
.ends
