rx_flash calibration of one lane through the shared switch with the data driver off, all twelve comparators

* Run by hand at one corner, outside sign-off, with the kit models, a mismatch seed and the cells
* ahead of this deck. The taps from first_tap to last_tap are calibrated, starting from the lo tap.

.param edge=50p
.csparam supply={vdd}
.include $ROOT/cells/parents/rx_flash.spice

Vsupply vdd 0 {vdd}
Vtransmit vdd_transmit 0 {vdd_tx}
Vground vss 0 0

* data driver off; the channel is lumped into its 2.0 pF (neighbours floating), because its
* ladder doubles the run and its delay is short against the 2 ns decisions
Xdriver vss vss tx_core vdd_transmit vss tx_driver
Xtx_pad line tx_core vdd_transmit vss pad_esd
Xline line vss cparasitic C=2p
Xrx_pad line data vdd vss pad_esd

* threshold sweep source, joined to the line through 50 ohm only after calibration
Vsweep sweep vss 0
Rsweep sweep line 1e12

* thresholds and the shared calibration switch, lo selected first
Xladder vdd vss lo mid hi rx_ladder
Vselect_lo select_lo vss {vdd}
Vselect_mid select_mid vss 0
Vselect_hi select_hi vss 0
Xswitch data lo mid hi select_lo select_mid select_hi vdd vss rx_calswitch

* forwarded clock at 1 GHz on the spine, started 1 ns after the divider reset is released
Vck ck_source vss PULSE(0 {vdd} 3n {edge} {edge} {0.5n-edge} 1n)
Rck ck_source ck 100
Vckb ckb_source vss PULSE({vdd} 0 3n {edge} {edge} {0.5n-edge} 1n)
Rckb ckb_source ckb 100
Xspine_ck ck vss cparasitic C=40f
Xspine_ckb ckb vss cparasitic C=40f
Vreset reset_source vss PWL(0 {vdd} 2n {vdd} 2.05n 0)
Rreset reset_source reset 200
Xqdiv ck ckb reset phase_i phase_q phase_ib phase_qb vdd vss rx_qdiv

Xwire_i phase_i vss cparasitic C=20f
Xdivider_i phase_i vss cparasitic C=12f
Xwire_q phase_q vss cparasitic C=20f
Xdivider_q phase_q vss cparasitic C=12f
Xwire_ib phase_ib vss cparasitic C=20f
Xdivider_ib phase_ib vss cparasitic C=12f
Xwire_qb phase_qb vss cparasitic C=20f
Xdivider_qb phase_qb vss cparasitic C=12f

* four flashes, each trim bit a source set from its code; the q outputs carry no demux, because
* its load moved no threshold of the offset bench by more than 1e-5 mV and would triple the run
Xflash_i data lo mid hi phase_i
+ trim_i_lo5 trim_i_lo4 trim_i_lo3 trim_i_lo2 trim_i_lo1 trim_i_lo0
+ trim_i_mid5 trim_i_mid4 trim_i_mid3 trim_i_mid2 trim_i_mid1 trim_i_mid0
+ trim_i_hi5 trim_i_hi4 trim_i_hi3 trim_i_hi2 trim_i_hi1 trim_i_hi0
+ q_i_lo qb_i_lo q_i_mid qb_i_mid q_i_hi qb_i_hi vdd vss rx_flash
Xflash_q data lo mid hi phase_q
+ trim_q_lo5 trim_q_lo4 trim_q_lo3 trim_q_lo2 trim_q_lo1 trim_q_lo0
+ trim_q_mid5 trim_q_mid4 trim_q_mid3 trim_q_mid2 trim_q_mid1 trim_q_mid0
+ trim_q_hi5 trim_q_hi4 trim_q_hi3 trim_q_hi2 trim_q_hi1 trim_q_hi0
+ q_q_lo qb_q_lo q_q_mid qb_q_mid q_q_hi qb_q_hi vdd vss rx_flash
Xflash_ib data lo mid hi phase_ib
+ trim_ib_lo5 trim_ib_lo4 trim_ib_lo3 trim_ib_lo2 trim_ib_lo1 trim_ib_lo0
+ trim_ib_mid5 trim_ib_mid4 trim_ib_mid3 trim_ib_mid2 trim_ib_mid1 trim_ib_mid0
+ trim_ib_hi5 trim_ib_hi4 trim_ib_hi3 trim_ib_hi2 trim_ib_hi1 trim_ib_hi0
+ q_ib_lo qb_ib_lo q_ib_mid qb_ib_mid q_ib_hi qb_ib_hi vdd vss rx_flash
Xflash_qb data lo mid hi phase_qb
+ trim_qb_lo5 trim_qb_lo4 trim_qb_lo3 trim_qb_lo2 trim_qb_lo1 trim_qb_lo0
+ trim_qb_mid5 trim_qb_mid4 trim_qb_mid3 trim_qb_mid2 trim_qb_mid1 trim_qb_mid0
+ trim_qb_hi5 trim_qb_hi4 trim_qb_hi3 trim_qb_hi2 trim_qb_hi1 trim_qb_hi0
+ q_qb_lo qb_qb_lo q_qb_mid qb_qb_mid q_qb_hi qb_qb_hi vdd vss rx_flash
Vtrim_i_lo5 trim_i_lo5 vss 0
Vtrim_i_lo4 trim_i_lo4 vss 0
Vtrim_i_lo3 trim_i_lo3 vss 0
Vtrim_i_lo2 trim_i_lo2 vss 0
Vtrim_i_lo1 trim_i_lo1 vss 0
Vtrim_i_lo0 trim_i_lo0 vss 0
Vtrim_i_mid5 trim_i_mid5 vss 0
Vtrim_i_mid4 trim_i_mid4 vss 0
Vtrim_i_mid3 trim_i_mid3 vss 0
Vtrim_i_mid2 trim_i_mid2 vss 0
Vtrim_i_mid1 trim_i_mid1 vss 0
Vtrim_i_mid0 trim_i_mid0 vss 0
Vtrim_i_hi5 trim_i_hi5 vss 0
Vtrim_i_hi4 trim_i_hi4 vss 0
Vtrim_i_hi3 trim_i_hi3 vss 0
Vtrim_i_hi2 trim_i_hi2 vss 0
Vtrim_i_hi1 trim_i_hi1 vss 0
Vtrim_i_hi0 trim_i_hi0 vss 0
Vtrim_q_lo5 trim_q_lo5 vss 0
Vtrim_q_lo4 trim_q_lo4 vss 0
Vtrim_q_lo3 trim_q_lo3 vss 0
Vtrim_q_lo2 trim_q_lo2 vss 0
Vtrim_q_lo1 trim_q_lo1 vss 0
Vtrim_q_lo0 trim_q_lo0 vss 0
Vtrim_q_mid5 trim_q_mid5 vss 0
Vtrim_q_mid4 trim_q_mid4 vss 0
Vtrim_q_mid3 trim_q_mid3 vss 0
Vtrim_q_mid2 trim_q_mid2 vss 0
Vtrim_q_mid1 trim_q_mid1 vss 0
Vtrim_q_mid0 trim_q_mid0 vss 0
Vtrim_q_hi5 trim_q_hi5 vss 0
Vtrim_q_hi4 trim_q_hi4 vss 0
Vtrim_q_hi3 trim_q_hi3 vss 0
Vtrim_q_hi2 trim_q_hi2 vss 0
Vtrim_q_hi1 trim_q_hi1 vss 0
Vtrim_q_hi0 trim_q_hi0 vss 0
Vtrim_ib_lo5 trim_ib_lo5 vss 0
Vtrim_ib_lo4 trim_ib_lo4 vss 0
Vtrim_ib_lo3 trim_ib_lo3 vss 0
Vtrim_ib_lo2 trim_ib_lo2 vss 0
Vtrim_ib_lo1 trim_ib_lo1 vss 0
Vtrim_ib_lo0 trim_ib_lo0 vss 0
Vtrim_ib_mid5 trim_ib_mid5 vss 0
Vtrim_ib_mid4 trim_ib_mid4 vss 0
Vtrim_ib_mid3 trim_ib_mid3 vss 0
Vtrim_ib_mid2 trim_ib_mid2 vss 0
Vtrim_ib_mid1 trim_ib_mid1 vss 0
Vtrim_ib_mid0 trim_ib_mid0 vss 0
Vtrim_ib_hi5 trim_ib_hi5 vss 0
Vtrim_ib_hi4 trim_ib_hi4 vss 0
Vtrim_ib_hi3 trim_ib_hi3 vss 0
Vtrim_ib_hi2 trim_ib_hi2 vss 0
Vtrim_ib_hi1 trim_ib_hi1 vss 0
Vtrim_ib_hi0 trim_ib_hi0 vss 0
Vtrim_qb_lo5 trim_qb_lo5 vss 0
Vtrim_qb_lo4 trim_qb_lo4 vss 0
Vtrim_qb_lo3 trim_qb_lo3 vss 0
Vtrim_qb_lo2 trim_qb_lo2 vss 0
Vtrim_qb_lo1 trim_qb_lo1 vss 0
Vtrim_qb_lo0 trim_qb_lo0 vss 0
Vtrim_qb_mid5 trim_qb_mid5 vss 0
Vtrim_qb_mid4 trim_qb_mid4 vss 0
Vtrim_qb_mid3 trim_qb_mid3 vss 0
Vtrim_qb_mid2 trim_qb_mid2 vss 0
Vtrim_qb_mid1 trim_qb_mid1 vss 0
Vtrim_qb_mid0 trim_qb_mid0 vss 0
Vtrim_qb_hi5 trim_qb_hi5 vss 0
Vtrim_qb_hi4 trim_qb_hi4 vss 0
Vtrim_qb_hi3 trim_qb_hi3 vss 0
Vtrim_qb_hi2 trim_qb_hi2 vss 0
Vtrim_qb_hi1 trim_qb_hi1 vss 0
Vtrim_qb_hi0 trim_qb_hi0 vss 0

.control
set num_threads=1
* a 1 Tohm shunt on every node: without it the transmit pad's diode lost its time step at 14.4 ns in
* mismatch sample 10002, the driver's output and the pad behind it being held by nothing but
* off transistors and diodes
option rshunt=1e12
save v(data) v(lo) v(mid) v(hi) v(phase_i) v(phase_q) v(phase_ib) v(phase_qb)
save v(q_i_lo) v(q_q_lo) v(q_ib_lo) v(q_qb_lo) v(q_i_mid) v(q_q_mid) v(q_ib_mid) v(q_qb_mid) v(q_i_hi) v(q_q_hi) v(q_ib_hi) v(q_qb_hi)

* decision n of a phase is taken on its edge first + n*period and read late in its low phase
* each stop is set 10 ps past the latest time that is read, and a run whose data fall short of
* that time (a transient that ngspice aborted) stops with aborted = 1 and prints no figure
let half = supply/2
let period = 2n
let read_delay = 1.5n
let settle = 128
let decisions = 32
let step_limit = 70
let end_time = 20u
let sweep_bracket = 16m
let sweep_limit = 48
let sweep_width = 100u
let first_tap = 0
let last_tap = 2

let first = vector(4)*0
let code = vector(4)*0
let previous = vector(4)*0
let done = vector(4)*0
let failed = vector(4)*0
let ones = vector(4)*0
let low = vector(4)*0
let high = vector(4)*0
let node_at = vector(4)*0
let final_code = vector(12)*0
let final_fail = vector(12)*0
let residual = vector(12)*0
let settle_error = vector(3)*0
let index = 0
let tap_index = 0
let step_count = 0
let taken = 0
let counted = 0
let decided = 0
let j = 0
let n = 0
let value = 0
let weight = 0
let level_voltage = 0
let stop_time = 0
let read_time = 0
let edge_time = 0
let direction = 0
let next = 0
let target = 0
let aim = 0
let chosen = 0
let widest = 0
let sweep_count = 0
let calibrated = 1
let worst = 0
let slot = 0
let reached = 0
let needed = 0
let broken = 0

* first edges of the four phases after the reset
delete all
stop when time > 12n
tran 50p $&end_time 0 50p
meas tran first_i when v(phase_i)=$&half rise=1
meas tran first_q when v(phase_q)=$&half rise=1
meas tran first_ib when v(phase_ib)=$&half rise=1
meas tran first_qb when v(phase_qb)=$&half rise=1
let first[0] = first_i
let first[1] = first_q
let first[2] = first_ib
let first[3] = first_qb

* calibration, one tap after another
foreach tap lo mid hi
  if broken eq 1
    break
  end
  if (tap_index lt first_tap) or (tap_index gt last_tap)
    let tap_index = tap_index + 1
    continue
  end
  foreach other lo mid hi
    alter vselect_$other dc = 0
  end
  alter vselect_$tap dc = $&supply

  * the node settles on the tap for 256 ns before the first step
  let index = index + settle
  let code = vector(4)*0
  let previous = vector(4)*0
  let done = vector(4)*0
  let failed = vector(4)*0
  let step_count = 0
  let needed = first[0] + index*period - 20p
  let stop_time = needed + 10p
  delete all
  stop when time > $&stop_time
  resume
  let reached = time[length(time) - 1]
  if reached lt needed
    let broken = 1
    break
  end
  meas tran node find v(data) at=$&needed
  meas tran reference find v($tap) at=$&needed
  let settle_error[$&tap_index] = (node - reference)*1e3

  while (done[0] + done[1] + done[2] + done[3] lt 4) and (step_count lt step_limit) and (broken eq 0)
    let ones = vector(4)*0
    let taken = 0

    * 17 decisions settle a majority of 32 unless they are split
    let counted = 17
    while (taken lt counted) and (broken eq 0)
      let stop_time = first[3] + (index + counted - 1)*period + read_delay + 10p
      delete all
      stop when time > $&stop_time
      resume
      let reached = time[length(time) - 1]
      if reached lt stop_time
        let broken = 1
        break
      end
      let j = 0
      foreach phase i q ib qb
        let n = taken
        while n lt counted
          let read_time = first[$&j] + (index + n)*period + read_delay
          meas tran decision find v(q_{$phase}_$tap) at=$&read_time
          if decision gt half
            let ones[$&j] = ones[$&j] + 1
          end
          let n = n + 1
        end
        let j = j + 1
      end
      let taken = counted
      let decided = 1
      let j = 0
      while j lt 4
        if (done[$&j] eq 0) and (ones[$&j] le decisions/2) and (counted - ones[$&j] lt decisions/2)
          let decided = 0
        end
        let j = j + 1
      end
      if decided eq 0
        let counted = decisions
      end
    end
    let index = index + counted

    let j = 0
    while j lt 4
      if done[$&j] eq 0
        let direction = -1
        if ones[$&j] gt decisions/2
          let direction = 1
        end
        if (previous[$&j] ne 0) and (direction ne previous[$&j])
          let done[$&j] = 1
        else
          let next = code[$&j] + direction
          if (next gt 31) or (next lt -32)
            let done[$&j] = 1
            let failed[$&j] = 1
          else
            let code[$&j] = next
            let previous[$&j] = direction
          end
        end
      end
      let j = j + 1
    end

    let j = 0
    foreach phase i q ib qb
      let value = code[$&j]
      if value lt 0
        let value = value + 64
      end
      let weight = 32
      foreach bit 5 4 3 2 1 0
        let level_voltage = floor(value/weight)*supply
        let value = value - floor(value/weight)*weight
        alter vtrim_{$phase}_{$tap}$bit dc = $&level_voltage
        let weight = weight/2
      end
      let j = j + 1
    end
    let step_count = step_count + 1
  end

  let j = 0
  while j lt 4
    if done[$&j] eq 0
      let failed[$&j] = 1
    end
    let slot = tap_index*4 + j
    let final_code[$&slot] = code[$&j]
    let final_fail[$&slot] = failed[$&j]
    if failed[$&j] eq 1
      let calibrated = 0
    end
    let j = j + 1
  end

  * codes of this tap as soon as they are found, so that a later stop keeps them
  let j = 0
  foreach phase i q ib qb
    let value = code[$&j]
    echo "found_{$phase}_{$tap} = $&value"
    let value = failed[$&j]
    echo "found_fail_{$phase}_{$tap} = $&value"
    let j = j + 1
  end
  let tap_index = tap_index + 1
end

* thresholds as in mission: switch off, the line driven from the far pad through 50 ohm
foreach other lo mid hi
  alter vselect_$other dc = 0
end
alter rsweep = 50

* each decision aims the node at the middle of the widest bracket of the tap, and every
* comparator of the tap takes the node voltage found at its own sampling edge
let tap_index = 0
foreach tap lo mid hi
  if broken eq 1
    break
  end
  if (tap_index lt first_tap) or (tap_index gt last_tap)
    let tap_index = tap_index + 1
    continue
  end
  let low = vector(4)*0 - sweep_bracket
  let high = vector(4)*0 + sweep_bracket
  let aim = 0
  let sweep_count = 0
  let widest = 2*sweep_bracket
  while (widest gt sweep_width) and (sweep_count lt sweep_limit) and (broken eq 0)
    let chosen = 0
    let j = 1
    while j lt 4
      if high[$&j] - low[$&j] gt high[$&chosen] - low[$&chosen]
        let chosen = j
      end
      let j = j + 1
    end
    let read_time = first[3] + (index - 1)*period + read_delay
    meas tran reference find v($tap) at=$&read_time
    let target = (low[$&chosen] + high[$&chosen])/2
    let value = reference + target + aim
    alter vsweep dc = $&value
    * the level is applied at the last phase's read, after the first three phases have already
    * sampled the next period, so the decisions of the period after that are the ones read
    let index = index + 2
    let stop_time = first[3] + (index - 1)*period + read_delay + 10p
    delete all
    stop when time > $&stop_time
    resume
    let reached = time[length(time) - 1]
    if reached lt stop_time
      let broken = 1
      break
    end
    let j = 0
    foreach phase i q ib qb
      let read_time = first[$&j] + (index - 1)*period + read_delay
      let edge_time = first[$&j] + (index - 1)*period - 20p
      meas tran decision find v(q_{$phase}_$tap) at=$&read_time
      meas tran node find v(data) at=$&edge_time
      meas tran reference find v($tap) at=$&edge_time
      let node_at[$&j] = node - reference
      if decision gt half
        if node_at[$&j] lt high[$&j]
          let high[$&j] = node_at[$&j]
        end
      else
        if node_at[$&j] gt low[$&j]
          let low[$&j] = node_at[$&j]
        end
      end
      let j = j + 1
    end
    let aim = aim + target - node_at[$&chosen]
    let widest = 0
    let j = 0
    while j lt 4
      if high[$&j] - low[$&j] gt widest
        let widest = high[$&j] - low[$&j]
      end
      let j = j + 1
    end
    let sweep_count = sweep_count + 1
  end
  let j = 0
  while j lt 4
    let slot = tap_index*4 + j
    let residual[$&slot] = (low[$&j] + high[$&j])/2*1e3
    let j = j + 1
  end
  let value = widest*1e3
  echo "sweep_width_{$tap}_mv = $&value"
  let tap_index = tap_index + 1
end

* figures, none from a transient that stopped short
if broken eq 1
  echo "aborted = 1"
  quit
end
let tap_index = 0
foreach tap lo mid hi
  if (tap_index lt first_tap) or (tap_index gt last_tap)
    let tap_index = tap_index + 1
    continue
  end
  let value = settle_error[$&tap_index]
  echo "settle_{$tap}_mv = $&value"
  let j = 0
  foreach phase i q ib qb
    let slot = tap_index*4 + j
    let value = final_code[$&slot]
    echo "code_{$phase}_{$tap} = $&value"
    let value = residual[$&slot]
    echo "residual_{$phase}_{$tap}_mv = $&value"
    if abs(value) gt worst
      let worst = abs(value)
    end
    let value = final_fail[$&slot]
    echo "fail_{$phase}_{$tap} = $&value"
    let j = j + 1
  end
  let tap_index = tap_index + 1
end
echo "residual_mv = $&worst"
echo "calibrated = $&calibrated"
let value = index*period*1e9
echo "calibration_ns = $&value"
.endc

.end
