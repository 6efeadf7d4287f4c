rx_div2_load against the divider's clock input on the four phases of rx_qdiv

.param edge=50p

Vsupply vdd 0 {vdd}
Vground vss 0 0

* spine clock through its route resistance, divider reset released with the clock stopped
Vck ck_source vss PULSE(0 {vdd} 4n {edge} {edge} {500p-edge} 1n)
Rck ck_source ck 100
Vckb ckb_source vss PULSE({vdd} 0 4n {edge} {edge} {500p-edge} 1n)
Rckb ckb_source ckb 100
Vreset reset_source vss PWL(0 {vdd} 2n {vdd} {2n+edge} 0)
Rreset reset_source rst 1k
Xqdiv ck ckb rst phase_i phase_q phase_ib phase_qb vdd vss rx_qdiv

* each phase carries its flash clock inputs and route, then a meter in front of the cell under test
Cflash_i phase_i vss 118f
Cflash_q phase_q vss 118f
Cflash_ib phase_ib vss 118f
Cflash_qb phase_qb vss 118f
Cw1 phase_i vss 15f
Cw2 phase_q vss 15f
Cw3 phase_ib vss 15f
Cw4 phase_qb vss 15f
Vmeter_i phase_i input_i 0
Vmeter_q phase_q input_q 0
Vmeter_ib phase_ib input_ib 0
Vmeter_qb phase_qb input_qb 0
Xdiv_i input_i rst capture_i0 capture_i1 vdd vss rx_div2
Xdiv_ib input_ib rst capture_ib0 capture_ib1 vdd vss rx_div2
Xload_q input_q vdd vss rx_div2_load
Xload_qb input_qb vdd vss rx_div2_load

* divider outputs carry their complement cells, six demuxes' clock gates and routes
Xdemux_clock_i capture_i0 capture_i1 capture_i0b capture_i1b vdd vss rx_demux_clock
Xdemux_clock_ib capture_ib0 capture_ib1 capture_ib0b capture_ib1b vdd vss rx_demux_clock
Cw5 capture_i0 vss 23f
Cw6 capture_i1 vss 23f
Cw7 capture_ib0 vss 23f
Cw8 capture_ib1 vss 23f
Cw9 capture_i0b vss 23f
Cw10 capture_i1b vss 23f
Cw11 capture_ib0b vss 23f
Cw12 capture_ib1b vss 23f

.control
set num_threads=1

* the load cell's own output switches in a few ps, so the step is held to 2 ps to integrate its Miller charge
tran 1p 15n 0 2p

* charge into each cell over two rising and two falling phase edges after 10 ns
let full = v(vdd)[0]
let half = 0.5*full
let loads = vector(8)
let index = 0
foreach phase i q ib qb
  let rise_ff = 0
  let fall_ff = 0
  let n = 1
  while n le 2
    let rise_charge = 0
    let fall_charge = 0
    meas tran rise_at when v(phase_$phase)=$&half rise=$&n td=10n
    meas tran fall_at when v(phase_$phase)=$&half fall=$&n td=10n
    let from = rise_at - 400e-12
    let to = rise_at + 600e-12
    meas tran rise_charge integ i(vmeter_$phase) from=$&from to=$&to
    let from = fall_at - 400e-12
    let to = fall_at + 600e-12
    meas tran fall_charge integ i(vmeter_$phase) from=$&from to=$&to
    let rise_ff = rise_ff + 0.5e15*rise_charge/full
    let fall_ff = fall_ff - 0.5e15*fall_charge/full
    let n = n + 1
  end
  let rise_{$phase}_ff = rise_ff
  let fall_{$phase}_ff = fall_ff
  let loads[index] = rise_ff
  let loads[index + 1] = fall_ff
  let index = index + 2
end

* worst spread of the four cells, rising and falling edges apart
let rises = vector(4)
let falls = vector(4)
let k = 0
while k lt 4
  let rises[k] = loads[2*k]
  let falls[k] = loads[2*k + 1]
  let k = k + 1
end
let spread_rise = 100*(vecmax(rises) - vecmin(rises))/vecmax(rises)
let spread_fall = 100*(vecmax(falls) - vecmin(falls))/vecmax(falls)
let mismatch_pct = spread_rise
if spread_fall gt mismatch_pct
  let mismatch_pct = spread_fall
end
if vecmin(rises) le 0
  let mismatch_pct = 100
end
if vecmin(falls) le 0
  let mismatch_pct = 100
end
print rise_i_ff rise_q_ff rise_ib_ff rise_qb_ff
print fall_i_ff fall_q_ff fall_ib_ff fall_qb_ff
print mismatch_pct
.endc

.end
