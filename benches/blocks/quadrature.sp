quadrature of I, Q, IB and QB with the forwarded clock through the package channel

.include $ROOT/benches/channel/channel.spice
.include $ROOT/cells/parents/rx_clock.spice

vsupply vdd 0 {vdd}
vsupply_lane vdd_lane 0 {vdd}
vsupply_tx vdd_tx 0 {vdd_tx}
vsupply_neighbours vdd_neighbours 0 {vdd_tx}
vground vss 0 0

* bench clocks, 40 ps edges behind 200 ohm: one whole cycle at 0.2 ns, as the clock gate
* leaves it, then stopped low until 6 ns
vclock_first clock_first 0 PULSE(0 {vdd_tx} 0.2n 40p 40p 460p 1n 1)
vclock clock_source clock_first PULSE(0 {vdd_tx} 6n 40p 40p 460p 1n)
vclockb_first clockb_first 0 PULSE({vdd_tx} 0 0.2n 40p 40p 460p 1n 1)
vclockb clockb_source clockb_first PULSE(0 {-vdd_tx} 6n 40p 40p 460p 1n)
rclock clock_source clk 200
rclockb clockb_source clkb 200

* transmit: mux replica, driver and pad
xreplica vss vdd_tx clk clkb clock_mux vdd_tx vss tx_mux2
xdriver clock_mux vdd_tx clock_core vdd_tx vss tx_driver
xpad tx_pad clock_core vdd_tx vss pad_esd

* neighbours: PRBS9 at 1 Gb/s from seeds 1a5 and 0c3 (hex), launched 0.3 and 0.7 UI after the clock
vneighbour_a neighbour_a_source 0 PWL(
+ 0.000n {vdd_tx} 6.300n {vdd_tx} 6.340n 0 7.300n 0 7.340n {vdd_tx} 8.300n {vdd_tx} 8.340n 0 11.300n 0
+ 11.340n {vdd_tx} 12.300n {vdd_tx} 12.340n 0 13.300n 0 13.340n {vdd_tx} 15.300n {vdd_tx} 15.340n 0 18.300n 0
+ 18.340n {vdd_tx} 21.300n {vdd_tx} 21.340n 0 22.300n 0 22.340n {vdd_tx} 23.300n {vdd_tx} 23.340n 0 24.300n 0
+ 24.340n {vdd_tx} 26.300n {vdd_tx} 26.340n 0 28.300n 0 28.340n {vdd_tx} 29.300n {vdd_tx} 29.340n 0 30.300n 0
+ 30.340n {vdd_tx} 32.300n {vdd_tx} 32.340n 0 34.300n 0 34.340n {vdd_tx} 38.300n {vdd_tx} 38.340n 0 41.300n 0
+ 41.340n {vdd_tx} 46.300n {vdd_tx} 46.340n 0 47.300n 0 47.340n {vdd_tx} 50.300n {vdd_tx} 50.340n 0 51.300n 0
+ 51.340n {vdd_tx} 52.300n {vdd_tx} 52.340n 0 57.300n 0 57.340n {vdd_tx} 59.300n {vdd_tx} 59.340n 0 60.300n 0
+ 60.340n {vdd_tx} 61.300n {vdd_tx} 61.340n 0 62.300n 0 62.340n {vdd_tx} 64.300n {vdd_tx} 64.340n 0 65.300n 0
+ 65.340n {vdd_tx} 67.300n {vdd_tx} 67.340n 0 68.300n 0 68.340n {vdd_tx} 71.300n {vdd_tx} 71.340n 0 72.300n 0
+ 72.340n {vdd_tx} 74.300n {vdd_tx} 74.340n 0 79.300n 0 79.340n {vdd_tx} 80.300n {vdd_tx} 80.340n 0 81.300n 0
+ 81.340n {vdd_tx} 83.300n {vdd_tx} 83.340n 0 84.300n 0 84.340n {vdd_tx} 85.300n {vdd_tx} 85.340n 0 86.300n 0
+ 86.340n {vdd_tx} 91.300n {vdd_tx} 91.340n 0 92.300n 0 92.340n {vdd_tx} 93.300n {vdd_tx} 93.340n 0 94.300n 0
+ 94.340n {vdd_tx} 95.300n {vdd_tx} 95.340n 0 96.300n 0 96.340n {vdd_tx} 97.300n {vdd_tx} 97.340n 0 98.300n 0
+ 98.340n {vdd_tx} 99.300n {vdd_tx} 99.340n 0 105.300n 0 105.340n {vdd_tx} 106.300n {vdd_tx} 106.340n 0 107.300n 0
+ 107.340n {vdd_tx} 108.300n {vdd_tx} 108.340n 0 110.300n 0 110.340n {vdd_tx} 111.300n {vdd_tx} 111.340n 0 112.300n 0
+ 112.340n {vdd_tx} 113.300n {vdd_tx} 113.340n 0 114.300n 0 114.340n {vdd_tx} 118.300n {vdd_tx} 118.340n 0 120.300n 0
+ 120.340n {vdd_tx} 121.300n {vdd_tx} 121.340n 0 122.300n 0 122.340n {vdd_tx} 125.300n {vdd_tx} 125.340n 0 126.300n 0
+ 126.340n {vdd_tx} 129.300n {vdd_tx} 129.340n 0)
vneighbour_b neighbour_b_source 0 PWL(
+ 0.000n 0 1.700n 0 1.740n {vdd_tx} 5.700n {vdd_tx} 5.740n 0 6.700n 0 6.740n {vdd_tx} 7.700n {vdd_tx}
+ 7.740n 0 9.700n 0 9.740n {vdd_tx} 11.700n {vdd_tx} 11.740n 0 12.700n 0 12.740n {vdd_tx} 15.700n {vdd_tx}
+ 15.740n 0 17.700n 0 17.740n {vdd_tx} 18.700n {vdd_tx} 18.740n 0 21.700n 0 21.740n {vdd_tx} 22.700n {vdd_tx}
+ 22.740n 0 23.700n 0 23.740n {vdd_tx} 24.700n {vdd_tx} 24.740n 0 28.700n 0 28.740n {vdd_tx} 29.700n {vdd_tx}
+ 29.740n 0 30.700n 0 30.740n {vdd_tx} 31.700n {vdd_tx} 31.740n 0 32.700n 0 32.740n {vdd_tx} 34.700n {vdd_tx}
+ 34.740n 0 35.700n 0 35.740n {vdd_tx} 36.700n {vdd_tx} 36.740n 0 38.700n 0 38.740n {vdd_tx} 44.700n {vdd_tx}
+ 44.740n 0 45.700n 0 45.740n {vdd_tx} 47.700n {vdd_tx} 47.740n 0 49.700n 0 49.740n {vdd_tx} 50.700n {vdd_tx}
+ 50.740n 0 52.700n 0 52.740n {vdd_tx} 53.700n {vdd_tx} 53.740n 0 55.700n 0 55.740n {vdd_tx} 56.700n {vdd_tx}
+ 56.740n 0 57.700n 0 57.740n {vdd_tx} 59.700n {vdd_tx} 59.740n 0 60.700n 0 60.740n {vdd_tx} 66.700n {vdd_tx}
+ 66.740n 0 68.700n 0 68.740n {vdd_tx} 69.700n {vdd_tx} 69.740n 0 71.700n 0 71.740n {vdd_tx} 73.700n {vdd_tx}
+ 73.740n 0 74.700n 0 74.740n {vdd_tx} 75.700n {vdd_tx} 75.740n 0 76.700n 0 76.740n {vdd_tx} 77.700n {vdd_tx}
+ 77.740n 0 79.700n 0 79.740n {vdd_tx} 81.700n {vdd_tx} 81.740n 0 83.700n 0 83.740n {vdd_tx} 85.700n {vdd_tx}
+ 85.740n 0 92.700n 0 92.740n {vdd_tx} 94.700n {vdd_tx} 94.740n 0 97.700n 0 97.740n {vdd_tx} 99.700n {vdd_tx}
+ 99.740n 0 101.700n 0 101.740n {vdd_tx} 102.700n {vdd_tx} 102.740n 0 103.700n 0 103.740n {vdd_tx} 104.700n {vdd_tx}
+ 104.740n 0 107.700n 0 107.740n {vdd_tx} 109.700n {vdd_tx} 109.740n 0 110.700n 0 110.740n {vdd_tx} 111.700n {vdd_tx}
+ 111.740n 0 113.700n 0 113.740n {vdd_tx} 114.700n {vdd_tx} 114.740n 0 115.700n 0 115.740n {vdd_tx} 122.700n {vdd_tx}
+ 122.740n 0 123.700n 0 123.740n {vdd_tx} 124.700n {vdd_tx} 124.740n 0 127.700n 0 127.740n {vdd_tx} 128.700n {vdd_tx}
+ 128.740n 0 129.700n 0 129.740n {vdd_tx} 131.700n {vdd_tx} 131.740n 0)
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

vhold hold_source 0 PWL(0 {vdd} 20n {vdd} 20.04n 0)
rhold hold_source hold 200
vreset reset_source 0 PWL(0 {vdd} 4n {vdd} 4.04n 0)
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
tran 5p 132n 0 10p

meas tran supply avg v(vdd) from=1n to=2n
let vmid = supply/2
meas tran swing_max max v(rx_pad) from=110n to=112n
meas tran swing_min min v(rx_pad) from=110n to=112n

* spacing of the four rising edges over five periods of 2 ns, settled
let worst = 0
let gaps = vector(4)*0
let start = 120n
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
meas tran tx_current avg i(vsupply_tx) from=110n to=130n
meas tran port_current avg i(vsupply) from=110n to=130n
meas tran tx_supply avg v(vdd_tx) from=1n to=2n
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
.endc

.end
