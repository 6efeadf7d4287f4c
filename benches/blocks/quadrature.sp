quadrature of I, Q, IB and QB with the forwarded clock through the package channel

.include $ROOT/benches/channel/channel.spice

vsupply vdd 0 {vdd}
vsupply_tx vdd_tx 0 {vdd_tx}
vground vss 0 0

* bench clocks, 40 ps edges behind 200 ohm, from 2 ns
vclock clock_source 0 PULSE(0 {vdd_tx} 2n 40p 40p 460p 1n)
vclockb clockb_source 0 PULSE({vdd_tx} 0 2n 40p 40p 460p 1n)
rclock clock_source clk 200
rclockb clockb_source clkb 200

* transmit: mux replica, driver and pad, neighbours held low by their own drivers
xreplica vdd_tx vss clk clkb clock_mux vdd_tx vss tx_mux2
xdriver clock_mux clock_core vdd_tx vss tx_driver
xpad tx_pad clock_core vdd_tx vss pad_esd
xneighbour_a vss neighbour_a_core vdd_tx vss tx_driver
xneighbour_a_pad neighbour_a_pad neighbour_a_core vdd_tx vss pad_esd
xneighbour_b vss neighbour_b_core vdd_tx vss tx_driver
xneighbour_b_pad neighbour_b_pad neighbour_b_core vdd_tx vss pad_esd

xchannel neighbour_a_pad tx_pad neighbour_b_pad far_a_pad rx_pad far_b_pad vss channel

* receive pads
xrx_pad rx_pad in vdd vss pad_esd
xfar_a far_a_pad far_a_core vdd vss pad_esd
xfar_b far_b_pad far_b_core vdd vss pad_esd

* mid tap stand-in with the ladder's current and decoupling
xmid_top vdd mid vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xmid_bottom mid vss vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xmid_cap mid vss cap_cmim w=30e-6 l=30e-6 m=1

vhold hold_source 0 PWL(0 {vdd} 20n {vdd} 20.04n 0)
rhold hold_source hold 200
vreset reset_source 0 PWL(0 {vdd} 1n {vdd} 1.04n 0)
rreset reset_source rst 200

xreceiver in mid hold ck ckb vdd vss rx_clkrx
Cw1 ck vss 10f
Cw2 ckb vss 10f
xdut ck ckb rst i q ib qb vdd vss rx_qdiv

* each phase: three comparator clocks (estimate), one divider and its wire
cclocks_i i vss 30f
cclocks_q q vss 30f
cclocks_ib ib vss 30f
cclocks_qb qb vss 30f
Cw3 i vss 20f
Cw4 q vss 20f
Cw5 ib vss 20f
Cw6 qb vss 20f
xdivider_i i rst pi0 pi1 vdd vss rx_div2
xdivider_ib ib rst pib0 pib1 vdd vss rx_div2
xdummy_q q rst pq0 pq1 vdd vss rx_div2
xdummy_qb qb rst pqb0 pqb1 vdd vss rx_div2
cdemux_pi0 pi0 vss 24f
cdemux_pi1 pi1 vss 24f
cdemux_pib0 pib0 vss 24f
cdemux_pib1 pib1 vss 24f
cdemux_pq0 pq0 vss 24f
cdemux_pq1 pq1 vss 24f
cdemux_pqb0 pqb0 vss 24f
cdemux_pqb1 pqb1 vss 24f
Cw7 pi0 vss 15f
Cw8 pi1 vss 15f
Cw9 pib0 vss 15f
Cw10 pib1 vss 15f
Cw11 pq0 vss 15f
Cw12 pq1 vss 15f
Cw13 pqb0 vss 15f
Cw14 pqb1 vss 15f

.control
set num_threads=1
tran 5p 132n

meas tran supply avg v(vdd) from=1n to=2n
let vmid = supply/2
meas tran swing_max max v(in) from=110n to=112n
meas tran swing_min min v(in) from=110n to=112n

* spacing of the four rising edges over five periods of 2 ns, settled
let worst = 0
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
  let start = t_next - 0.1n
  let k = k + 1
end

let error_ps = worst*1e12
let received_swing_v = swing_max - swing_min
echo "error_ps = $&error_ps"
echo "received_swing_v = $&received_swing_v"
.endc

.end
