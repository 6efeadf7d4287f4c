* netlisted by xschem from cells/rx_comparator_mid.sch (make netlists), do not edit
.subckt rx_comparator_mid in ref trim5 trim4 trim3 trim2 trim1 trim0 clk q qb vdd vss
*.PININFO in:I ref:I trim5:I trim4:I trim3:I trim2:I trim1:I trim0:I clk:I q:O qb:O vdd:B vss:B
XMtail tail clk vss vss sg13_lv_nmos w=14u l=0.13u ng=1 m=1
XMinput pa in tail vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
XMreference pb ref tail vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
XMlatch_na xa xb pa vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMlatch_nb xb xa pb vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMreset_xa xa clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMreset_xb xb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMreset_pa pa clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMreset_pb pb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMreset_tail tail clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMtrim0 trim0 pb trim0 vss sg13_lv_nmos w=0.15u l=0.6u ng=1 m=1
XMtrim1 trim1 pb trim1 vss sg13_lv_nmos w=0.15u l=0.6u ng=1 m=1
XMtrim2 trim2 pb trim2 vss sg13_lv_nmos w=0.3u l=0.6u ng=2 m=1
XMtrim3 trim3 pb trim3 vss sg13_lv_nmos w=0.6u l=0.6u ng=4 m=1
XMtrim4 trim4 pb trim4 vss sg13_lv_nmos w=1.2u l=0.6u ng=8 m=1
XMtrim5 trim5_b pb trim5_b vss sg13_lv_nmos w=2.4u l=0.6u ng=16 m=1
XMtrim_dummy vdd pa vdd vss sg13_lv_nmos w=0.15u l=0.6u ng=1 m=1
XMtrim3_pa trim3_b pa trim3_b vss sg13_lv_nmos w=0.6u l=0.6u ng=4 m=1
XMtrim4_pa trim4_b pa trim4_b vss sg13_lv_nmos w=1.2u l=0.6u ng=8 m=1
XMtrim5_pa trim5 pa trim5 vss sg13_lv_nmos w=2.4u l=0.6u ng=16 m=1
XMtrim1_pa trim1_b pa trim1_b vss sg13_lv_nmos w=0.15u l=0.6u ng=1 m=1
XMtrim_invert3_p trim3_b trim3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMtrim_invert3_n trim3_b trim3 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMtrim_invert4_p trim4_b trim4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMtrim_invert4_n trim4_b trim4 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMtrim_invert5_p trim5_b trim5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMtrim_invert5_n trim5_b trim5 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMtrim2_pa trim2_b pa trim2_b vss sg13_lv_nmos w=0.3u l=0.6u ng=2 m=1
XMtrim_invert1_p trim1_b trim1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMtrim_invert1_n trim1_b trim1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMtrim_invert2_p trim2_b trim2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMtrim_invert2_n trim2_b trim2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMbuffer_ap ya xa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMbuffer_an ya xa vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMbuffer_bp yb xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMbuffer_bn yb xb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMdrive_ap za ya vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMdrive_an za ya vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdrive_bp zb yb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMdrive_bn zb yb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMq_up q za vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMq_down q yb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMqb_up qb zb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMqb_down qb ya vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMkeep_qp q qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XMkeep_qn q qb vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XMkeep_qbp qb q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XMkeep_qbn qb q vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XMlatch_pa xa xb ua vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMlatch_pb xb xa ub vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMpinput ua in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMpreference ub ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMreset_ua ua clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMreset_ub ub clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Cw1 xa vss 0.5f m=1
Cw2 xb vss 0.5f m=1
Cw3 pa vss 0.5f m=1
Cw4 pb vss 0.5f m=1
Cw5 clk vss 2f m=1
Cw6 q vss 1f m=1
Cw7 qb vss 1f m=1
XMequal_p pa clk pb vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMequal_x xa clk xb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMbleed_a pa clk vss vss sg13_lv_nmos w=0.6u l=0.3u ng=1 m=1
XMbleed_b pb clk vss vss sg13_lv_nmos w=0.6u l=0.3u ng=1 m=1
.ends
