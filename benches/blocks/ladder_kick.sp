rx_ladder tap kick from the twelve flash comparators

.csparam supply={vdd}

.include $ROOT/cells/parents/rx_flash.spice

Vsupply vdd 0 {vdd}
Vground vss 0 0

Xladder vdd vss lo mid hi rx_ladder

* forwarded clock on the spine, 50 ps edges behind 100 ohm, started at 2 ns after the divider reset is released
Vck ck_source vss PULSE(0 {vdd} 2n 50p 50p 450p 1n)
Rck ck_source ck 100
Vckb ckb_source vss PULSE({vdd} 0 2n 50p 50p 450p 1n)
Rckb ckb_source ckb 100
Cspine_ck ck vss 40f
Cspine_ckb ckb vss 40f
Vreset rst vss PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
Xqdiv ck ckb rst phase_i phase_q phase_ib phase_qb vdd vss rx_qdiv

* each phase carries a divider and its route beside its flash
Xdiv_i phase_i rst capture_i0 capture_i1 vdd vss rx_div2
Xdiv_q phase_q rst capture_q0 capture_q1 vdd vss rx_div2
Xdiv_ib phase_ib rst capture_ib0 capture_ib1 vdd vss rx_div2
Xdiv_qb phase_qb rst capture_qb0 capture_qb1 vdd vss rx_div2
Cw_i phase_i vss 20f
Cw_q phase_q vss 20f
Cw_ib phase_ib vss 20f
Cw_qb phase_qb vss 20f

* received data: 40 bits of PRBS7 at 1 Gb/s from 2.25 ns, 0 to vdd_tx, behind 50 ohm into the pad
* bits 0100110110101101111011000110100101110111
Vdata data_source vss PWL(0 0
+ 3.23n 0 3.27n {vdd_tx} 4.23n {vdd_tx} 4.27n 0 6.23n 0 6.27n {vdd_tx} 8.23n {vdd_tx} 8.27n 0
+ 9.23n 0 9.27n {vdd_tx} 11.23n {vdd_tx} 11.27n 0 12.23n 0 12.27n {vdd_tx} 13.23n {vdd_tx} 13.27n 0
+ 14.23n 0 14.27n {vdd_tx} 16.23n {vdd_tx} 16.27n 0 17.23n 0 17.27n {vdd_tx} 21.23n {vdd_tx} 21.27n 0
+ 22.23n 0 22.27n {vdd_tx} 24.23n {vdd_tx} 24.27n 0 27.23n 0 27.27n {vdd_tx} 29.23n {vdd_tx} 29.27n 0
+ 30.23n 0 30.27n {vdd_tx} 31.23n {vdd_tx} 31.27n 0 33.23n 0 33.27n {vdd_tx} 34.23n {vdd_tx} 34.27n 0
+ 35.23n 0 35.27n {vdd_tx} 38.23n {vdd_tx} 38.27n 0 39.23n 0 39.27n {vdd_tx})
Rdata data_source data_pad 50
Xpad data_pad data vdd vss pad_esd

* four flashes at trim code 0
Xflash_i data lo mid hi phase_i vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ i_lo i_lob i_mid i_midb i_hi i_hib vdd vss rx_flash
Xflash_q data lo mid hi phase_q vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ q_lo q_lob q_mid q_midb q_hi q_hib vdd vss rx_flash
Xflash_ib data lo mid hi phase_ib vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ib_lo ib_lob ib_mid ib_midb ib_hi ib_hib vdd vss rx_flash
Xflash_qb data lo mid hi phase_qb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ qb_lo qb_lob qb_mid qb_midb qb_hi qb_hib vdd vss rx_flash

* demux inputs on the decisions, estimated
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
option klu
tran 10p 42.5n

* The taps take about two ladder time constants (2.5 kohm and 4 pF) to settle after the clocks start,
* so the kick is taken over the last 20 ns around the mean of the last 10 ns.
meas tran lo_stopped find v(lo) at=1.9n
meas tran lo_settled avg v(lo) from=32.5n to=42.5n
meas tran lo_highest max v(lo) from=22.5n to=42.5n
meas tran lo_lowest min v(lo) from=22.5n to=42.5n
meas tran lo_start_highest max v(lo) from=2n to=22.5n
meas tran lo_start_lowest min v(lo) from=2n to=22.5n
let kick_lo_mv = (lo_highest - lo_settled)*1e3
if (lo_settled - lo_lowest)*1e3 gt kick_lo_mv
  let kick_lo_mv = (lo_settled - lo_lowest)*1e3
end
let start_lo_mv = (lo_start_highest - lo_stopped)*1e3
if (lo_stopped - lo_start_lowest)*1e3 gt start_lo_mv
  let start_lo_mv = (lo_stopped - lo_start_lowest)*1e3
end
let shift_lo_mv = (lo_settled - lo_stopped)*1e3
echo "kick_lo_mv = $&kick_lo_mv"
echo "start_lo_mv = $&start_lo_mv"
echo "shift_lo_mv = $&shift_lo_mv"

meas tran mid_stopped find v(mid) at=1.9n
meas tran mid_settled avg v(mid) from=32.5n to=42.5n
meas tran mid_highest max v(mid) from=22.5n to=42.5n
meas tran mid_lowest min v(mid) from=22.5n to=42.5n
meas tran mid_start_highest max v(mid) from=2n to=22.5n
meas tran mid_start_lowest min v(mid) from=2n to=22.5n
let kick_mid_mv = (mid_highest - mid_settled)*1e3
if (mid_settled - mid_lowest)*1e3 gt kick_mid_mv
  let kick_mid_mv = (mid_settled - mid_lowest)*1e3
end
let start_mid_mv = (mid_start_highest - mid_stopped)*1e3
if (mid_stopped - mid_start_lowest)*1e3 gt start_mid_mv
  let start_mid_mv = (mid_stopped - mid_start_lowest)*1e3
end
let shift_mid_mv = (mid_settled - mid_stopped)*1e3
echo "kick_mid_mv = $&kick_mid_mv"
echo "start_mid_mv = $&start_mid_mv"
echo "shift_mid_mv = $&shift_mid_mv"

meas tran hi_stopped find v(hi) at=1.9n
meas tran hi_settled avg v(hi) from=32.5n to=42.5n
meas tran hi_highest max v(hi) from=22.5n to=42.5n
meas tran hi_lowest min v(hi) from=22.5n to=42.5n
meas tran hi_start_highest max v(hi) from=2n to=22.5n
meas tran hi_start_lowest min v(hi) from=2n to=22.5n
let kick_hi_mv = (hi_highest - hi_settled)*1e3
if (hi_settled - hi_lowest)*1e3 gt kick_hi_mv
  let kick_hi_mv = (hi_settled - hi_lowest)*1e3
end
let start_hi_mv = (hi_start_highest - hi_stopped)*1e3
if (hi_stopped - hi_start_lowest)*1e3 gt start_hi_mv
  let start_hi_mv = (hi_stopped - hi_start_lowest)*1e3
end
let shift_hi_mv = (hi_settled - hi_stopped)*1e3
echo "kick_hi_mv = $&kick_hi_mv"
echo "start_hi_mv = $&start_hi_mv"
echo "shift_hi_mv = $&shift_hi_mv"

let kick_mv = kick_lo_mv
if kick_mid_mv gt kick_mv
  let kick_mv = kick_mid_mv
end
if kick_hi_mv gt kick_mv
  let kick_mv = kick_hi_mv
end
echo "kick_mv = $&kick_mv"
.endc
