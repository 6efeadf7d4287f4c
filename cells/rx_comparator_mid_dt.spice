* netlisted by xschem from cells/rx_comparator_mid_dt.sch (make netlists), do not edit
.subckt rx_comparator_mid_dt in ref trim5 trim4 trim3 trim2 trim1 trim0 clk q qb vdd vss
*.PININFO in:I ref:I trim5:I trim4:I trim3:I trim2:I trim1:I trim0:I clk:I q:O qb:O vdd:B vss:B
XMtail tail clk vss vss sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMinput da in tail vss sg13_lv_nmos w=12u l=0.13u ng=1 m=1
XMreference db ref tail vss sg13_lv_nmos w=12u l=0.13u ng=1 m=1
XMreset_da da clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMreset_db db clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMequal_d da clk db vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMreset_tail tail clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMclock_p clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMclock_n clkb clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMtail_latch stail clkb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
XMlatch_pa oa ob stail vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMlatch_pb ob oa stail vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMlatch_na oa ob vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMlatch_nb ob oa vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMreset_oa oa da vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMreset_ob ob db vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMinvert_ap na oa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMinvert_an na oa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMinvert_bp nb ob vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMinvert_bn nb ob vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMset_q q na vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMclear_q q ob vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMset_qb qb nb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMclear_qb qb oa vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMhold_q_up hq_up ob vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMhold_q_upper q qb hq_up vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMhold_q_down q qb hq_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMhold_q_lower hq_down na vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMhold_qb_up hqb_up oa vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMhold_qb_upper qb q hqb_up vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMhold_qb_down qb q hqb_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMhold_qb_lower hqb_down nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMtrim0 trim0 db trim0 vss sg13_lv_nmos w=0.15u l=0.6u ng=1 m=1
XMtrim1 trim1 db trim1 vss sg13_lv_nmos w=0.31u l=0.6u ng=1 m=1
XMtrim2 trim2 db trim2 vss sg13_lv_nmos w=0.63u l=0.6u ng=1 m=1
XMtrim3 trim3 db trim3 vss sg13_lv_nmos w=0.63u l=0.6u ng=1 m=1
XMtrim4 trim4 db trim4 vss sg13_lv_nmos w=1.27u l=0.6u ng=1 m=1
XMtrim5 trim5_b db trim5_b vss sg13_lv_nmos w=2.55u l=0.6u ng=1 m=1
XMtrim_dummy vdd da vdd vss sg13_lv_nmos w=0.63u l=0.6u ng=1 m=1
XMtrim3_da trim3_b da trim3_b vss sg13_lv_nmos w=0.63u l=0.6u ng=1 m=1
XMtrim4_da trim4_b da trim4_b vss sg13_lv_nmos w=1.27u l=0.6u ng=1 m=1
XMtrim5_da trim5 da trim5 vss sg13_lv_nmos w=2.55u l=0.6u ng=1 m=1
XMtrim_reference vss da vss vss sg13_lv_nmos w=0.47u l=0.6u ng=1 m=1
XMtrim_invert3_p trim3_b trim3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMtrim_invert3_n trim3_b trim3 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMtrim_invert4_p trim4_b trim4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMtrim_invert4_n trim4_b trim4 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMtrim_invert5_p trim5_b trim5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMtrim_invert5_n trim5_b trim5 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
Cw1 oa vss 0.5f m=1
Cw2 ob vss 0.5f m=1
Cw3 da vss 0.5f m=1
Cw4 db vss 0.5f m=1
Cw5 clk vss 2f m=1
Cw6 q vss 1f m=1
Cw7 qb vss 1f m=1
.ends
