rx_ladder tap kick from the twelve flash comparators

.param edge=40p
.param phase_period=2n
.csparam supply={vdd}

.include $ROOT/cells/parents/rx_flash.spice

Vsupply vdd 0 {vdd}
Vground vss 0 0

Xladder vdd vss lo mid hi rx_ladder

* four 500 MHz phases 500 ps apart behind 100 ohm, stopped low until 2 ns so that the taps settle first
Vphase_i phase_i_source vss PULSE(0 {vdd} 2n {edge} {edge} {1n-edge} {phase_period})
Rphase_i phase_i_source phase_i 100
Vphase_q phase_q_source vss PULSE(0 {vdd} 2.5n {edge} {edge} {1n-edge} {phase_period})
Rphase_q phase_q_source phase_q 100
Vphase_ib phase_ib_source vss PULSE(0 {vdd} 3n {edge} {edge} {1n-edge} {phase_period})
Rphase_ib phase_ib_source phase_ib 100
Vphase_qb phase_qb_source vss PULSE(0 {vdd} 3.5n {edge} {edge} {1n-edge} {phase_period})
Rphase_qb phase_qb_source phase_qb 100

* received data: 30 bits of PRBS7 at 1 Gb/s from 2.25 ns, 0 to vdd_tx, behind 50 ohm with the pad's 200 fF
* bits 010011011010110111101100011010
Vdata data_source vss PWL(0 0
+ 3.23n 0 3.27n {vdd_tx} 4.23n {vdd_tx} 4.27n 0 6.23n 0 6.27n {vdd_tx} 8.23n {vdd_tx} 8.27n 0
+ 9.23n 0 9.27n {vdd_tx} 11.23n {vdd_tx} 11.27n 0 12.23n 0 12.27n {vdd_tx} 13.23n {vdd_tx} 13.27n 0
+ 14.23n 0 14.27n {vdd_tx} 16.23n {vdd_tx} 16.27n 0 17.23n 0 17.27n {vdd_tx} 21.23n {vdd_tx} 21.27n 0
+ 22.23n 0 22.27n {vdd_tx} 24.23n {vdd_tx} 24.27n 0 27.23n 0 27.27n {vdd_tx} 29.23n {vdd_tx} 29.27n 0
+ 30.23n 0 30.27n {vdd_tx} 31.23n {vdd_tx} 31.27n 0)
Rdata data_source data 50
Cpad data vss 200f

* four flashes at the centre trim code, calibration off
Xflash_i data lo mid hi phase_i vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ i_lo i_lob i_mid i_midb i_hi i_hib vdd vss rx_flash
Xflash_q data lo mid hi phase_q vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ q_lo q_lob q_mid q_midb q_hi q_hib vdd vss rx_flash
Xflash_ib data lo mid hi phase_ib vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ib_lo ib_lob ib_mid ib_midb ib_hi ib_hib vdd vss rx_flash
Xflash_qb data lo mid hi phase_qb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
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
tran 5p 32.5n

* worst deviation of each tap from its value with the clocks stopped
meas tran lo_settled find v(lo) at=1.9n
meas tran lo_highest max v(lo) from=2n to=32.5n
meas tran lo_lowest min v(lo) from=2n to=32.5n
let kick_lo_mv = lo_highest - lo_settled
if lo_settled - lo_lowest gt kick_lo_mv
  let kick_lo_mv = lo_settled - lo_lowest
end
let kick_lo_mv = kick_lo_mv*1e3
echo "kick_lo_mv = $&kick_lo_mv"

meas tran mid_settled find v(mid) at=1.9n
meas tran mid_highest max v(mid) from=2n to=32.5n
meas tran mid_lowest min v(mid) from=2n to=32.5n
let kick_mid_mv = mid_highest - mid_settled
if mid_settled - mid_lowest gt kick_mid_mv
  let kick_mid_mv = mid_settled - mid_lowest
end
let kick_mid_mv = kick_mid_mv*1e3
echo "kick_mid_mv = $&kick_mid_mv"

meas tran hi_settled find v(hi) at=1.9n
meas tran hi_highest max v(hi) from=2n to=32.5n
meas tran hi_lowest min v(hi) from=2n to=32.5n
let kick_hi_mv = hi_highest - hi_settled
if hi_settled - hi_lowest gt kick_hi_mv
  let kick_hi_mv = hi_settled - hi_lowest
end
let kick_hi_mv = kick_hi_mv*1e3
echo "kick_hi_mv = $&kick_hi_mv"

let kick_mv = kick_lo_mv
if kick_mid_mv gt kick_mv
  let kick_mv = kick_mid_mv
end
if kick_hi_mv gt kick_mv
  let kick_mv = kick_hi_mv
end
echo "kick_mv = $&kick_mv"
.endc
