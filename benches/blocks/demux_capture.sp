rx_demux2 capture of the I and Q comparators on the divider clocked by IB

.include $ROOT/cells/parents/rx_clock.spice

.param small=10m
.param large=300m
.param edge=50p
.param clock_start=3n
.param data_start=5n

Vsupply vdd 0 {vdd}
Vground vss 0 0

* forwarded clock, stopped low until clock_start, into the port's clock pad
Vclock clock_source vss PULSE(0 {vdd_tx} {clock_start} {edge} {edge} {500p-edge} 1n)
Rclock clock_source clock_pad 50

* divider reset released and reference tie held while the clock is stopped
Vreset reset_source vss PWL(0 {vdd} 1n {vdd} {1n+edge} 0)
Rreset reset_source rst 1k
Vhold hold_source vss PWL(0 {vdd} {clock_start+4n} {vdd} {clock_start+4n+edge} 0)
Rhold hold_source hold 1k

* clock path
Xladder vdd vss lo mid hi rx_ladder
Xclock clock_pad hold rst ck ckb vdd vss rx_clock
Xqdiv ck ckb rst phase_i phase_q phase_ib phase_qb vdd vss rx_qdiv
Xdiv_i phase_i rst capture_i0 capture_i1 vdd vss rx_div2
Xdiv_ib phase_ib rst capture_ib0 capture_ib1 vdd vss rx_div2
Xload_q phase_q vdd vss rx_div2_load
Xload_qb phase_qb vdd vss rx_div2_load
Xdemux_clock_ib capture_ib0 capture_ib1 capture_ib0b capture_ib1b vdd vss rx_demux_clock
Cw1 phase_i vss 20f
Cw2 phase_q vss 20f
Cw3 phase_ib vss 20f
Cw4 phase_qb vss 20f
Cw5 capture_ib0 vss 15f
Cw6 capture_ib1 vss 15f
Cw15 capture_ib0b vss 15f
Cw16 capture_ib1b vss 15f

* IB and QB demuxes left out: their clock gates, complement cell and route on the I divider
Cw7 capture_i0 vss 30f
Cw8 capture_i1 vss 30f

* data is centred on vdd/2, where the ladder places its middle tap
* each level is held 2 ns and changes 750 ps before the I edge, so the comparator inputs settle before a 10 mV decision
* sequence of I and Q: +L -L +S -S +S -S +L -L +L -L +S -S +L
Vcentre centre vss {vdd/2}
Vdata data_source centre PWL(0 {large} 1975p {large} 2025p {-large} 3975p {-large} 4025p {small}
+ 5975p {small} 6025p {-small} 7975p {-small} 8025p {small} 9975p {small} 10025p {-small}
+ 11975p {-small} 12025p {large} 13975p {large} 14025p {-large} 15975p {-large} 16025p {large}
+ 17975p {large} 18025p {-large} 19975p {-large} 20025p {small} 21975p {small} 22025p {-small}
+ 23975p {-small} 24025p {large}) td={data_start}
Rdata data_source data 50

* flash comparators, centre trim code, mid and hi clocked through the lo cell as in rx_flash
Xcomparator_i_mid data mid vss vss vss vss vss vss matched_i decision_i decision_ib_unused vdd vss rx_comparator_mid
Xcomparator_q_mid data mid vss vss vss vss vss vss matched_q decision_q decision_qb_unused vdd vss rx_comparator_mid
Xcomparator_i_lo data lo vss vss vss vss vss vss phase_i matched_i flash_i_lo flash_i_lob vdd vss rx_comparator_lo
Xcomparator_i_hi data hi vss vss vss vss vss vss matched_i flash_i_hi flash_i_hib vdd vss rx_comparator_hi
Xcomparator_q_lo data lo vss vss vss vss vss vss phase_q matched_q flash_q_lo flash_q_lob vdd vss rx_comparator_lo
Xcomparator_q_hi data hi vss vss vss vss vss vss matched_q flash_q_hi flash_q_hib vdd vss rx_comparator_hi
Xcomparator_ib_lo data lo vss vss vss vss vss vss phase_ib matched_ib flash_ib_lo flash_ib_lob vdd vss rx_comparator_lo
Xcomparator_ib_mid data mid vss vss vss vss vss vss matched_ib flash_ib_mid flash_ib_midb vdd vss rx_comparator_mid
Xcomparator_ib_hi data hi vss vss vss vss vss vss matched_ib flash_ib_hi flash_ib_hib vdd vss rx_comparator_hi
Xcomparator_qb_lo data lo vss vss vss vss vss vss phase_qb matched_qb flash_qb_lo flash_qb_lob vdd vss rx_comparator_lo
Xcomparator_qb_mid data mid vss vss vss vss vss vss matched_qb flash_qb_mid flash_qb_midb vdd vss rx_comparator_mid
Xcomparator_qb_hi data hi vss vss vss vss vss vss matched_qb flash_qb_hi flash_qb_hib vdd vss rx_comparator_hi

* demuxes on the divider clocked by IB
Xdemux_i_mid decision_i capture_ib0 capture_ib0b capture_ib1 capture_ib1b i_mid0 i_mid1 vdd vss rx_demux2
Xdemux_q_mid decision_q capture_ib0 capture_ib0b capture_ib1 capture_ib1b q_mid0 q_mid1 vdd vss rx_demux2
Xdemux_i_lo flash_i_lo capture_ib0 capture_ib0b capture_ib1 capture_ib1b i_lo0 i_lo1 vdd vss rx_demux2
Xdemux_i_hi flash_i_hi capture_ib0 capture_ib0b capture_ib1 capture_ib1b i_hi0 i_hi1 vdd vss rx_demux2
Xdemux_q_lo flash_q_lo capture_ib0 capture_ib0b capture_ib1 capture_ib1b q_lo0 q_lo1 vdd vss rx_demux2
Xdemux_q_hi flash_q_hi capture_ib0 capture_ib0b capture_ib1 capture_ib1b q_hi0 q_hi1 vdd vss rx_demux2

* retiming flop inputs and routes
XMload0n load0 i_mid0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMload0p load0 i_mid0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMload1n load1 i_mid1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMload1p load1 i_mid1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMload2n load2 q_mid0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMload2p load2 q_mid0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMload3n load3 q_mid1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMload3p load3 q_mid1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
Cw9 i_mid0 vss 10f
Cw10 i_mid1 vss 10f
Cw11 q_mid0 vss 10f
Cw12 q_mid1 vss 10f
Cw13 decision_i vss 5f
Cw14 decision_q vss 5f

.control
set num_threads=1
option klu

* place the data around the first I edge
tran 10p 5n
let full = v(vdd)[0]
let half = 0.5*full
meas tran first_i when v(phase_i)=$&half rise=1
let start = first_i - 750e-12
alterparam data_start = $&start
reset
tran 5p 30n 0 10p

let full = v(vdd)[0]
let half = 0.5*full
let settled_high = 0.9*full
let settled_low = 0.1*full
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1
compose small_input values 0 0 1 1 1 1 0 0 0 0 1 1 0
let setup_ps = 1e6
let hold_ps = 1e6
let errors = 0

foreach side i q
  let setup_side = 1e6
  let hold_side = 1e6
  let k = 2
  while k lt 12
    let count = k + 1
    meas tran sample when v(phase_$side)=$&half rise=$&count
    meas tran edge0 when v(capture_ib0)=$&half rise=1 td=$&sample
    meas tran edge1 when v(capture_ib1)=$&half rise=1 td=$&sample
    let on_second = edge1 lt edge0
    let taken = edge0 + on_second*(edge1 - edge0)

    let settle = 0
    let change = 0
    if expected[k] eq 1
      meas tran settle when v(decision_$side)=$&settled_high rise=1 td=$&sample
      meas tran change when v(decision_$side)=$&settled_high fall=1 td=$&taken
    else
      meas tran settle when v(decision_$side)=$&settled_low fall=1 td=$&sample
      meas tran change when v(decision_$side)=$&settled_low rise=1 td=$&taken
    end
    if settle le sample
      let settle = taken + 1e-9
    end
    if change le taken
      let change = taken
    end
    let setup_here = 1e12*(taken - settle)
    let hold_here = 1e12*(change - taken)
    if small_input[k] eq 1
      if setup_here lt setup_side
        let setup_side = setup_here
      end
    end
    if small_input[k+1] eq 0
      if hold_here lt hold_side
        let hold_side = hold_here
      end
    end

    * each bit must hold from 500 ps after its edge to the next edge of the same half, 4 ns on
    let look = taken + 2e-9
    let held_from = taken + 0.5e-9
    let held_to = taken + 4e-9
    if held_to gt 29.9e-9
      let held_to = 29.9e-9
    end
    let captured = -full
    let held_high = 2*full
    let held_low = -full
    if on_second eq 1
      meas tran captured find v({$side}_mid1) at=$&look
      meas tran held_high max v({$side}_mid1) from=$&held_from to=$&held_to
      meas tran held_low min v({$side}_mid1) from=$&held_from to=$&held_to
    else
      meas tran captured find v({$side}_mid0) at=$&look
      meas tran held_high max v({$side}_mid0) from=$&held_from to=$&held_to
      meas tran held_low min v({$side}_mid0) from=$&held_from to=$&held_to
    end
    let wrong = abs(captured - expected[k]*full) gt 0.1*full
    let wrong = wrong + (held_high - expected[k]*full gt 0.1*full) + (expected[k]*full - held_low gt 0.1*full)
    let errors = errors + (wrong gt 0)
    let k = k + 1
  end
  let setup_{$side}_ps = setup_side
  let hold_{$side}_ps = hold_side
  if setup_side lt setup_ps
    let setup_ps = setup_side
  end
  if hold_side lt hold_ps
    let hold_ps = hold_side
  end
end

print setup_i_ps setup_q_ps hold_i_ps hold_q_ps
print setup_ps hold_ps errors
.endc

.end
