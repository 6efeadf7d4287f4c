rx_clkrx and rx_qdiv behind the port clock: duty of ck from a stopped clock and settled, order of the phases after reset, quadrature and phase high times settled

.include $ROOT/cells/parents/rx_clock.spice

* two runs of one circuit: the start (settled = 0), then the settled clock (settled = 1)
.param settled = 0

* the receiver and its spine on the port supply, this lane's divider and its loads each on their own
vsupply vdd 0 {vdd}
vsupply_divider vdd_divider 0 {vdd}
vsupply_lane vdd_lane 0 {vdd}
vground vss 0 0

* start: the divider reset is released at 2 ns with the clock stopped low; the forwarded clock starts
* at 4 ns, 40 ps edges behind 50 ohm, rounded to about 150 ps into the clock pad; hold is released 8 ns
* after the first edge, as the sequencer does once it sees the clock run
* settled: hold stays low and the input rests at half of vdd_tx, the mean of the running clock, so that
* the operating point leaves the reference where 100 ns of running would. The clock then starts in the
* middle of a low half period (a first high pulse of half width), so that the ripple on the reference
* starts centred on that mean; a full first pulse would leave the reference about 7 mV high.
vclock clock_pulse 0 PULSE(0 {vdd_tx} {4n - 3.25n*settled} 40p 40p 460p 1n)
vlevel clock_source clock_pulse PWL(0 {settled*vdd_tx/2} 0.75n {settled*vdd_tx/2} 0.79n {-settled*vdd_tx/2}
+ 1n {-settled*vdd_tx/2} 1.04n 0)
rclock clock_source clock_mid 50
cclock clock_mid 0 0.6p
rpad clock_mid clock_pad 50
vhold hold_source 0 PWL(0 {vdd*(1 - settled)} 12n {vdd*(1 - settled)} 12.04n 0)
rhold hold_source hold 200
vreset reset_source 0 PWL(0 {vdd} {2n + 0.85n*settled} {vdd} {2.04n + 0.85n*settled} 0)
rreset reset_source rst 200

xclock clock_pad hold rst ck ckb vdd vss rx_clock

* each phase: three comparator clocks and the phase wire
.subckt phase_load clk data lo mid hi vdd vss
xlo data lo vss vss vss vss vss vss clk clk_matched q_lo qb_lo vdd vss rx_comparator_lo
xmid data mid vss vss vss vss vss vss clk_matched q_mid qb_mid vdd vss rx_comparator_mid
xhi data hi vss vss vss vss vss vss clk_matched q_hi qb_hi vdd vss rx_comparator_hi
xwire clk vss cparasitic C=20f
.ends phase_load

xdut ck ckb rst i q ib qb vdd_divider vss rx_qdiv

xladder vdd_lane vss lo mid hi rx_ladder
vdata data 0 {0.4*vdd}
xload_i i data lo mid hi vdd_lane vss phase_load
xload_q q data lo mid hi vdd_lane vss phase_load
xload_ib ib data lo mid hi vdd_lane vss phase_load
xload_qb qb data lo mid hi vdd_lane vss phase_load

* I and IB clock the capture dividers, Q and QB equal dummies
xdivider_i i rst pi0 pi1 vdd_lane vss rx_div2
xdivider_ib ib rst pib0 pib1 vdd_lane vss rx_div2
xdummy_q q rst pq0 pq1 vdd_lane vss rx_div2
xdummy_qb qb rst pqb0 pqb1 vdd_lane vss rx_div2

* six demux clocks and wire on each divider output (estimate)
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

* start
tran 5p 21n 0 10p

meas tran supply avg v(vdd) from=0.1n to=0.5n
meas tran supply_tx max v(clock_pad) from=14n to=16n
let vmid = supply/2
let vin_mid = supply_tx/2

* divider: reset state and the first edges after release
meas tran i_reset find v(i) at=1n
meas tran q_reset find v(q) at=1n
meas tran ib_reset find v(ib) at=1n
meas tran qb_reset find v(qb) at=1n
meas tran p0_reset find v(pi0) at=1n
meas tran p1_reset find v(pi1) at=1n
meas tran ck_first when v(ck)=$&vmid rise=1 from=3n
meas tran i_first when v(i)=$&vmid rise=1 from=3n
meas tran q_first when v(q)=$&vmid rise=1 from=3n
meas tran ib_first when v(ib)=$&vmid rise=1 from=3n
meas tran qb_first when v(qb)=$&vmid rise=1 from=3n
meas tran pi0_first when v(pi0)=$&vmid rise=1 from=3n
meas tran pib0_first when v(pib0)=$&vmid rise=1 from=3n
let order_errors = (i_reset gt vmid) + (q_reset gt vmid) + (ib_reset lt vmid) + (qb_reset lt vmid)
let order_errors = order_errors + (p0_reset gt vmid) + (p1_reset lt vmid)
let order_errors = order_errors + (i_first lt ck_first) + (i_first - ck_first gt 0.8n)
let order_errors = order_errors + (abs(q_first - i_first - 0.5n) gt 0.25n)
let order_errors = order_errors + (abs(ib_first - q_first - 0.5n) gt 0.25n)
let order_errors = order_errors + (abs(qb_first - ib_first - 0.5n) gt 0.25n)
let order_errors = order_errors + (pi0_first lt i_first) + (pi0_first - i_first gt 0.8n)
let order_errors = order_errors + (pib0_first lt ib_first) + (pib0_first - ib_first gt 0.8n)

* receiver: the first sixteen cycles from the start, each pulse of ck paired with the input pulse
* that made it; a pulse of ck that is missing, or comes ahead of its input, counts as a whole half
* period of error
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

let start_duty_error_ps = start_worst*1e12
echo "start_duty_error_ps = $&start_duty_error_ps"
echo "qdiv_order_errors = $&order_errors"

* settled
alterparam settled = 1
reset
* reset drops the solver options
option klu reltol=3e-3
tran 5p 21n 0 10p

meas tran supply avg v(vdd) from=0.1n to=0.5n
meas tran supply_tx max v(clock_pad) from=7n to=9n
let vmid = supply/2
let vin_mid = supply_tx/2

* divider: spacing of the four rising edges and the high time of each phase over five periods of 2 ns
let worst = 0
let gaps = vector(4)*0
let highs = vector(4)*0
let high_worst = 0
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
  meas tran f_i when v(i)=$&vmid fall=1 from=$&t_i
  meas tran f_q when v(q)=$&vmid fall=1 from=$&t_q
  meas tran f_ib when v(ib)=$&vmid fall=1 from=$&t_ib
  meas tran f_qb when v(qb)=$&vmid fall=1 from=$&t_qb
  let high = vector(4)
  let high[0] = f_i - t_i
  let high[1] = f_q - t_q
  let high[2] = f_ib - t_ib
  let high[3] = f_qb - t_qb
  let highs = highs + high/5
  if vecmax(abs(high - 1n)) gt high_worst
    let high_worst = vecmax(abs(high - 1n))
  end
  let start = t_next - 0.1n
  let k = k + 1
end
meas tran divider_charge integ i(vsupply_divider) from=8n to=18n
let divider_energy_fj_per_cycle = -1e15*divider_charge*supply/5

* receiver: eight cycles of ck, each rising edge with the falling edge after it
let duty_worst = 0
let k = 0
let start = 8n
while k lt 8
  meas tran rise_time when v(ck)=$&vmid rise=1 from=$&start
  meas tran fall_time when v(ck)=$&vmid fall=1 from=$&rise_time
  let error = abs(fall_time - rise_time - 0.5n)
  if error gt duty_worst
    let duty_worst = error
  end
  let start = fall_time
  let k = k + 1
end

let vlow = 0.1*supply_tx
let vhigh = 0.9*supply_tx
meas tran edge_start when v(clock_pad)=$&vlow rise=1 from=10n
meas tran edge_end when v(clock_pad)=$&vhigh rise=1 from=10n
meas tran in_cross when v(clock_pad)=$&vin_mid rise=1 from=10n
meas tran out_cross when v(ck)=$&vmid rise=1 from=$&in_cross
let vck_low = 0.1*supply
let vck_high = 0.9*supply
meas tran ck_rise_start when v(ck)=$&vck_low rise=1 from=$&in_cross
meas tran ck_rise_end when v(ck)=$&vck_high rise=1 from=$&in_cross

* port clock power: receiver, spine and the fifteen other dividers
meas tran port_current avg i(vsupply) from=8n to=18n
let port_uw = -1e6*port_current*supply

let duty_error_ps = duty_worst*1e12
let edge_ps = (edge_end - edge_start)*1e12
let delay_ps = (out_cross - in_cross)*1e12
let spine_edge_ps = (ck_rise_end - ck_rise_start)*1e12
let qdiv_error_ps = worst*1e12
let i_to_q_ps = gaps[0]*1e12
let q_to_ib_ps = gaps[1]*1e12
let ib_to_qb_ps = gaps[2]*1e12
let qb_to_i_ps = gaps[3]*1e12
let high_i_ps = highs[0]*1e12
let high_q_ps = highs[1]*1e12
let high_ib_ps = highs[2]*1e12
let high_qb_ps = highs[3]*1e12
let qdiv_high_error_ps = high_worst*1e12
echo "duty_error_ps = $&duty_error_ps"
echo "edge_ps = $&edge_ps"
echo "delay_ps = $&delay_ps"
echo "spine_edge_ps = $&spine_edge_ps"
echo "port_uw = $&port_uw"
echo "qdiv_error_ps = $&qdiv_error_ps"
echo "i_to_q_ps = $&i_to_q_ps"
echo "q_to_ib_ps = $&q_to_ib_ps"
echo "ib_to_qb_ps = $&ib_to_qb_ps"
echo "qb_to_i_ps = $&qb_to_i_ps"
echo "high_i_ps = $&high_i_ps"
echo "high_q_ps = $&high_q_ps"
echo "high_ib_ps = $&high_ib_ps"
echo "high_qb_ps = $&high_qb_ps"
echo "qdiv_high_error_ps = $&qdiv_high_error_ps"
echo "divider_energy_fj_per_cycle = $&divider_energy_fj_per_cycle"
.endc

.end
