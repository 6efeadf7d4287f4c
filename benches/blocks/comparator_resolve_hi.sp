rx_comparator_hi resolve time at the hi tap of rx_ladder

.param fraction=0.85
.param small=10m
.param large=300m
.param tap={fraction*vdd}
.param above={tap+small}
.param below={tap-small}
.param high={min(tap+large, vdd_tx)}
.param low={max(tap-large, 0)}
.csparam supply={vdd}
.csparam tap_level={tap}
.csparam transmit={vdd_tx}
.csparam small_step={small}

.include $ROOT/cells/parents/rx_flash.spice

Vsupply vdd 0 {vdd}
Vcomparator vdd_comparator 0 {vdd}
Vground vss 0 0

Xladder vdd vss lo mid hi rx_ladder

* forwarded clock on the spine, 50 ps edges behind 100 ohm, started after the divider reset is released
Vck ck_source vss PULSE(0 {vdd} 1n 50p 50p 450p 1n)
Rck ck_source ck 100
Vckb ckb_source vss PULSE({vdd} 0 1n 50p 50p 450p 1n)
Rckb ckb_source ckb 100
Cspine_ck ck vss 40f
Cspine_ckb ckb vss 40f
Vreset rst vss PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
Xqdiv ck ckb rst phase_i phase_q phase_ib phase_qb vdd vss rx_qdiv

* each phase carries three comparator clocks, a divider and its route
Xdiv_i phase_i rst capture_i0 capture_i1 vdd vss rx_div2
Xdiv_q phase_q rst capture_q0 capture_q1 vdd vss rx_div2
Xdiv_ib phase_ib rst capture_ib0 capture_ib1 vdd vss rx_div2
Xdiv_qb phase_qb rst capture_qb0 capture_qb1 vdd vss rx_div2
Cw_i phase_i vss 20f
Cw_q phase_q vss 20f
Cw_ib phase_ib vss 20f
Cw_qb phase_qb vss 20f

* data sits at the tap for the trim search, then changes 1 ns before each I edge from the sixth
* a divider started one phase early or late still leaves 500 ps of setup
* levels: low above below high below low above top below bottom above high
*         above low below top above bottom below below above above
Vdata data_source vss AC 1 PWL(0 {tap} 10.23n {tap} 10.27n {low}
+ 12.23n {low} 12.27n {above} 14.23n {above} 14.27n {below} 16.23n {below} 16.27n {high}
+ 18.23n {high} 18.27n {below} 20.23n {below} 20.27n {low} 22.23n {low} 22.27n {above}
+ 24.23n {above} 24.27n {vdd_tx} 26.23n {vdd_tx} 26.27n {below} 28.23n {below} 28.27n 0
+ 30.23n 0 30.27n {above} 32.23n {above} 32.27n {high} 34.23n {high} 34.27n {above}
+ 36.23n {above} 36.27n {low} 38.23n {low} 38.27n {below} 40.23n {below} 40.27n {vdd_tx}
+ 42.23n {vdd_tx} 42.27n {above} 44.23n {above} 44.27n 0 46.23n 0 46.27n {below}
+ 48.23n {below} 48.27n {below} 50.23n {below} 50.27n {above} 52.23n {above} 52.27n {above})
Rdata data_source data_pad 50
Xpad data_pad data vdd vss pad_esd

* the comparator under test on its own supply, clocked through the lo cell as in rx_flash, with the rest of its flash beside it
Vclock_meter clock_matched clock 0
Vdata_meter data input 0
Vtrim5 trim5 vss 0
Vtrim4 trim4 vss 0
Vtrim3 trim3 vss 0
Vtrim2 trim2 vss 0
Vtrim1 trim1 vss 0
Vtrim0 trim0 vss 0
Xcomparator input hi trim5 trim4 trim3 trim2 trim1 trim0 clock q qb vdd_comparator vss rx_comparator_hi
Xlo data lo vss vss vss vss vss vss phase_i clock_matched q_lo qb_lo vdd vss rx_comparator_lo
Xmid data mid vss vss vss vss vss vss clock_matched q_mid qb_mid vdd vss rx_comparator_mid
Cw_data data vss 4f
Cw_clock phase_i vss 2f
Cw_matched clock_matched vss 2f

* the flashes of the other three phases
Xflash_q data lo mid hi phase_q vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ q_lo qb_lo q_mid qb_mid q_hi qb_hi vdd vss rx_flash
Xflash_ib data lo mid hi phase_ib vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ib_lo ib_lob ib_mid ib_midb ib_hi ib_hib vdd vss rx_flash
Xflash_qb data lo mid hi phase_qb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ qb_lo qb_lob qb_mid qb_midb qb_hi qb_hib vdd vss rx_flash

* next stage: a demux on each output of the comparator under test, the others carry their estimated input
Xdemux_q q capture_ib0 capture_ib1 capture_ib1 capture_ib0 demux_q0 demux_q1 vdd vss rx_demux2
Xdemux_qb qb vss vdd vss vdd demux_qb0 demux_qb1 vdd vss rx_demux2
Cdemux1 q_lo vss 6f
Cdemux2 q_mid vss 6f
Cdemux3 q_lo vss 6f
Cdemux4 q_mid vss 6f
Cdemux5 q_hi vss 6f
Cdemux6 ib_lo vss 6f
Cdemux7 ib_mid vss 6f
Cdemux8 ib_hi vss 6f
Cdemux9 qb_lo vss 6f
Cdemux10 qb_mid vss 6f
Cdemux11 qb_hi vss 6f

.control
set num_threads=1
option klu
let half = supply/2

* data input capacitance at 100 MHz with the divider held in reset, the clock low
ac lin 1 100meg 100meg
let input_cap_ff = imag(i(Vdata_meter)/v(input))/(2*pi*100e6)*1e15
echo "input_cap_ff = $&input_cap_ff"

* trim search at the tap as the calibration makes it: a majority of three decisions a step
set code = 0
foreach step 16 8 4 2 1 0
  let unsigned = $code + 64
  let bit = 0
  foreach name trim0 trim1 trim2 trim3 trim4 trim5
    let level = (floor(unsigned/2^bit) - 2*floor(unsigned/2^(bit + 1)))*supply
    alter V$name dc = $&level
    let bit = bit + 1
  end
  if $step gt 0
    * only the three decisions are read here, so the maximum step is 50 ps (at typical the lo search
    * found the code it found with 5 ps, and the mid search the code it found with 10 ps)
    tran 5p 9.2n 0 50p
    meas tran decision_a find v(q) at=5.15n
    meas tran decision_b find v(q) at=7.15n
    meas tran decision_c find v(q) at=9.15n
    let ones = (decision_a gt half) + (decision_b gt half) + (decision_c gt half)
    if ones ge 2
      let next = $code + $step
    else
      let next = $code - $step
    end
    set code = "$&next"
  end
end
let trim_code = $code
echo "trim_code = $&trim_code"

* the stream moves 6 ns earlier for this run, so that judging starts at the third I edge and the
* trim search's stretch at the tap is not simulated again
let stream = @vdata[pwl]
let shifted = stream
let corner = 2
while corner < length(stream)
  let shifted[corner] = stream[corner] - 6e-9
  let corner = corner + 2
end
alter @vdata[pwl] = shifted

* the lane's maximum step of 10 ps
tran 5p 49n 0 10p

* each I edge from the third is judged against the level that was applied at it, and timed from it
let expected = vector(22)
compose expected values 0 1 0 1 0 0 1 1 0 0 1 1 1 0 0 1 1 0 0 0 1 1
let small_input = vector(22)
compose small_input values 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1
let first_change = 4.25e-9
let decision_errors = 0
let setup_short = 0
let changes = 0
let resolve = 0
let slowest_small = 0
let slowest_edge = 0
let previous = -1
let worst_setup = 2e-9
let cycle = 0
while cycle < 22
  let edge_count = cycle + 3
  meas tran edge when v(phase_i)=$&half rise=$&edge_count
  let level = floor((edge - first_change)/2e-9)
  let setup = edge - first_change - 2e-9*level
  if setup lt worst_setup
    let worst_setup = setup
  end
  if level ne cycle
    let setup_short = setup_short + 1
  end
  let sample_time = edge + 1.5e-9
  meas tran qend find v(q) at=$&sample_time
  if (qend gt half) ne expected[cycle]
    let decision_errors = decision_errors + 1
  end
  if previous ge 0
    if expected[cycle] ne previous
      let changes = changes + 1
      meas tran delay trig v(phase_i) val=$&half rise=$&edge_count targ v(q) val=$&half td=$&edge cross=1
      if delay gt resolve
        let resolve = delay
      end
      if small_input[cycle] gt 0
        if delay gt slowest_small
          let slowest_small = delay
          let slowest_edge = edge
        end
      end
    end
  end
  let previous = expected[cycle]
  let cycle = cycle + 1
end

* q and qb may each cross mid-rail once per change of decision, from the first judged edge on
meas tran first_edge when v(phase_i)=$&half rise=3
let judged = time gt first_edge
meas tran q_start find v(q) at=$&first_edge
let start_high = q_start gt half
let q_high = (v(q) gt half)*judged + start_high*(1 - judged)
let qb_high = (v(qb) gt half)*judged + (1 - start_high)*(1 - judged)
let points = length(q_high)
* whole counts, since a mean times its length can miss an integer by 1e-15 and read as a glitch
let q_crossings = floor(mean(abs(q_high[1,points-1] - q_high[0,points-2]))*(points-1) + 0.5)
let qb_crossings = floor(mean(abs(qb_high[1,points-1] - qb_high[0,points-2]))*(points-1) + 0.5)
let first_change_count = 0
if expected[0] ne start_high
  let first_change_count = 1
end
let glitches = q_crossings + qb_crossings - 2*(changes + first_change_count)

* a wrong decision, a glitch or a level applied late counts as no decision within the period
if decision_errors + glitches + setup_short gt 0
  let resolve = 2e-9
end
let resolve_ps = resolve*1e12
let setup_ps = worst_setup*1e12
echo "resolve_ps = $&resolve_ps"
echo "decision_errors = $&decision_errors"
echo "glitches = $&glitches"
echo "setup_ps = $&setup_ps"

* stage timeline of the slowest 10 mV change, from its phase edge
let from = slowest_edge - 150e-12
let settled = slowest_edge + 700e-12
let latch_90 = 0.1*supply
meas tran stage_clock when v(clock)=$&half rise=1 td=$&from
meas tran stage_tail when v(xcomparator.tail)=$&half fall=1 td=$&from
meas tran stage_pa when v(xcomparator.pa)=$&half fall=1 td=$&from
meas tran stage_pb when v(xcomparator.pb)=$&half fall=1 td=$&from
meas tran latch_a find v(xcomparator.xa) at=$&settled
meas tran latch_b find v(xcomparator.xb) at=$&settled
if latch_a lt latch_b
  meas tran stage_latch_50 when v(xcomparator.xa)=$&half fall=1 td=$&from
  meas tran stage_latch_90 when v(xcomparator.xa)=$&latch_90 fall=1 td=$&from
  meas tran stage_buffer when v(xcomparator.ya)=$&half rise=1 td=$&from
  meas tran stage_drive when v(xcomparator.za)=$&half fall=1 td=$&from
else
  meas tran stage_latch_50 when v(xcomparator.xb)=$&half fall=1 td=$&from
  meas tran stage_latch_90 when v(xcomparator.xb)=$&latch_90 fall=1 td=$&from
  meas tran stage_buffer when v(xcomparator.yb)=$&half rise=1 td=$&from
  meas tran stage_drive when v(xcomparator.zb)=$&half fall=1 td=$&from
end
meas tran stage_q when v(q)=$&half cross=1 td=$&from
meas tran stage_qb when v(qb)=$&half cross=1 td=$&from
foreach stage clock tail pa pb latch_50 latch_90 buffer drive q qb
  let stage_ps = (stage_$stage - slowest_edge)*1e12
  echo "timeline_{$stage}_ps = $&stage_ps"
end

* energy per decision from the comparator's own supply over ten periods
meas tran edge_from when v(phase_i)=$&half rise=7
meas tran edge_to when v(phase_i)=$&half rise=17
meas tran charge integ i(Vcomparator) from=$&edge_from to=$&edge_to
let energy_fj = -charge*supply/10*1e15
echo "energy_fj = $&energy_fj"

* clock input capacitance from the charge of one rising edge
let window_from = edge_from - 0.2e-9
let window_to = edge_from + 0.5e-9
meas tran clock_charge integ i(Vclock_meter) from=$&window_from to=$&window_to
let clock_cap_ff = clock_charge/supply*1e15
echo "clock_cap_ff = $&clock_cap_ff"

* tap shift from the kick of the running flashes
meas tran tap_mean avg v(hi) from=$&edge_from to=$&edge_to
let tap_shift_mv = (tap_mean - tap_level)*1e3
echo "tap_shift_mv = $&tap_shift_mv"

* memory: the threshold at the tap after a 0 and after a 1, each from a rail-to-rail and from a 10 mV
* history, to 0.125 mV over 8 mV either side of the tap, the four thresholds in one run
* a threshold is closed when two adjacent levels of the 0.125 mV grid decide 0 and 1, where a bisection
* of seven steps would end, so the first two runs bisect and later levels are aimed at the zero of a line
* through two tested levels' latch difference (four runs instead of seven, most of the time)
* a case bisects again after three aimed levels, and one still open after twelve runs is undecided
* each level is held from 300 ps before one I edge to 300 ps before the next, so that the history stands
* at the input all through the reset, as in a received stream, and the test level has settled at its edge
* the input's residue against the source, taken between the comparator's own input and tap at its
* sampling instant (its tail gate at 50 %), is printed beside each threshold
* the first history is decided at the first I edge, which follows the long reset from the start
* the divider starts as in the transient above, so its I edges fall at the same times
set edge_third = "$&first_edge"
setplot const
let edge_one = $edge_third - 4e-9
let span = 8e-3
let test = unitvec(4)*0
let test_0 = 0
let test_1 = 0
let test_2 = 0
let test_3 = 0
let pair = 0
let history_0 = 0
let history_1 = transmit
let history_2 = tap_level - small_step
let history_3 = tap_level + small_step
let history_high = vector(4)
compose history_high values 0 1 0 1
let switch = edge_one + 2e-9*vector(8) - 0.32e-9
let switch_2 = switch[1]
let switch_3 = switch[2]
let switch_4 = switch[3]
let switch_5 = switch[4]
let switch_6 = switch[5]
let switch_7 = switch[6]
let switch_8 = switch[7]
let settle_2 = switch_2 + 40e-12
let settle_3 = switch_3 + 40e-12
let settle_4 = switch_4 + 40e-12
let settle_5 = switch_5 + 40e-12
let settle_6 = switch_6 + 40e-12
let settle_7 = switch_7 + 40e-12
let settle_8 = switch_8 + 40e-12
let memory_stop = edge_one + 15.6e-9
let residue = unitvec(4)*0
let lower = unitvec(4)*(-span)
let upper = unitvec(4)*span
let history_errors = 0
let memory_setup_short = 0

* search state
let grid = span/64
let probe_delay = 100e-12 + 50e-12*vector(11)
let active = unitvec(4)
let lower_tested = unitvec(4)*0
let upper_tested = unitvec(4)*0
let lower_reading = unitvec(44)*0
let upper_reading = unitvec(44)*0
let last_level = unitvec(4)*0
let last_reading = unitvec(44)*0
let previous_level = unitvec(4)*0
let previous_reading = unitvec(44)*0
let readings = unitvec(4)*0
let guided = unitvec(4)*0
let rest_values = unitvec(56)*0
let unresolved = 4
let runs = 0
while (unresolved gt 0)*(runs lt 12) gt 0

  * test levels
  let pair = 0
  while pair < 4
    let low_end = lower[pair]
    let high_end = upper[pair]
    let choice = (low_end + high_end)/2
    let active[pair] = 0
    if high_end - low_end gt 1.5*grid
      let active[pair] = 1
      let choice = floor(choice/grid + 1e-6)*grid
      if (readings[pair] ge 2)*(guided[pair] lt 3) gt 0
        let base = pair*11
        if lower_tested[pair]*upper_tested[pair] gt 0
          let x1 = low_end
          let x2 = high_end
          let r1 = lower_reading[base,base + 10]
          let r2 = upper_reading[base,base + 10]
        else
          let x1 = previous_level[pair]
          let x2 = last_level[pair]
          let r1 = previous_reading[base,base + 10]
          let r2 = last_reading[base,base + 10]
        end

        * latest probe where both readings stay within 0.3 V
        let usable = (abs(r1) lt 0.3)*(abs(r2) lt 0.3)*(abs(r2 - r1) gt 1e-3)
        let probe = -1
        let j = 0
        while j < 11
          if usable[j] gt 0
            let probe = j
          end
          let j = j + 1
        end
        if probe ge 0
          let estimate = x1 - r1[probe]*(x2 - x1)/(r2[probe] - r1[probe])
          let choice = floor(estimate/grid + 0.5)*grid
          if choice lt low_end + grid
            let choice = low_end + grid
          end
          if choice gt high_end - grid
            let choice = high_end - grid
          end
          let guided[pair] = guided[pair] + 1
        end
      end
    end
    let test[pair] = tap_level + choice
    let pair = pair + 1
  end

  let test_0 = test[0]
  let test_1 = test[1]
  let test_2 = test[2]
  let test_3 = test[3]
  compose wave values 0 $&history_0 $&switch_2 $&history_0 $&settle_2 $&test_0 $&switch_3 $&test_0
+ $&settle_3 $&history_1 $&switch_4 $&history_1 $&settle_4 $&test_1 $&switch_5 $&test_1
+ $&settle_5 $&history_2 $&switch_6 $&history_2 $&settle_6 $&test_2 $&switch_7 $&test_2
+ $&settle_7 $&history_3 $&switch_8 $&history_3 $&settle_8 $&test_3 $&memory_stop $&test_3
  alter @vdata[pwl] = wave
  tran 5p $&memory_stop 0 10p
  let pair = 0
  foreach case zero_rail one_rail zero_small one_small
    let history_count = 2*pair + 1
    let test_count = history_count + 1
    meas tran history_edge when v(phase_i)=$&half rise=$&history_count
    meas tran test_edge when v(phase_i)=$&half rise=$&test_count
    let index = test_count - 1
    let lead = test_edge - switch[index]
    if (lead lt 0.2e-9) + (lead gt 0.4e-9) + (test_edge - history_edge lt 1.9e-9) gt 0
      let memory_setup_short = memory_setup_short + 1
    end
    let sample_from = test_edge - 150e-12
    meas tran sampling_instant when v(clock)=$&half rise=1 td=$&sample_from
    meas tran pin_input find v(input) at=$&sampling_instant
    meas tran pin_tap find v(hi) at=$&sampling_instant
    let residue[pair] = pin_input - pin_tap - test[pair] + tap_level
    let history_read = history_edge + 1.5e-9
    let test_read = test_edge + 1.5e-9
    meas tran history_q find v(q) at=$&history_read
    meas tran test_q find v(q) at=$&test_read
    if (history_q gt half) ne history_high[pair]
      let history_errors = history_errors + 1
    end

    * latch difference after the sampling instant
    if active[pair] gt 0
      let base = pair*11
      let j = 0
      while j < 11
        let probe_time = sampling_instant + probe_delay[j]
        meas tran probe_a find v(xcomparator.xa) at=$&probe_time
        meas tran probe_b find v(xcomparator.xb) at=$&probe_time
        let previous_reading[base + j] = last_reading[base + j]
        let last_reading[base + j] = probe_a - probe_b
        let j = j + 1
      end
      let previous_level[pair] = last_level[pair]
      let last_level[pair] = test[pair] - tap_level
      let readings[pair] = readings[pair] + 1
      let j = 0
      if test_q gt half
        let upper[pair] = test[pair] - tap_level
        let upper_tested[pair] = 1
        while j < 11
          let upper_reading[base + j] = last_reading[base + j]
          let j = j + 1
        end
      else
        let lower[pair] = test[pair] - tap_level
        let lower_tested[pair] = 1
        while j < 11
          let lower_reading[base + j] = last_reading[base + j]
          let j = j + 1
        end
      end
    end

    * every internal node, the input and the tap 50 ps before the test edge, kept from the last run
    let rest_time = test_edge - 50e-12
    let slot = pair*14
    foreach node tail pa pb xa xb ya yb za zb
      meas tran rest find v(xcomparator.$node) at=$&rest_time
      let rest_values[slot] = rest
      let slot = slot + 1
    end
    meas tran rest find v(q) at=$&rest_time
    let rest_values[slot] = rest
    meas tran rest find v(input) at=$&rest_time
    let rest_values[slot + 1] = rest
    meas tran rest find v(hi) at=$&rest_time
    let rest_values[slot + 2] = rest
    let pair = pair + 1
  end
  let unresolved = mean(upper - lower gt 1.5*grid)*4
  let runs = runs + 1
end

let pair = 0
foreach case zero_rail one_rail zero_small one_small
  let slot = pair*14
  foreach node tail pa pb xa xb ya yb za zb
    let rest = rest_values[slot]
    echo "rest_{$case}_{$node}_v = $&rest"
    let slot = slot + 1
  end
  let rest = rest_values[slot]
  echo "rest_{$case}_q_v = $&rest"
  let rest = rest_values[slot + 1]
  echo "rest_{$case}_input_v = $&rest"
  let rest = rest_values[slot + 2]
  echo "rest_{$case}_tap_v = $&rest"
  let pair = pair + 1
end
echo "memory_runs = $&runs"

* a threshold that never left its end of the span or was not closed, a wrong history decision or a
* level applied late leaves the search undecided
let open = 0
let pair = 0
foreach case zero_rail one_rail zero_small one_small
  if (lower[pair] le -0.999*span) + (upper[pair] ge 0.999*span) + (upper[pair] - lower[pair] gt 1.5*grid) gt 0
    let open = open + 1
  end
  let threshold_mv = floor((lower[pair] + upper[pair])/grid + 0.5)*grid/2*1e3
  let residue_mv = residue[pair]*1e3
  echo "threshold_{$case}_mv = $&threshold_mv"
  echo "input_residue_{$case}_mv = $&residue_mv"
  let pair = pair + 1
end
* in whole half steps of the grid, so that equal thresholds give exactly 0
let memory_rail_mv = floor((lower[1] + upper[1] - lower[0] - upper[0])/grid + 0.5)*grid/2*1e3
let memory_small_mv = floor((lower[3] + upper[3] - lower[2] - upper[2])/grid + 0.5)*grid/2*1e3
let memory_mv = abs(memory_rail_mv)
if abs(memory_small_mv) gt memory_mv
  let memory_mv = abs(memory_small_mv)
end
if open + history_errors + memory_setup_short gt 0
  let memory_mv = 1000
end
echo "memory_rail_mv = $&memory_rail_mv"
echo "memory_small_mv = $&memory_small_mv"
echo "memory_open = $&open"
echo "memory_history_errors = $&history_errors"
echo "memory_setup_short = $&memory_setup_short"
echo "memory_mv = $&memory_mv"
.endc
