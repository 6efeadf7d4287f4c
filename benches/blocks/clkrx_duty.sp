rx_clkrx duty error at 1 GHz at the port load, from a stopped clock and settled, with a received clock edge

.include $ROOT/cells/parents/rx_clock.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* forwarded clock, 40 ps edges behind 50 ohm, rounded to about 150 ps, into the clock pad
vclock clock_source 0 PULSE(0 {vdd_tx} 1n 40p 40p 460p 1n)
rclock clock_source clock_mid 50
cclock clock_mid 0 0.6p
rpad clock_mid clock_pad 50

* hold released 8 ns after the clock starts from stopped low, as the sequencer does once it sees the clock run
vhold hold_source 0 PWL(0 {vdd} 9n {vdd} 9.04n 0)
rhold hold_source hold 200

xclock clock_pad hold ck ckb vdd vss rx_clock

* this lane's divider, running, each phase with its comparators, divider and wire
.subckt phase_load clk data lo mid hi vdd vss
xlo data lo vss vss vss vss vss vss clk clk_matched q_lo qb_lo vdd vss rx_comparator_lo
xmid data mid vss vss vss vss vss vss clk_matched q_mid qb_mid vdd vss rx_comparator_mid
xhi data hi vss vss vss vss vss vss clk_matched q_hi qb_hi vdd vss rx_comparator_hi
xdivider clk vss p0 p1 vdd vss rx_div2
xwire clk vss cparasitic C=20f
.ends phase_load

vsupply_lane vdd_lane 0 {vdd}
xladder vdd_lane vss lo mid hi rx_ladder
vdata data 0 {0.4*vdd}
xdivider ck ckb vss i q ib qb vdd_lane vss rx_qdiv
xload_i i data lo mid hi vdd_lane vss phase_load
xload_q q data lo mid hi vdd_lane vss phase_load
xload_ib ib data lo mid hi vdd_lane vss phase_load
xload_qb qb data lo mid hi vdd_lane vss phase_load

.control
set num_threads=1
tran 5p 160n 0 10p

meas tran supply avg v(vdd) from=1n to=2n
meas tran supply_tx max v(clock_pad) from=100n to=102n
let vmid = supply/2
let vin_mid = supply_tx/2

* the first sixteen cycles from the start, each pulse of ck paired with the input pulse that made it
* a pulse of ck that is missing, or comes ahead of its input, counts as a whole half period of error
let start_worst = 0
let k = 1
while k le 16
  meas tran start_in when v(clock_pad)=$&vin_mid rise=$&k
  meas tran start_rise when v(ck)=$&vmid rise=$&k
  meas tran start_fall when v(ck)=$&vmid fall=$&k
  let error = abs(start_fall - start_rise - 0.5n)
  let unpaired = (start_rise lt start_in) + (start_rise gt start_in + 1n)
  if unpaired gt 0
    let error = 0.5n
  end
  if error gt start_worst
    let start_worst = error
  end
  let k = k + 1
end

* ck starts low, so rising and falling edge k belong to the same cycle
let worst = 0
let k = 150
while k lt 158
  meas tran rise_time when v(ck)=$&vmid rise=$&k
  meas tran fall_time when v(ck)=$&vmid fall=$&k
  let error = abs(fall_time - rise_time - 0.5n)
  if error gt worst
    let worst = error
  end
  let k = k + 1
end

let vlow = 0.1*supply_tx
let vhigh = 0.9*supply_tx
meas tran edge_start when v(clock_pad)=$&vlow rise=150
meas tran edge_end when v(clock_pad)=$&vhigh rise=150
meas tran in_cross when v(clock_pad)=$&vin_mid rise=150
meas tran out_cross when v(ck)=$&vmid rise=150
let vck_low = 0.1*supply
let vck_high = 0.9*supply
meas tran ck_rise_start when v(ck)=$&vck_low rise=150
meas tran ck_rise_end when v(ck)=$&vck_high rise=150

* port clock power: receiver, spine and the fifteen other dividers, settled
meas tran port_current avg i(vsupply) from=140n to=160n
let port_uw = -1e6*port_current*supply

let duty_error_ps = worst*1e12
let start_duty_error_ps = start_worst*1e12
let edge_ps = (edge_end - edge_start)*1e12
let delay_ps = (out_cross - in_cross)*1e12
let spine_edge_ps = (ck_rise_end - ck_rise_start)*1e12
echo "duty_error_ps = $&duty_error_ps"
echo "start_duty_error_ps = $&start_duty_error_ps"
echo "edge_ps = $&edge_ps"
echo "delay_ps = $&delay_ps"
echo "spine_edge_ps = $&spine_edge_ps"
echo "port_uw = $&port_uw"
.endc

.end
