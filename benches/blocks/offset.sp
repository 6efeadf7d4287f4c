rx_comparator_lo, _mid and _hi offset at their own ladder taps, trim search through the calibration switch and threshold at the final code

.param edge=50p
.csparam supply={vdd}

Vsupply vdd 0 {vdd}
Vtransmit vdd_transmit 0 {vdd_tx}
Vground vss 0 0

Xladder vdd vss lo mid hi rx_ladder

* 500 MHz clock through a buffer sized like the rx_qdiv phase buffer
Vclock clock_source vss PULSE(0 {vdd} 2n {edge} {edge} {1n-edge} 2n)
Rclock clock_source clock_in 100
XMbuffer_p1 clock_mid clock_in vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XMbuffer_n1 clock_mid clock_in vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMbuffer_p2 clock clock_mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMbuffer_n2 clock clock_mid vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* phase wire and divider input, estimated
Xclock_wire clock vss cparasitic C=20f
Xclock_divider clock vss cparasitic C=12f

* lo data node: driver off, pads, channel and the calibration switch on the lo tap
Xdriver_lo vss vss tx_core_lo vdd_transmit vss tx_driver
Xtx_pad_lo far_lo tx_core_lo vdd_transmit vss pad_esd
Rline_lo far_lo line_lo 40
* The channel is lumped into its 40 ohm and 2.0 pF (neighbours floating), because its ladder
* costs more than the comparators and its delay is short against the 2 ns decisions.
Xline_lo line_lo vss cparasitic C=2p
Xrx_pad_lo line_lo data_lo vdd vss pad_esd
* the other eleven comparator inputs and the data wire, estimated
Xothers_lo data_lo vss cparasitic C=100f
Vselect_lo select_lo vss {vdd}
Xswitch_lo data_lo lo mid hi select_lo vss vss vdd vss rx_calswitch
Vtrim_lo5 trim_lo5 vss 0
Vtrim_lo4 trim_lo4 vss 0
Vtrim_lo3 trim_lo3 vss 0
Vtrim_lo2 trim_lo2 vss 0
Vtrim_lo1 trim_lo1 vss 0
Vtrim_lo0 trim_lo0 vss 0
Xcomparator_lo data_lo lo trim_lo5 trim_lo4 trim_lo3 trim_lo2 trim_lo1 trim_lo0 clock clock_matched q_lo qb_lo vdd vss
+ rx_comparator_lo
* threshold sweep source, joined to the line through 50 ohm only once the switch is off
Vsweep_lo sweep_lo vss 0
Rsweep_lo sweep_lo line_lo 1e12

* mid data node
Xdriver_mid vss vss tx_core_mid vdd_transmit vss tx_driver
Xtx_pad_mid far_mid tx_core_mid vdd_transmit vss pad_esd
Rline_mid far_mid line_mid 40
Xline_mid line_mid vss cparasitic C=2p
Xrx_pad_mid line_mid data_mid vdd vss pad_esd
Xothers_mid data_mid vss cparasitic C=100f
Vselect_mid select_mid vss {vdd}
Xswitch_mid data_mid lo mid hi vss select_mid vss vdd vss rx_calswitch
Vtrim_mid5 trim_mid5 vss 0
Vtrim_mid4 trim_mid4 vss 0
Vtrim_mid3 trim_mid3 vss 0
Vtrim_mid2 trim_mid2 vss 0
Vtrim_mid1 trim_mid1 vss 0
Vtrim_mid0 trim_mid0 vss 0
Xcomparator_mid data_mid mid trim_mid5 trim_mid4 trim_mid3 trim_mid2 trim_mid1 trim_mid0 clock_matched q_mid qb_mid vdd vss
+ rx_comparator_mid
Vsweep_mid sweep_mid vss 0
Rsweep_mid sweep_mid line_mid 1e12

* hi data node
Xdriver_hi vss vss tx_core_hi vdd_transmit vss tx_driver
Xtx_pad_hi far_hi tx_core_hi vdd_transmit vss pad_esd
Rline_hi far_hi line_hi 40
Xline_hi line_hi vss cparasitic C=2p
Xrx_pad_hi line_hi data_hi vdd vss pad_esd
Xothers_hi data_hi vss cparasitic C=100f
Vselect_hi select_hi vss {vdd}
Xswitch_hi data_hi lo mid hi vss vss select_hi vdd vss rx_calswitch
Vtrim_hi5 trim_hi5 vss 0
Vtrim_hi4 trim_hi4 vss 0
Vtrim_hi3 trim_hi3 vss 0
Vtrim_hi2 trim_hi2 vss 0
Vtrim_hi1 trim_hi1 vss 0
Vtrim_hi0 trim_hi0 vss 0
Xcomparator_hi data_hi hi trim_hi5 trim_hi4 trim_hi3 trim_hi2 trim_hi1 trim_hi0 clock_matched q_hi qb_hi vdd vss
+ rx_comparator_hi
Vsweep_hi sweep_hi vss 0
Rsweep_hi sweep_hi line_hi 1e12

* q loaded by the input stage of rx_demux2 (its two input inverters and wire, copied from the
* cell), because the whole cell doubles the run and moved no threshold by more than 1e-5 mV
XMdemux_lo_p0 demux_lo0 q_lo vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
XMdemux_lo_n0 demux_lo0 q_lo vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMdemux_lo_p1 demux_lo1 q_lo vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
XMdemux_lo_n1 demux_lo1 q_lo vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
Xdemux_lo_wire q_lo vss cparasitic C=2f
XMdemux_mid_p0 demux_mid0 q_mid vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
XMdemux_mid_n0 demux_mid0 q_mid vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMdemux_mid_p1 demux_mid1 q_mid vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
XMdemux_mid_n1 demux_mid1 q_mid vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
Xdemux_mid_wire q_mid vss cparasitic C=2f
XMdemux_hi_p0 demux_hi0 q_hi vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
XMdemux_hi_n0 demux_hi0 q_hi vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMdemux_hi_p1 demux_hi1 q_hi vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
XMdemux_hi_n1 demux_hi1 q_hi vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
Xdemux_hi_wire q_hi vss cparasitic C=2f
.control
set num_threads=1
option klu
* A 1 Gohm shunt on every node keeps the transmit pad's vdd diode, held by nothing but an off
* driver, from losing its time step. Fast samples lost it with no shunt (sample 10, with and
* without KLU) and with 1 Tohm (sample 2), and typical sample 28 of the finger arrays with 10 Gohm.
option rshunt=1e9
save v(q_lo) v(q_mid) v(q_hi) v(data_lo) v(data_mid) v(data_hi) v(lo) v(mid) v(hi)

* clock edges at start + n*period, decisions read late in the low phase
let half = supply/2
let period = 2n
let start = 2n
let read_delay = 1.6n
let warmup = 10
let decisions = 32
let step_limit = 70
let end_time = 20u

* threshold sweeps, one decision a level: untrimmed, past the sign boundary, both range ends, final
let passes = 5
let pass_code = vector(passes)*0
let pass_code[1] = -1
let pass_code[2] = -32
let pass_code[3] = 31
let pass_bracket = vector(passes)
let pass_bracket[0] = 128m
let pass_bracket[1] = 128m
let pass_bracket[2] = 320m
let pass_bracket[3] = 320m
let pass_bracket[4] = 16m
let pass_levels = vector(passes)
let pass_levels[0] = 12
let pass_levels[1] = 12
let pass_levels[2] = 12
let pass_levels[3] = 12
let pass_levels[4] = 10
let search_pass = 4

let code = vector(3)*0
let sweep_code = vector(3)*0
let start_code = vector(3)*0
let expected = vector(3)*0
let retreat = vector(3)*0
let previous = vector(3)*0
let done = vector(3)*0
let range_end = vector(3)*0
let undecided = vector(3)*0
let ones = vector(3)*0
let untrimmed = vector(3)*0
let boundary = vector(3)*0
let residual = vector(3)*0
let kick = vector(3)*0
let low = vector(3)*0
let high = vector(3)*0
let width = vector(3)*0
let range_low = vector(3)*0
let range_high = vector(3)*0
let aim = vector(3)*0
let middle = vector(3)*0
let range_margin = 1000
let conflicts = 0
let clipped = 0
let worst_width = 0
let step_count = 0
let index = warmup
let taken = 0
let counted = 0
let decided = 0
let pass = 0
let level = 0
let levels = 0
let bracket = 0
let k = 0
let n = 0
let value = 0
let slope = 0
let crossing = 0
let turn = 0
let weight = 0
let bit = 0
let level_voltage = 0
let stop_time = 0
let read_time = 0
let edge_time = 0
let direction = 0
let next = 0
let target = 0
let reached = 0
let broken = 0

* warmup at code 0 with each switch on its tap, then the kick that the search will see
let stop_time = start + (index - 1)*period + read_delay + 10p
stop when time > $&stop_time
* a 100 ps maximum step lost two of eight samples to a time step too small in the pad diodes
tran 50p $&end_time 0 50p
let reached = time[length(time) - 1]
if reached lt stop_time
  let broken = 1
end
let edge_time = start + (index - 1)*period - 20p
let k = 0
foreach name lo mid hi
  meas tran node find v(data_$name) at=$&edge_time
  meas tran tap find v($name) at=$&edge_time
  let kick[$&k] = node - tap
  let k = k + 1
end

while (pass lt passes) and (broken eq 0)

  * trim search from the turn that the untrimmed sweeps predict
  if pass eq search_pass

    * The search starts two codes short of the predicted turn and, where the turn lies behind
    * that code, walks back toward 0, so it ends on the code that a search from 0 would reach.
    let k = 0
    while k lt 3
      let slope = (range_high[$&k] - untrimmed[$&k])/31
      let direction = 1
      let crossing = (kick[$&k] - untrimmed[$&k])/slope
      if untrimmed[$&k] ge kick[$&k]
        let direction = -1
        let slope = (boundary[$&k] - range_low[$&k])/31
        let crossing = -1 + (kick[$&k] - boundary[$&k])/slope
      end
      if slope gt 0
        let turn = floor(crossing) + 1
        if direction lt 0
          let turn = ceil(crossing) - 1
        end
        let value = turn - 2*direction
        if value*direction gt 0
          let start_code[$&k] = value
          let expected[$&k] = direction
        end
      end
      if start_code[$&k] gt 31
        let start_code[$&k] = 31
      end
      if start_code[$&k] lt -32
        let start_code[$&k] = -32
      end
      let code[$&k] = start_code[$&k]
      let k = k + 1
    end

    * The trim sources are altered at stops of one transient rather than by alterparam and reset,
    * because the node behind the switch takes about 25 ns to settle and the logic never restarts it.
    * The line is first brought back to the tap through 50 ohm, then each switch closes on its tap.
    let read_time = start + (index - 1)*period + read_delay
    foreach name lo mid hi
      meas tran tap find v($name) at=$&read_time
      alter vsweep_$name dc = $&tap
    end
    let index = index + 1
    let stop_time = start + (index - 1)*period + read_delay
    delete all
    stop when time > $&stop_time
    resume
    let reached = time[length(time) - 1]
    if reached lt stop_time
      let broken = 1
      break
    end
    foreach name lo mid hi
      alter vselect_$name dc = $&supply
      alter rsweep_$name = 1e12
    end
    let index = index + warmup

    while (done[0] + done[1] + done[2] lt 3) and (step_count lt step_limit) and (broken eq 0)

      * new trim levels
      let k = 0
      foreach name lo mid hi
        let value = code[$&k]
        if value lt 0
          let value = value + 64
        end
        let weight = 32
        foreach bit 5 4 3 2 1 0
          let level_voltage = floor(value/weight)*supply
          let value = value - floor(value/weight)*weight
          alter vtrim_{$name}$bit dc = $&level_voltage
          let weight = weight/2
        end
        let k = k + 1
      end

      * 17 decisions settle a majority of 32 unless they are split
      let ones = vector(3)*0
      let taken = 0
      let counted = 17
      while (taken lt counted) and (broken eq 0)
        let stop_time = start + (index + counted - 1)*period + read_delay + 10p
        delete all
        stop when time > $&stop_time
        resume
        let reached = time[length(time) - 1]
        if reached lt stop_time
          let broken = 1
          break
        end
        let k = 0
        foreach name lo mid hi
          let n = taken
          while n lt counted
            let read_time = start + (index + n)*period + read_delay
            meas tran decision find v(q_$name) at=$&read_time
            if decision gt half
              let ones[$&k] = ones[$&k] + 1
            end
            let n = n + 1
          end
          let k = k + 1
        end
        let taken = counted
        let decided = 1
        let k = 0
        while k lt 3
          if (done[$&k] eq 0) and (ones[$&k] le decisions/2) and (counted - ones[$&k] lt decisions/2)
            let decided = 0
          end
          let k = k + 1
        end
        if decided eq 0
          let counted = decisions
        end
      end
      let index = index + counted

      let k = 0
      while k lt 3
        if done[$&k] eq 0
          let direction = -1
          if ones[$&k] gt decisions/2
            let direction = 1
          end
          if retreat[$&k] eq 1
            * behind the start code: the first code found on the near side ends the search one code out
            if direction eq expected[$&k]
              let code[$&k] = code[$&k] + direction
              let done[$&k] = 1
            else
              if code[$&k] eq 0
                let retreat[$&k] = 0
                let code[$&k] = direction
                let previous[$&k] = direction
              else
                let code[$&k] = code[$&k] - expected[$&k]
              end
            end
          else
            if (previous[$&k] eq 0) and (expected[$&k] ne 0) and (direction ne expected[$&k])
              let retreat[$&k] = 1
              let code[$&k] = code[$&k] - expected[$&k]
            else
              if (previous[$&k] ne 0) and (direction ne previous[$&k])
                let done[$&k] = 1
              else
                let next = code[$&k] + direction
                if (next gt 31) or (next lt -32)
                  let done[$&k] = 1
                  let range_end[$&k] = 1
                else
                  let code[$&k] = next
                  let previous[$&k] = direction
                end
              end
            end
          end
        end
        let k = k + 1
      end
      let step_count = step_count + 1
    end

    * a search still running at the step limit has not found its turn
    let k = 0
    while k lt 3
      if done[$&k] eq 0
        let undecided[$&k] = 1
      end
      let sweep_code[$&k] = code[$&k]
      let k = k + 1
    end

    * thresholds as in mission: switch off, line driven through 50 ohm
    foreach name lo mid hi
      alter vselect_$name dc = 0
      alter rsweep_$name = 50
    end
  else
    let sweep_code = vector(3)*0 + pass_code[$&pass]
    if pass eq 0
      foreach name lo mid hi
        alter vselect_$name dc = 0
        alter rsweep_$name = 50
      end
    end
  end

  let k = 0
  foreach name lo mid hi
    let value = sweep_code[$&k]
    if value lt 0
      let value = value + 64
    end
    let weight = 32
    foreach bit 5 4 3 2 1 0
      let level_voltage = floor(value/weight)*supply
      let value = value - floor(value/weight)*weight
      alter vtrim_{$name}$bit dc = $&level_voltage
      let weight = weight/2
    end
    let k = k + 1
  end
  let bracket = pass_bracket[$&pass]
  let low = vector(3)*0 - bracket
  let high = vector(3)*0 + bracket

  * The line first settles for a period at the middle of the new bracket, because after a jump
  * from the last pass's threshold it is still moving at the next edge and the first decision is wrong.
  let read_time = start + (index - 1)*period + read_delay
  let k = 0
  foreach name lo mid hi
    meas tran tap find v($name) at=$&read_time
    let target = tap + aim[$&k]
    alter vsweep_$name dc = $&target
    let k = k + 1
  end
  let index = index + 1
  let stop_time = start + (index - 1)*period + read_delay
  delete all
  stop when time > $&stop_time
  resume
  let reached = time[length(time) - 1]
  if reached lt stop_time
    let broken = 1
  end

  * each level aims the node at the middle of the bracket, learning the kick offset between
  * the sweep source and the node, and the bracket takes the node voltage found at the sampling edge
  let levels = pass_levels[$&pass]
  let level = 0
  while (level lt levels) and (broken eq 0)
    let read_time = start + (index - 1)*period + read_delay
    let k = 0
    foreach name lo mid hi
      meas tran tap find v($name) at=$&read_time
      let middle[$&k] = (low[$&k] + high[$&k])/2
      let target = tap + middle[$&k] + aim[$&k]
      alter vsweep_$name dc = $&target
      let k = k + 1
    end
    let index = index + 1
    let read_time = start + (index - 1)*period + read_delay
    let edge_time = start + (index - 1)*period - 20p
    delete all
    stop when time > $&read_time
    resume
    let reached = time[length(time) - 1]
    if reached lt read_time
      let broken = 1
      break
    end
    let k = 0
    foreach name lo mid hi
      meas tran decision find v(q_$name) at=$&read_time
      meas tran node find v(data_$name) at=$&edge_time
      meas tran tap find v($name) at=$&edge_time
      let value = node - tap
      let aim[$&k] = aim[$&k] + middle[$&k] - value
      if decision gt half
        if value le low[$&k]
          let conflicts = conflicts + 1
        end
        if value lt high[$&k]
          let high[$&k] = value
        end
      else
        if value ge high[$&k]
          let conflicts = conflicts + 1
        end
        if value gt low[$&k]
          let low[$&k] = value
        end
      end
      let k = k + 1
    end
    let level = level + 1
  end

  * a bound that never moved leaves the threshold outside the bracket
  let k = 0
  while k lt 3
    if (low[$&k] le -bracket) or (high[$&k] ge bracket)
      let clipped = clipped + 1
    end
    let value = (low[$&k] + high[$&k])/2
    if pass eq 0
      let untrimmed[$&k] = value
    end
    if pass eq 1
      let boundary[$&k] = value
    end
    if pass eq 2
      let range_low[$&k] = value
    end
    if pass eq 3
      let range_high[$&k] = value
    end
    if pass eq search_pass
      let residual[$&k] = value
      let width[$&k] = high[$&k] - low[$&k]
      if width[$&k] gt worst_width
        let worst_width = width[$&k]
      end
    end
    let k = k + 1
  end
  let pass = pass + 1
end

* figures, none from a transient that stopped short
if broken eq 1
  echo "aborted = 1"
  quit
end
let worst = 0
let end_count = 0
let unfinished = 0
let k = 0
foreach name lo mid hi
  let value = untrimmed[$&k]*1e3
  echo "untrimmed_{$name}_mv = $&value"
  let value = start_code[$&k]
  echo "start_code_{$name} = $&value"
  let value = code[$&k]
  echo "code_{$name} = $&value"
  let value = residual[$&k]*1e3
  echo "residual_{$name}_mv = $&value"
  let value = kick[$&k]*1e3
  echo "kick_{$name}_mv = $&value"
  let value = (range_high[$&k] - range_low[$&k])/63*1e3
  echo "step_{$name}_mv = $&value"
  let value = (untrimmed[$&k] - boundary[$&k])*1e3
  echo "boundary_step_{$name}_mv = $&value"
  let value = (untrimmed[$&k] - boundary[$&k])/(range_high[$&k] - range_low[$&k])*63
  echo "boundary_ratio_{$name} = $&value"
  let value = range_low[$&k]*1e3
  echo "range_low_{$name}_mv = $&value"
  let value = range_high[$&k]*1e3
  echo "range_high_{$name}_mv = $&value"
  let value = -range_low[$&k]
  if range_high[$&k] lt value
    let value = range_high[$&k]
  end
  if value lt range_margin
    let range_margin = value
  end
  let value = value*1e3
  echo "range_margin_{$name}_mv = $&value"
  let value = 31 - code[$&k]
  if code[$&k] + 32 lt value
    let value = code[$&k] + 32
  end
  echo "range_margin_{$name}_codes = $&value"
  let value = range_end[$&k]
  echo "range_end_{$name} = $&value"
  if abs(residual[$&k]) gt worst
    let worst = abs(residual[$&k])
  end
  let end_count = end_count + range_end[$&k]
  let unfinished = unfinished + undecided[$&k]
  let k = k + 1
end
let worst = worst*1e3
let range_margin = range_margin*1e3
let worst_width = worst_width*1e3
echo "residual_mv = $&worst"
echo "range_margin_mv = $&range_margin"
echo "range_ends = $&end_count"
echo "searches_undecided = $&unfinished"
echo "search_steps = $&step_count"
echo "sweep_width_mv = $&worst_width"
echo "sweep_conflicts = $&conflicts"
echo "sweeps_clipped = $&clipped"
.endc

.end
