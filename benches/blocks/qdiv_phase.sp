rx_clkrx and rx_qdiv: quadrature of I, Q, IB and QB and their order after reset

vsupply vdd 0 {vdd}
vground vss 0 0

* mid tap stand-in with the ladder's current and decoupling
xmid_top vdd mid vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xmid_bottom mid vss vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xmid_cap mid vss cap_cmim w=30e-6 l=30e-6 m=1

* forwarded clock from 10 ns, after the reset is released with the clock stopped low
vclock clock_source 0 PULSE(0 {vdd_tx} 10n 40p 40p 460p 1n)
rclock clock_source clock_mid 50
cclock clock_mid 0 0.6p
rpad clock_mid in 50
cpad in 0 0.4p

vhold hold_source 0 PWL(0 {vdd} 20n {vdd} 20.04n 0)
rhold hold_source hold 200
vreset reset_source 0 PWL(0 {vdd} 6n {vdd} 6.04n 0)
rreset reset_source rst 200

xreceiver in mid hold ck ckb vdd vss rx_clkrx
Cw1 ck vss 10f
Cw2 ckb vss 10f
xdut ck ckb rst i q ib qb vdd vss rx_qdiv

* each phase: three comparator clocks (estimate), one divider and its wire
* I and IB clock the real dividers, Q and QB equal dummies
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

* six demux clocks (estimate) and wire on each divider output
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
tran 5p 150n

meas tran supply avg v(vdd) from=1n to=2n
let vmid = supply/2

* reset state and the first edges after release
meas tran i_reset find v(i) at=5n
meas tran q_reset find v(q) at=5n
meas tran ib_reset find v(ib) at=5n
meas tran qb_reset find v(qb) at=5n
meas tran p0_reset find v(pi0) at=5n
meas tran p1_reset find v(pi1) at=5n
meas tran ck_first when v(ck)=$&vmid rise=1 from=7n
meas tran i_first when v(i)=$&vmid rise=1 from=7n
meas tran q_first when v(q)=$&vmid rise=1 from=7n
meas tran ib_first when v(ib)=$&vmid rise=1 from=7n
meas tran qb_first when v(qb)=$&vmid rise=1 from=7n
meas tran pi0_first when v(pi0)=$&vmid rise=1 from=7n
meas tran pib0_first when v(pib0)=$&vmid rise=1 from=7n
let order_errors = (i_reset gt vmid) + (q_reset gt vmid) + (ib_reset lt vmid) + (qb_reset lt vmid)
let order_errors = order_errors + (p0_reset gt vmid) + (p1_reset lt vmid)
let order_errors = order_errors + (i_first - ck_first gt 0.8n)
let order_errors = order_errors + (abs(q_first - i_first - 0.5n) gt 0.25n)
let order_errors = order_errors + (abs(ib_first - q_first - 0.5n) gt 0.25n)
let order_errors = order_errors + (abs(qb_first - ib_first - 0.5n) gt 0.25n)
let order_errors = order_errors + (pi0_first lt i_first) + (pi0_first - i_first gt 0.8n)
let order_errors = order_errors + (pib0_first lt ib_first) + (pib0_first - ib_first gt 0.8n)

* spacing of the four rising edges over five periods of 2 ns, settled
let worst = 0
let start = 130n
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
echo "error_ps = $&error_ps"
echo "order_errors = $&order_errors"
.endc

.end
