* behavioural views of the leaf cells, same ports as the schematics, for make lane-behavioural

.model lane_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model lane_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model lane_latch d_dlatch(data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model lane_dff d_dff(clk_delay=30p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)

.subckt tx_mux2 d0 d1 clk clkb y vdd vss
* d0 is held while clk is low and d1 while clk is high, each while it is shown at y
Aadc [d0 d1 clk clkb] [dd0 dd1 dclk dclkb] lane_adc
Alatch0 dd0 dclk null null held0 held0b lane_latch
Alatch1 dd1 dclkb null null held1 held1b lane_latch
Adac [held0 held1] [a0 a1] lane_dac
Bsel ys vss V = v(clk,vss) > v(vdd,vss)/2 ? v(a1,vss) : v(a0,vss)
Redge ys y 1k
Cedge y vss 20f
.ends

.subckt tx_driver a en pad vdd vss
Bpre ps vss V = v(a,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0
Redge ps pf 1k
Cedge pf vss 40f
Bout po vss V = v(pf,vss)
Rseries po pad R = v(en,vss) > v(vdd,vss)/2 ? 50 : 1e9
.ends

.subckt pad_esd pad core vdd vss
Cpad pad vss 200f
Rpad pad core 1
.ends

.subckt rx_ladder vdd vss lo mid hi
R1 vdd hi 4k
R2 hi mid 6k
R3 mid lo 6k
R4 lo vss 4k
.ends

.subckt rx_clkrx in hold out outb vdd vss
Rfilter in ref 20k
Cfilter ref vss 1p
Rtie_top vdd mid 100k
Rtie_bottom mid vss 100k
Stie ref mid hold vss tie_switch
.model tie_switch sw(vt=0.6 vh=0.05 ron=100 roff=1e12)
Bcmp co vss V = v(in) > v(ref) ? v(vdd,vss) : 0
Bcmpb cob vss V = v(in) > v(ref) ? 0 : v(vdd,vss)
R1 co out 1k
C1 out vss 10f
R2 cob outb 1k
C2 outb vss 10f
.ends

.subckt rx_qdiv ck ckb rst i q ib qb vdd vss
Aadc [ck ckb rst] [dck dckb drst] lane_adc
Ai di_b dck null drst di di_b lane_dff
Aq di dckb null drst dq dq_b lane_dff
Adac [di dq di_b dq_b] [i q ib qb] lane_dac
.ends

.subckt rx_div2 ck rst p0 p1 vdd vss
Aadc [ck rst] [dck drst] lane_adc
Aff dp1 dck null drst dp0 dp1 lane_dff
Adac [dp0 dp1] [p0 p1] lane_dac
.ends

.subckt rx_comparator_core in ref clk q qb vdd vss
Bcmp cv vss V = v(in) > v(ref) ? 1.2 : 0
Aadc [cv clk] [dcv dclk] lane_adc
Aff dcv dclk null null dq dqb lane_dff
Adac [dq dqb] [q qb] lane_dac
.ends

.subckt rx_comparator_lo in ref trim5 trim4 trim3 trim2 trim1 trim0 clk clk_matched q qb vdd vss
X1 in ref clk q qb vdd vss rx_comparator_core
Rmatched clk clk_matched 1
.ends

.subckt rx_comparator_mid in ref trim5 trim4 trim3 trim2 trim1 trim0 clk q qb vdd vss
X1 in ref clk q qb vdd vss rx_comparator_core
.ends

.subckt rx_comparator_hi in ref trim5 trim4 trim3 trim2 trim1 trim0 clk q qb vdd vss
X1 in ref clk q qb vdd vss rx_comparator_core
.ends

.subckt rx_div2_load ck vdd vss
Cin ck vss 3f
.ends

.subckt rx_demux_clock p0 p1 p0b p1b vdd vss
Bp0b p0b_source vss V = v(p0,vss) > v(vdd,vss)/2 ? 0 : v(vdd,vss)
Bp1b p1b_source vss V = v(p1,vss) > v(vdd,vss)/2 ? 0 : v(vdd,vss)
R0 p0b_source p0b 1k
C0 p0b vss 10f
R1 p1b_source p1b 1k
C1 p1b vss 10f
.ends

.subckt rx_demux2 d p0 p0b p1 p1b q0 q1 vdd vss
Aadc [d p0 p1] [dd dp0 dp1] lane_adc
Aff0 dd dp0 null null dq0 dq0b lane_dff
Aff1 dd dp1 null null dq1 dq1b lane_dff
Adac [dq0 dq1] [q0 q1] lane_dac
.ends

.subckt rx_calswitch data lo mid hi sel_lo sel_mid sel_hi vdd vss
Slo data lo sel_lo vss select_switch
Smid data mid sel_mid vss select_switch
Shi data hi sel_hi vss select_switch
.model select_switch sw(vt=0.6 vh=0.05 ron=10k roff=1e12)
.ends

* the kit's wire estimates, as plain elements
.subckt Rparasitic 1 2 R=1
R1 1 2 {R}
.ends

.subckt cparasitic plus minus C=1f
C1 plus minus {C}
.ends
