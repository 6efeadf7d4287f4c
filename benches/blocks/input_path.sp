rx_flash input path from the data pad to each comparator pair

.csparam supply={vdd}
.include $ROOT/benches/channel/channel.spice
.include $ROOT/cells/parents/rx_flash.spice

Vsupply vdd 0 {vdd}
Vtransmit vdd_transmit 0 {vdd_tx}
Vground vss 0 0

* received bits from 2.75 ns, one a ns, so that the I edges fall near bit centres
* bits 0000011111101100 0, the even ones are taken on I
Vbits bits vss PWL(0 0
+ 7.53n 0 7.56n {vdd_tx} 13.53n {vdd_tx} 13.56n 0 14.53n 0 14.56n {vdd_tx} 16.53n {vdd_tx} 16.56n 0)
Xsource_p1 bits_b bits vdd_transmit vdd_transmit sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xsource_n1 bits_b bits vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xsource_p2 a bits_b vdd_transmit vdd_transmit sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xsource_n2 a bits_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xdriver a vdd_transmit tx_core vdd_transmit vss tx_driver
Xtx_pad tx_pad tx_core vdd_transmit vss pad_esd

* quiet neighbours, held low by their own drivers
Xneighbour_a vss vdd_transmit na_core vdd_transmit vss tx_driver
Xneighbour_a_pad na_pad na_core vdd_transmit vss pad_esd
Xneighbour_b vss vdd_transmit nb_core vdd_transmit vss tx_driver
Xneighbour_b_pad nb_pad nb_core vdd_transmit vss pad_esd
Xchannel na_pad tx_pad nb_pad fa_pad rx_pad fb_pad vss channel
Xfa_pad fa_pad fa_core vdd vss pad_esd
Xfb_pad fb_pad fb_core vdd vss pad_esd
Xrx_pad rx_pad data vdd vss pad_esd

* forwarded clock on the spine as in the resolve benches
Vck ck_source vss PULSE(0 {vdd} 1n 50p 50p 450p 1n)
Rck ck_source ck 100
Vckb ckb_source vss PULSE({vdd} 0 1n 50p 50p 450p 1n)
Rckb ckb_source ckb 100
Cspine_ck ck vss 40f
Cspine_ckb ckb vss 40f
Vreset rst vss PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
Xqdiv ck ckb rst phase_i phase_q phase_ib phase_qb vdd vss rx_qdiv
Xdiv_i phase_i rst capture_i0 capture_i1 vdd vss rx_div2
Xdiv_q phase_q rst capture_q0 capture_q1 vdd vss rx_div2
Xdiv_ib phase_ib rst capture_ib0 capture_ib1 vdd vss rx_div2
Xdiv_qb phase_qb rst capture_qb0 capture_qb1 vdd vss rx_div2
Cw_i phase_i vss 20f
Cw_q phase_q vss 20f
Cw_ib phase_ib vss 20f
Cw_qb phase_qb vss 20f

* twelve comparators at trim code 0 and the calibration switch off
Xladder vdd vss lo mid hi rx_ladder
Xflash_i data lo mid hi phase_i vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ i_lo i_lob i_mid i_midb i_hi i_hib vdd vss rx_flash
Xflash_q data lo mid hi phase_q vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ q_lo q_lob q_mid q_midb q_hi q_hib vdd vss rx_flash
Xflash_ib data lo mid hi phase_ib vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ib_lo ib_lob ib_mid ib_midb ib_hi ib_hib vdd vss rx_flash
Xflash_qb data lo mid hi phase_qb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ qb_lo qb_lob qb_mid qb_midb qb_hi qb_hib vdd vss rx_flash
Xswitch data lo mid hi vss vss vss vdd vss rx_calswitch
Cdemux1 i_lo vss 6f
Cdemux2 i_mid vss 6f
Cdemux3 i_hi vss 6f
Cdemux4 q_lo vss 6f
Cdemux5 q_mid vss 6f
Cdemux6 q_hi vss 6f
Cdemux7 ib_lo vss 6f
Cdemux8 ib_mid vss 6f
Cdemux9 ib_hi vss 6f
Cdemux10 qb_lo vss 6f
Cdemux11 qb_mid vss 6f
Cdemux12 qb_hi vss 6f

.control
set num_threads=1
tran 10p 18n
let half = supply/2

* sampling instants of the I comparators at their tail gates: the lo cell's inverted clock, and the
* clock that mid and hi take through the lo cell's transmission gate, both behind the phase edge
* edges 4 and 9 take low bits after a run and after a pair of ones, edges 7 and 8 high bits after a run and after a zero
let skew = 0
let delay = 0
foreach edge 4 7 8 9
  meas tran phase_edge_$edge when v(phase_i)=$&half rise=$edge
  meas tran lo_edge_$edge when v(xflash_i.xlo.clkb)=$&half fall=$edge
  meas tran pair_edge_$edge when v(xflash_i.clk_matched)=$&half rise=$edge
  let skew_edge = lo_edge_$edge - pair_edge_$edge
  if abs(skew_edge) gt abs(skew)
    let skew = skew_edge
  end
  let delay_edge = pair_edge_$edge - phase_edge_$edge
  if delay_edge gt delay
    let delay = delay_edge
  end
end
let sample_skew_ps = skew*1e12
let sample_delay_ps = delay*1e12
echo "sample_skew_ps = $&sample_skew_ps"
echo "sample_delay_ps = $&sample_delay_ps"

* residue of the previous bit at each pair's gate, which is the data net itself in rx_flash
foreach tap lo mid hi
  if '$tap' eq 'lo'
    let t_low_run = lo_edge_4
    let t_high_run = lo_edge_7
    let t_high_after = lo_edge_8
    let t_low_after = lo_edge_9
  else
    let t_low_run = pair_edge_4
    let t_high_run = pair_edge_7
    let t_high_after = pair_edge_8
    let t_low_after = pair_edge_9
  end
  meas tran v_low_run find v(data) at=$&t_low_run
  meas tran v_high_run find v(data) at=$&t_high_run
  meas tran v_high_after find v(data) at=$&t_high_after
  meas tran v_low_after find v(data) at=$&t_low_after
  let residue = abs(v_high_run - v_high_after)
  if abs(v_low_after - v_low_run) gt residue
    let residue = abs(v_low_after - v_low_run)
  end
  let residue_mv = residue*1e3
  echo "residue_{$tap}_mv = $&residue_mv"
end
.endc
