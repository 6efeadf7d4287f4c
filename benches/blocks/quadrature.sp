quadrature of I, Q, IB and QB with the forwarded clock through the package channel

.include $ROOT/benches/channel/channel.spice
.include $ROOT/cells/parents/rx_clock.spice

* The receiver's reference (ref) and its divided copy at the comparator (refc) start where they
* settle, with hold low, so that no 100 ns of settling is needed. Two short runs find where that is.
.param preset = {0.4*vdd_tx + 0.1*vdd}
.param preset_divided = {(0.4*vdd_tx + 2.1*vdd)/3}
.ic v(xclock.xclkrx.ref) = {preset} v(xclock.xclkrx.refc) = {preset_divided}

vsupply vdd 0 {vdd}
vsupply_lane vdd_lane 0 {vdd}
vsupply_tx vdd_tx 0 {vdd_tx}
vsupply_neighbours vdd_neighbours 0 {vdd_tx}
vground vss 0 0

* bench clocks, 40 ps edges behind 200 ohm, running from the start
vclock clock_source 0 PULSE(0 {vdd_tx} 0 40p 40p 460p 1n)
vclockb clockb_source 0 PULSE({vdd_tx} 0 0 40p 40p 460p 1n)
rclock clock_source clk 200
rclockb clockb_source clkb 200

* transmit: mux replica, driver and pad
xreplica vss vdd_tx clk clkb clock_mux vdd_tx vss tx_mux2
xdriver clock_mux vdd_tx clock_core vdd_tx vss tx_driver
xpad tx_pad clock_core vdd_tx vss pad_esd

* neighbours: PRBS9 at 1 Gb/s from seeds 1a5 and 0c3 (hex), launched 0.3 and 0.7 UI after the clock,
* from bit 112 on
vneighbour_a neighbour_a_source 0 PWL(
+ 0.000n 0 0.300n 0 0.340n {vdd_tx} 1.300n {vdd_tx} 1.340n 0 2.300n 0 2.340n {vdd_tx} 6.300n {vdd_tx}
+ 6.340n 0 8.300n 0 8.340n {vdd_tx} 9.300n {vdd_tx} 9.340n 0 10.300n 0 10.340n {vdd_tx}
+ 13.300n {vdd_tx} 13.340n 0 14.300n 0 14.340n {vdd_tx} 17.300n {vdd_tx} 17.340n 0)
vneighbour_b neighbour_b_source 0 PWL(
+ 0.000n 0 1.700n 0 1.740n {vdd_tx} 2.700n {vdd_tx} 2.740n 0 3.700n 0 3.740n {vdd_tx} 10.700n {vdd_tx}
+ 10.740n 0 11.700n 0 11.740n {vdd_tx} 12.700n {vdd_tx} 12.740n 0 15.700n 0 15.740n {vdd_tx}
+ 16.700n {vdd_tx} 16.740n 0 17.700n 0 17.740n {vdd_tx} 19.700n {vdd_tx} 19.740n 0)
rneighbour_a neighbour_a_source neighbour_a_in 200
rneighbour_b neighbour_b_source neighbour_b_in 200
xneighbour_a neighbour_a_in vdd_neighbours neighbour_a_core vdd_neighbours vss tx_driver
xneighbour_a_pad neighbour_a_pad neighbour_a_core vdd_neighbours vss pad_esd
xneighbour_b neighbour_b_in vdd_neighbours neighbour_b_core vdd_neighbours vss tx_driver
xneighbour_b_pad neighbour_b_pad neighbour_b_core vdd_neighbours vss pad_esd

xchannel neighbour_a_pad tx_pad neighbour_b_pad far_a_pad rx_pad far_b_pad vss channel

* receive: the port clock, and the neighbours' far pads
xfar_a far_a_pad far_a_core vdd vss pad_esd
xfar_b far_b_pad far_b_core vdd vss pad_esd

* the dividers leave reset before the first edge reaches them; hold stays low
vhold hold_source 0 0
rhold hold_source hold 200
vreset reset_source 0 PWL(0 {vdd} 0.1n {vdd} 0.14n 0)
rreset reset_source rst 200

xclock rx_pad hold rst ck ckb vdd vss rx_clock

* this lane's divider, each phase with its comparators, divider and wire
.subckt phase_load clk data lo mid hi vdd vss
xlo data lo vss vss vss vss vss vss clk clk_matched q_lo qb_lo vdd vss rx_comparator_lo
xmid data mid vss vss vss vss vss vss clk_matched q_mid qb_mid vdd vss rx_comparator_mid
xhi data hi vss vss vss vss vss vss clk_matched q_hi qb_hi vdd vss rx_comparator_hi
xwire clk vss cparasitic C=20f
.ends phase_load

xdut ck ckb rst i q ib qb vdd_lane vss rx_qdiv
xladder vdd_lane vss lo mid hi rx_ladder
vdata data 0 {0.4*vdd}
xload_i i data lo mid hi vdd_lane vss phase_load
xload_q q data lo mid hi vdd_lane vss phase_load
xload_ib ib data lo mid hi vdd_lane vss phase_load
xload_qb qb data lo mid hi vdd_lane vss phase_load
xdivider_i i rst pi0 pi1 vdd_lane vss rx_div2
xdivider_ib ib rst pib0 pib1 vdd_lane vss rx_div2
xdummy_q q rst pq0 pq1 vdd_lane vss rx_div2
xdummy_qb qb rst pqb0 pqb1 vdd_lane vss rx_div2
xdemux_pi0 pi0 vss cparasitic C=39f
xdemux_pi1 pi1 vss cparasitic C=39f
xdemux_pib0 pib0 vss cparasitic C=39f
xdemux_pib1 pib1 vss cparasitic C=39f
xdemux_pq0 pq0 vss cparasitic C=39f
xdemux_pq1 pq1 vss cparasitic C=39f
xdemux_pqb0 pqb0 vss cparasitic C=39f
xdemux_pqb1 pqb1 vss cparasitic C=39f

.control
set num_threads=1
option klu reltol=3e-3

* first run: the received clock's mean, and both reference nodes against it
tran 5p 12n 0 10p
meas tran supply avg v(vdd) from=0.1n to=0.5n
meas tran tx_supply avg v(vdd_tx) from=0.1n to=0.5n
meas tran received_mean avg v(xclock.clock) from=4n to=12n
meas tran reference_early avg v(xclock.xclkrx.ref) from=1n to=3n
meas tran divided_early avg v(xclock.xclkrx.refc) from=1n to=3n

* ref settles near 0.8 of the received mean plus 0.1 of vdd (R3 against R6 and R4 + R5 in rx_clkrx),
* and refc at a third of ref plus two thirds of vdd (R4 against R5). The pad rests until the first
* edge has crossed the transmitter and the channel, which steps both away from their preset, and over
* 1 to 3 ns they still carry 0.88 and 0.9 of that step (time constants of about 16 and 20 ns). Each
* preset is moved by the error seen there over that share, twice, because ref's larger step in the
* second run moves refc too.
let reference_settled = 0.8*received_mean + 0.1*supply
let divided_settled = (reference_settled + 2*supply)/3
let preset_next = 0.4*tx_supply + 0.1*supply - (reference_early - reference_settled)/0.88
let divided_next = (0.4*tx_supply + 2.1*supply)/3 - (divided_early - divided_settled)/0.9
alterparam preset = $&preset_next
alterparam preset_divided = $&divided_next
* vectors stay with their run, so the next run takes these as variables
set preset_kept = $&preset_next divided_kept = $&divided_next
set reference_kept = $&reference_settled divided_settled_kept = $&divided_settled
reset
* reset drops the solver options
option klu reltol=3e-3
tran 5p 3n 0 10p
meas tran reference_early avg v(xclock.xclkrx.ref) from=1n to=3n
meas tran divided_early avg v(xclock.xclkrx.refc) from=1n to=3n
let preset_next = $preset_kept - (reference_early - $reference_kept)/0.88
let divided_next = $divided_kept - (divided_early - $divided_settled_kept)/0.9
alterparam preset = $&preset_next
alterparam preset_divided = $&divided_next
reset
option klu reltol=3e-3

* the run that is measured, from the preset that the first two found
tran 5p 20n 0 10p

meas tran supply avg v(vdd) from=0.1n to=0.5n
let vmid = supply/2
meas tran swing_max max v(rx_pad) from=8n to=10n
meas tran swing_min min v(rx_pad) from=8n to=10n

* spacing of the four rising edges over five periods of 2 ns, settled
let worst = 0
let gaps = vector(4)*0
let start = 8n
let k = 0
while k lt 5
  meas tran t_i when v(i)=$&vmid rise=1 from=$&start
  meas tran t_q when v(q)=$&vmid rise=1 from=$&t_i
  meas tran t_ib when v(ib)=$&vmid rise=1 from=$&t_q
  meas tran t_qb when v(qb)=$&vmid rise=1 from=$&t_ib
  meas tran t_next when v(i)=$&vmid rise=1 from=$&t_qb
  let spacing = vector(4)
  let spacing[0] = abs(t_q - t_i - 0.5n)
  let spacing[1] = abs(t_ib - t_q - 0.5n)
  let spacing[2] = abs(t_qb - t_ib - 0.5n)
  let spacing[3] = abs(t_next - t_qb - 0.5n)
  if vecmax(spacing) gt worst
    let worst = vecmax(spacing)
  end
  let gaps[0] = gaps[0] + (t_q - t_i)/5
  let gaps[1] = gaps[1] + (t_ib - t_q)/5
  let gaps[2] = gaps[2] + (t_qb - t_ib)/5
  let gaps[3] = gaps[3] + (t_next - t_qb)/5
  let start = t_next - 0.1n
  let k = k + 1
end

* power of the forwarded clock path, transmit and port receive, settled
meas tran tx_current avg i(vsupply_tx) from=8n to=18n
meas tran port_current avg i(vsupply) from=8n to=18n
meas tran tx_supply avg v(vdd_tx) from=1n to=2n

* both reference nodes over the window
meas tran reference_first avg v(xclock.xclkrx.ref) from=8n to=10n
meas tran reference_last avg v(xclock.xclkrx.ref) from=16n to=18n
meas tran divided_first avg v(xclock.xclkrx.refc) from=8n to=10n
meas tran divided_last avg v(xclock.xclkrx.refc) from=16n to=18n
let reference_drift_mv = 1000*(reference_last - reference_first)
let divided_drift_mv = 1000*(divided_last - divided_first)
let tx_clock_uw = -1e6*tx_current*tx_supply
let port_uw = -1e6*port_current*supply

let error_ps = worst*1e12
let i_to_q_ps = gaps[0]*1e12
let q_to_ib_ps = gaps[1]*1e12
let ib_to_qb_ps = gaps[2]*1e12
let qb_to_i_ps = gaps[3]*1e12
let received_swing_v = swing_max - swing_min
echo "error_ps = $&error_ps"
echo "i_to_q_ps = $&i_to_q_ps"
echo "q_to_ib_ps = $&q_to_ib_ps"
echo "ib_to_qb_ps = $&ib_to_qb_ps"
echo "qb_to_i_ps = $&qb_to_i_ps"
echo "received_swing_v = $&received_swing_v"
echo "tx_clock_uw = $&tx_clock_uw"
echo "port_uw = $&port_uw"
echo "reference_drift_mv = $&reference_drift_mv"
echo "divided_drift_mv = $&divided_drift_mv"
.endc

.end
