rx_clkrx with the forwarded clock stopped low for 300 ns and restarted

vsupply vdd 0 {vdd}
vground vss 0 0

* mid tap stand-in with the ladder's current and decoupling
xmid_top vdd mid vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xmid_bottom mid vss vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xmid_cap mid vss cap_cmim w=30e-6 l=30e-6 m=1

* 29 cycles, stopped low from 29.5 ns, 14 cycles again from 331 ns
vclock clock_first 0 PULSE(0 {vdd_tx} 1n 40p 40p 460p 1n 29)
vrestart clock_source clock_first PULSE(0 {vdd_tx} 331n 40p 40p 460p 1n 14)
rclock clock_source clock_mid 50
cclock clock_mid 0 0.6p
rpad clock_mid in 50
cpad in 0 0.4p

* hold low until 200 ns into the stop, released 9 ns after the restart
vhold hold_source 0 PWL(0 0 230n 0 230.04n {vdd} 340n {vdd} 340.04n 0)
rhold hold_source hold 200

xdut in mid hold ck ckb vdd vss rx_clkrx

xdivider ck ckb vss i q ib qb vdd vss rx_qdiv
Cw1 ck vss 10f
Cw2 ckb vss 10f
cphase_i i vss 60f
cphase_q q vss 60f
cphase_ib ib vss 60f
cphase_qb qb vss 60f

.control
set num_threads=1
tran 5p 346n

meas tran supply avg v(vdd) from=1n to=2n
meas tran supply_tx max v(in) from=10n to=12n
let vmid = supply/2
let vin_mid = supply_tx/2
meas tran reference_v find v(xdut.ref) at=229n
meas tran input_v find v(in) at=229n

* crossings counted on the simulation grid
let ck_high = v(ck) gt vmid
let ckb_high = v(ckb) gt vmid
let in_high = v(in) gt vin_mid
let n = length(ck_high)
let stopped = (time gt 31n) * (time lt 331n)
let restarted_in = (time gt 330.5n) * (time lt 341.7n)
let restarted_out = (time gt 330.5n) * (time lt 342.2n)
let ck_changes = abs(ck_high[1,n-1] - ck_high[0,n-2])
let ckb_changes = abs(ckb_high[1,n-1] - ckb_high[0,n-2])
let in_changes = abs(in_high[1,n-1] - in_high[0,n-2])
let stop_edges = (ck_changes + ckb_changes) * stopped[1,n-1]
let input_edges = in_changes * restarted_in[1,n-1]
let output_edges = ck_changes * restarted_out[1,n-1]
let false_edges = mean(stop_edges)*length(stop_edges)
let edges_in = mean(input_edges)*length(input_edges)
let edges_out = mean(output_edges)*length(output_edges)

* the first input edge after the restart must be answered within 600 ps
meas tran first_in when v(in)=$&vin_mid rise=1 from=330.5n
let first_end = first_in + 0.6n
meas tran first_out max v(ck) from=$&first_in to=$&first_end
let missed_edges = abs(edges_in - edges_out) + (first_out lt vmid)
let stop_margin_mv = (reference_v - input_v)*1000

echo "false_edges = $&false_edges"
echo "missed_edges = $&missed_edges"
echo "input_edges = $&edges_in"
echo "stop_margin_mv = $&stop_margin_mv"
.endc

.end
