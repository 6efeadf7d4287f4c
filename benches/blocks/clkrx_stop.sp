rx_clkrx with the forwarded clock stopped low for 300 ns and restarted, at the port load

.include $ROOT/cells/parents/rx_clock.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* seven cycles, stopped low from 8.3 ns, 14 cycles again from 310 ns
* The input rests at half of vdd_tx until the first edge, so that the operating point leaves the
* receiver's reference where the running clock does. The first high pulse is half as wide, so that the
* ripple on the reference starts centred on its mean and the stop begins from a settled reference.
vclock clock_pulse 0 PULSE(0 {vdd_tx} 0.75n 40p 40p 460p 1n 8)
vlevel clock_first clock_pulse PWL(0 {vdd_tx/2} 0.75n {vdd_tx/2} 0.79n {-vdd_tx/2} 1n {-vdd_tx/2} 1.04n 0)
vrestart clock_source clock_first PULSE(0 {vdd_tx} 310n 40p 40p 460p 1n 14)
rclock clock_source clock_mid 50
cclock clock_mid 0 0.6p
rpad clock_mid clock_pad 50

* hold low until 200 ns into the stop, released 9 ns after the restart
vhold hold_source 0 PWL(0 0 209n 0 209.04n {vdd} 319n {vdd} 319.04n 0)
rhold hold_source hold 200

* the dividers leave reset before the first edge
vreset reset_source 0 PWL(0 {vdd} 0.5n {vdd} 0.54n 0)
rreset reset_source rst 200

xclock clock_pad hold rst ck ckb vdd vss rx_clock

.subckt phase_load clk data lo mid hi vdd vss
xlo data lo vss vss vss vss vss vss clk clk_matched q_lo qb_lo vdd vss rx_comparator_lo
xmid data mid vss vss vss vss vss vss clk_matched q_mid qb_mid vdd vss rx_comparator_mid
xhi data hi vss vss vss vss vss vss clk_matched q_hi qb_hi vdd vss rx_comparator_hi
xdivider clk vss p0 p1 vdd vss rx_div2
xwire clk vss cparasitic C=20f
.ends phase_load

* this lane: ladder, divider and the phase loads on a supply of their own
vsupply_lane vdd_lane 0 {vdd}
xladder vdd_lane vss lo mid hi rx_ladder
vdata data 0 {0.4*vdd}
xdivider ck ckb rst i q ib qb vdd_lane vss rx_qdiv
xload_i i data lo mid hi vdd_lane vss phase_load
xload_q q data lo mid hi vdd_lane vss phase_load
xload_ib ib data lo mid hi vdd_lane vss phase_load
xload_qb qb data lo mid hi vdd_lane vss phase_load

.control
set num_threads=1
option klu
* a 50 ps maximum step: the rows here count edges and read levels, and the error control still
* shortens the steps on every edge; against 10 ps it moved no figure at typical by more than
* 0.005 mV, and the run took 294 s at typical where 10 ps took 593 to 632 s in the last whole CI run
tran 5p 325n 0 50p

meas tran supply avg v(vdd) from=1n to=2n
meas tran supply_tx max v(clock_pad) from=5n to=7n
let vmid = supply/2
let vin_mid = supply_tx/2
meas tran reference_v find v(xclock.xclkrx.ref) at=208n
meas tran input_v find v(clock_pad) at=208n

* crossings counted on the simulation grid
let ck_high = v(ck) gt vmid
let ckb_high = v(ckb) gt vmid
let in_high = v(clock_pad) gt vin_mid
let n = length(ck_high)
let stopped = (time gt 10n) * (time lt 310n)
let restarted_in = (time gt 309.5n) * (time lt 320.7n)
let restarted_out = (time gt 309.5n) * (time lt 321.2n)
let ck_changes = abs(ck_high[1,n-1] - ck_high[0,n-2])
let ckb_changes = abs(ckb_high[1,n-1] - ckb_high[0,n-2])
let in_changes = abs(in_high[1,n-1] - in_high[0,n-2])
let stop_edges = (ck_changes + ckb_changes) * stopped[1,n-1]
let input_edges = in_changes * restarted_in[1,n-1]
let output_edges = ck_changes * restarted_out[1,n-1]
let false_edges = mean(stop_edges)*length(stop_edges)
let edges_in = mean(input_edges)*length(input_edges)
let edges_out = mean(output_edges)*length(output_edges)

* the first input edge after the restart must be answered within 600 ps
meas tran first_in when v(clock_pad)=$&vin_mid rise=1 from=309.5n
let first_end = first_in + 0.6n
meas tran first_out max v(ck) from=$&first_in to=$&first_end
let missed_edges = abs(edges_in - edges_out) + (first_out lt vmid)
let stop_margin_mv = (reference_v - input_v)*1000

* the ladder's middle tap, which no longer carries the hold tie
meas tran mid_settled avg v(mid) from=79n to=199n
meas tran mid_low min v(mid) from=199n to=325n
meas tran mid_high max v(mid) from=199n to=325n
let mid_deviation_mv = 1000*(mid_settled - mid_low)
if mid_high - mid_settled gt mid_settled - mid_low
  let mid_deviation_mv = 1000*(mid_high - mid_settled)
end

* static current of the port clock and of this lane, clock stopped and held
meas tran port_current avg i(vsupply) from=279n to=308n
meas tran lane_current avg i(vsupply_lane) from=279n to=308n
let port_static_ua = -1e6*port_current
let lane_static_ua = -1e6*lane_current

echo "false_edges = $&false_edges"
echo "missed_edges = $&missed_edges"
echo "input_edges = $&edges_in"
echo "stop_margin_mv = $&stop_margin_mv"
echo "mid_deviation_mv = $&mid_deviation_mv"
echo "port_static_ua = $&port_static_ua"
echo "lane_static_ua = $&lane_static_ua"
.endc

.end
