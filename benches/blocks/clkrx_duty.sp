rx_clkrx duty error at 1 GHz with a received clock edge

vsupply vdd 0 {vdd}
vground vss 0 0

* mid tap stand-in with the ladder's current and decoupling
xmid_top vdd mid vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xmid_bottom mid vss vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xmid_cap mid vss cap_cmim w=30e-6 l=30e-6 m=1

* forwarded clock, 40 ps edges behind 50 ohm, rounded by two RC sections to about 150 ps
vclock clock_source 0 PULSE(0 {vdd_tx} 1n 40p 40p 460p 1n)
rclock clock_source clock_mid 50
cclock clock_mid 0 0.6p
rpad clock_mid in 50
cpad in 0 0.4p

* hold released at 20 ns, as the sequencer does once the clock runs
vhold hold_source 0 PWL(0 {vdd} 20n {vdd} 20.04n 0)
rhold hold_source hold 200

xdut in mid hold ck ckb vdd vss rx_clkrx

* next stage: the quadrature divider, running, with its phase loads
xdivider ck ckb vss i q ib qb vdd vss rx_qdiv
Cw1 ck vss 10f
Cw2 ckb vss 10f
cphase_i i vss 60f
cphase_q q vss 60f
cphase_ib ib vss 60f
cphase_qb qb vss 60f

.control
set num_threads=1
tran 5p 160n

meas tran supply avg v(vdd) from=1n to=2n
meas tran supply_tx max v(in) from=100n to=102n
let vmid = supply/2
let vlow = 0.1*supply_tx
let vhigh = 0.9*supply_tx

* ck starts low, so rising and falling edge k belong to the same cycle
let worst = 0
let k = 150
while k lt 158
  meas tran rise_time when v(ck)=$&vmid rise=$&k
  meas tran fall_time when v(ck)=$&vmid fall=$&k
  let error = abs(fall_time - rise_time - 0.5n)
  if error gt worst
    let worst = error
  end
  let k = k + 1
end

meas tran edge_start when v(in)=$&vlow rise=150
meas tran edge_end when v(in)=$&vhigh rise=150
let vin_mid = supply_tx/2
meas tran in_cross when v(in)=$&vin_mid rise=150
meas tran out_cross when v(ck)=$&vmid rise=150

let duty_error_ps = worst*1e12
let edge_ps = (edge_end - edge_start)*1e12
let delay_ps = (out_cross - in_cross)*1e12
echo "duty_error_ps = $&duty_error_ps"
echo "edge_ps = $&edge_ps"
echo "delay_ps = $&delay_ps"
.endc

.end
