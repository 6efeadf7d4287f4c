rx_comparator_hi resolve time at the hi tap

.param fraction=0.8
.param thevenin=3.2k
.param small=10m
.param large=300m
.param edge=40p
.param tap={fraction*vdd}
.param above={tap+small}
.param below={tap-small}
.param high={min(tap+large, vdd_tx)}
.param low={max(tap-large, 0)}
.csparam supply={vdd}
.csparam supply_tx={vdd_tx}
.csparam below_level={below}

Vsupply vdd 0 {vdd}
Vground vss 0 0

* 500 MHz clock behind 100 ohm, first rising edge at 1 ns
Vclock clock_source vss PULSE(0 {vdd} 1n {edge} {edge} {1n-edge} 2n)
Rclock clock_source clock_meter 100
Vclock_meter clock_meter clk 0

* threshold at the tap, behind the ladder's own resistance and decoupling
Vtap tap_source vss {tap}
Rtap tap_source ref {thevenin}
Ctap ref vss 2p

* data, one level a clock period, changed 500 ps before each rising clock edge
* levels: below above below high below low above top(vdd_tx) below bottom(0) above high
*         above low below top above bottom below below above above
Vdata data_source vss PWL(0 {below}
+ 2.48n {below} 2.52n {above} 4.48n {above} 4.52n {below} 6.48n {below} 6.52n {high}
+ 8.48n {high} 8.52n {below} 10.48n {below} 10.52n {low} 12.48n {low} 12.52n {above}
+ 14.48n {above} 14.52n {vdd_tx} 16.48n {vdd_tx} 16.52n {below} 18.48n {below} 18.52n 0
+ 20.48n 0 20.52n {above} 22.48n {above} 22.52n {high} 24.48n {high} 24.52n {above}
+ 26.48n {above} 26.52n {low} 28.48n {low} 28.52n {below} 30.48n {below} 30.52n {vdd_tx}
+ 32.48n {vdd_tx} 32.52n {above} 34.48n {above} 34.52n 0 36.48n 0 36.52n {below}
+ 38.48n {below} 38.52n {below} 40.48n {below} 40.52n {above} 42.48n {above} 42.52n {above})
Rdata data_source data 50
Cpad data vss 200f
Vdata_meter data in 0

* centre trim code, calibration off
Vcal cal vss 0
Xcomparator in ref cal vss vss vss vss vss vss clk q qb vdd vss rx_comparator_hi

* next stage: a demux on each output, its clocks parked low
Xdemux_q q vss vss demux_q0 demux_q1 vdd vss rx_demux2
Xdemux_qb qb vss vss demux_qb0 demux_qb1 vdd vss rx_demux2

.control
set num_threads=1
tran 2p 44.5n
let half = supply/2

* decision at the end of every period against the sign of the input
let expected = vector(22)
compose expected values 0 1 0 1 0 0 1 1 0 0 1 1 1 0 0 1 1 0 0 0 1 1
let decision_errors = 0
let cycle = 0
while cycle < 22
  let sample_time = (2*cycle + 1.95)*1e-9
  meas tran qend find v(q) at=$&sample_time
  if (qend gt half) ne expected[cycle]
    let decision_errors = decision_errors + 1
  end
  let cycle = cycle + 1
end

* resolve time of each 10 mV decision that changes q
let resolve = 0
foreach cycle 1 2 4 6 8 10 20
  let edge_time = (2*$cycle + 1)*1e-9
  let edge_count = $cycle + 1
  meas tran delay trig v(clk) val=$&half rise=$&edge_count targ v(q) val=$&half td=$&edge_time cross=1
  if delay gt resolve
    let resolve = delay
  end
end

* q and qb may each cross mid-rail once per change of decision, after the first period
let settled = time gt 2.5e-9
let q_high = (v(q) gt half)*settled
let qb_high = (v(qb) gt half)*settled + (1 - settled)
let points = length(q_high)
let q_crossings = mean(abs(q_high[1,points-1] - q_high[0,points-2]))*(points-1)
let qb_crossings = mean(abs(qb_high[1,points-1] - qb_high[0,points-2]))*(points-1)
let glitches = q_crossings + qb_crossings - 22
if decision_errors + glitches gt 0
  let resolve = 2e-9
end
let resolve_ps = resolve*1e12
echo "resolve_ps = $&resolve_ps"
echo "decision_errors = $&decision_errors"
echo "glitches = $&glitches"

* input capacitance from the charge of the step to vdd_tx at 14.5 ns, taken while the clock is low
meas tran input_charge integ i(Vdata_meter) from=14.4n to=14.95n
let input_cap_ff = abs(input_charge)/(supply_tx - below_level)*1e15
echo "input_cap_ff = $&input_cap_ff"

* clock capacitance from the charge of one rising edge
meas tran clock_charge integ i(Vclock_meter) from=20.95n to=21.5n
let clock_cap_ff = abs(clock_charge)/supply*1e15
echo "clock_cap_ff = $&clock_cap_ff"
.endc
