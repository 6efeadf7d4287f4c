* netlisted by xschem from cells/rx_comparator_lo.sch (make netlists), do not edit
.subckt rx_comparator_lo in ref trim5 trim4 trim3 trim2 trim1 trim0 clk clk_matched q qb vdd vss
*.PININFO in:I ref:I trim5:I trim4:I trim3:I trim2:I trim1:I trim0:I clk:I clk_matched:O q:O qb:O vdd:B vss:B
XMclock_p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMclock_n clkb clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMtail tail clkb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
XMinput pa in tail vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMreference pb ref tail vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMlatch_pa xa xb pa vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMlatch_pb xb xa pb vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMlatch_na xa xb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMlatch_nb xb xa vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMreset_xa xa clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMreset_xb xb clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMreset_pa pa clkb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMreset_pb pb clkb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMreset_tail tail clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMtrim0 trim0 pb trim0 vdd sg13_lv_pmos w=0.165u l=0.6u ng=1 m=1
XMtrim1 trim1 pb trim1 vdd sg13_lv_pmos w=0.165u l=0.6u ng=1 m=1
XMtrim2 trim2 pb trim2 vdd sg13_lv_pmos w=0.33u l=0.6u ng=2 m=1
XMtrim3 trim3 pb trim3 vdd sg13_lv_pmos w=0.66u l=0.6u ng=4 m=1
XMtrim4 trim4 pb trim4 vdd sg13_lv_pmos w=1.32u l=0.6u ng=8 m=1
XMtrim5 trim5_b pb trim5_b vdd sg13_lv_pmos w=2.64u l=0.6u ng=16 m=1
XMtrim1_pa trim1_b pa trim1_b vdd sg13_lv_pmos w=0.165u l=0.6u ng=1 m=1
XMtrim3_pa trim3_b pa trim3_b vdd sg13_lv_pmos w=0.66u l=0.6u ng=4 m=1
XMtrim4_pa trim4_b pa trim4_b vdd sg13_lv_pmos w=1.32u l=0.6u ng=8 m=1
XMtrim5_pa trim5 pa trim5 vdd sg13_lv_pmos w=2.64u l=0.6u ng=16 m=1
XMtrim_reference vdd pa vdd vdd sg13_lv_pmos w=0.165u l=0.6u ng=1 m=1
XMtrim_invert3_p trim3_b trim3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMtrim_invert3_n trim3_b trim3 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMtrim_invert4_p trim4_b trim4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMtrim_invert4_n trim4_b trim4 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMtrim_invert5_p trim5_b trim5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMtrim_invert5_n trim5_b trim5 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMtrim2_pa trim2_b pa trim2_b vdd sg13_lv_pmos w=0.33u l=0.6u ng=2 m=1
XMtrim_invert1_p trim1_b trim1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMtrim_invert1_n trim1_b trim1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMtrim_invert2_p trim2_b trim2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMtrim_invert2_n trim2_b trim2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMbuffer_ap ya xa vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMbuffer_an ya xa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMbuffer_bp yb xb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMbuffer_bn yb xb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdrive_ap za ya vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMdrive_an za ya vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMdrive_bp zb yb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMdrive_bn zb yb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMq_up q yb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMq_down q za vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMqb_up qb ya vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMqb_down qb zb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMkeep_qp q qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XMkeep_qn q qb vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XMkeep_qbp qb q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XMkeep_qbn qb q vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
Cw1 xa vss 0.5f m=1
Cw2 xb vss 0.5f m=1
Cw3 pa vss 0.5f m=1
Cw4 pb vss 0.5f m=1
Cw5 clk vss 2f m=1
Cw6 q vss 1f m=1
Cw7 qb vss 1f m=1
XMmatch_n clk_matched vdd clk vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMmatch_p clk_matched vss clk vdd sg13_lv_pmos w=12u l=0.13u ng=1 m=1
XMequal_p pa clkb pb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMequal_x xa clkb xb vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
.ends
