tx_mux4 duty error, clock-to-y delay and PRBS7 pattern at 1 Gb/s

.include $ROOT/cells/parents/tx_mux4.spice

vsupply vdd 0 {vdd_tx}
vground vss 0 0

* the muxes alone on a supply of their own, so that their energy is read apart from the drivers
vsupply_mux vdd_mux 0 {vdd_tx}

* bench clocks, 40 ps edges behind 200 ohm
vclk250 clk250s 0 PULSE(0 {vdd_tx} 1n 40p 40p 1.96n 4n)
vclk250b clk250bs 0 PULSE({vdd_tx} 0 1n 40p 40p 1.96n 4n)
vclk500 clk500s 0 PULSE(0 {vdd_tx} 1n 40p 40p 0.96n 2n)
vclk500b clk500bs 0 PULSE({vdd_tx} 0 1n 40p 40p 0.96n 2n)
vclk1g clk1gs 0 PULSE(0 {vdd_tx} 1n 40p 40p 0.46n 1n)
vclk1gb clk1gbs 0 PULSE({vdd_tx} 0 1n 40p 40p 0.46n 1n)
rclk250 clk250s clk250 200
rclk250b clk250bs clk250b 200
rclk500 clk500s clk500 200
rclk500b clk500bs clk500b 200
rclk1g clk1gs clk1g 200
rclk1gb clk1gbs clk1gb 200

* PRBS7 words, launched 150 ps after each rising clk250 edge, b0 first
vb0 b0s 0 PWL(
+ 0 0 1.15n 0 1.19n {vdd_tx} 9.15n {vdd_tx} 9.19n 0 21.15n 0
+ 21.19n {vdd_tx} 25.15n {vdd_tx} 25.19n 0 33.15n 0 33.19n {vdd_tx} 37.15n {vdd_tx}
+ 37.19n 0 45.15n 0 45.19n {vdd_tx} 53.15n {vdd_tx} 53.19n 0 57.15n 0
+ 57.19n {vdd_tx} 65.15n {vdd_tx} 65.19n 0 69.15n 0 69.19n {vdd_tx} 73.15n {vdd_tx}
+ 73.19n 0 77.15n 0 77.19n {vdd_tx} 85.15n {vdd_tx} 85.19n 0 89.15n 0
+ 89.19n {vdd_tx} 105.15n {vdd_tx} 105.19n 0 109.15n 0 109.19n {vdd_tx} 117.15n {vdd_tx}
+ 117.19n 0)
vb1 b1s 0 PWL(
+ 0 0 1.15n 0 1.19n {vdd_tx} 9.15n {vdd_tx} 9.19n 0 13.15n 0
+ 13.19n {vdd_tx} 17.15n {vdd_tx} 17.19n 0 25.15n 0 25.19n {vdd_tx} 29.15n {vdd_tx}
+ 29.19n 0 33.15n 0 33.19n {vdd_tx} 45.15n {vdd_tx} 45.19n 0 49.15n 0
+ 49.19n {vdd_tx} 61.15n {vdd_tx} 61.19n 0 69.15n 0 69.19n {vdd_tx} 77.15n {vdd_tx}
+ 77.19n 0 85.15n 0 85.19n {vdd_tx} 89.15n {vdd_tx} 89.19n 0 93.15n 0
+ 93.19n {vdd_tx} 97.15n {vdd_tx} 97.19n 0 101.15n 0 101.19n {vdd_tx} 105.15n {vdd_tx}
+ 105.19n 0 109.15n 0 109.19n {vdd_tx})
vb2 b2s 0 PWL(
+ 0 0 1.15n 0 1.19n {vdd_tx} 9.15n {vdd_tx} 9.19n 0 33.15n 0
+ 33.19n {vdd_tx} 37.15n {vdd_tx} 37.19n 0 57.15n 0 57.19n {vdd_tx} 65.15n {vdd_tx}
+ 65.19n 0 81.15n 0 81.19n {vdd_tx} 85.15n {vdd_tx} 85.19n 0 89.15n 0
+ 89.19n {vdd_tx} 93.15n {vdd_tx} 93.19n 0 105.15n 0 105.19n {vdd_tx} 121.15n {vdd_tx}
+ 121.19n 0)
vb3 b3s 0 PWL(
+ 0 0 1.15n 0 1.19n {vdd_tx} 5.15n {vdd_tx} 5.19n 0 17.15n 0
+ 17.19n {vdd_tx} 21.15n {vdd_tx} 21.19n 0 25.15n 0 25.19n {vdd_tx} 33.15n {vdd_tx}
+ 33.19n 0 41.15n 0 41.19n {vdd_tx} 53.15n {vdd_tx} 53.19n 0 57.15n 0
+ 57.19n {vdd_tx} 61.15n {vdd_tx} 61.19n 0 65.15n 0 65.19n {vdd_tx} 69.15n {vdd_tx}
+ 69.19n 0 77.15n 0 77.19n {vdd_tx} 97.15n {vdd_tx} 97.19n 0 101.15n 0
+ 101.19n {vdd_tx} 105.15n {vdd_tx} 105.19n 0 121.15n 0 121.19n {vdd_tx})
rb0 b0s b0 200
rb1 b1s b1 200
rb2 b2s b2 200
rb3 b3s b3 200

* data path, loaded by the driver and a 50 ohm line
xmux b0 b1 b2 b3 clk250 clk250b clk500 clk500b y vdd_mux vss tx_mux4
xdriver y vdd pad vdd vss tx_driver
rline pad vss 50
cpad pad vss 200f

* forwarded clock replica
xreplica vss vdd_mux clk1g clk1gb yclk vdd_mux vss tx_mux2
xclkdriver yclk vdd clkpad vdd vss tx_driver
rclkline clkpad vss 50
cclkpad clkpad vss 200f

.control
set num_threads=1
option klu
tran 10p 134n

meas tran vsupply avg v(vdd) from=1n to=2n
let vmid = vsupply/2
let vlow = 0.1*vsupply
let vhigh = 0.9*vsupply
meas tran tclk when v(clk500)=$&vmid rise=1
compose pattern values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1
+ 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1
+ 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0
+ 0 1 1 0 0 1 0 1 0 1 0 1
let nbits = length(pattern)

* y crossings, one at each bit boundary where the pattern changes
let previous = 0
let tlast = 0
let worst = 0
let delaysum = 0
let delaycount = 0
let i = 0
while i lt nbits
  let bit = pattern[i]
  if bit ne previous
    let tstart = tclk + (3 + i)*1n
    let from = tstart - 0.4n
    let to = tstart + 0.6n
    meas tran tcross when v(y)=$&vmid cross=1 from=$&from to=$&to
    let delaysum = delaysum + tcross - tstart
    let delaycount = delaycount + 1
    if tlast gt 0
      let interval = tcross - tlast
      let units = floor(interval/1n + 0.5)
      let error = abs(interval - units*1n)
      if error gt worst
        let worst = error
      end
    end
    let tlast = tcross
  end
  let previous = bit
  let i = i + 1
end
let delay = delaysum/delaycount

* bits read mid-UI, and y held near its rail over the middle 60 % of each UI
let errors = 0
let glitches = 0
let i = 0
while i lt nbits
  let at = tclk + (3.5 + i)*1n + delay
  meas tran ysample find v(y) at=$&at
  let read = ysample gt vmid
  let errors = errors + abs(read - pattern[i])
  let from = at - 0.3n
  let to = at + 0.3n
  meas tran ymax max v(y) from=$&from to=$&to
  meas tran ymin min v(y) from=$&from to=$&to
  if pattern[i] gt 0
    let glitches = glitches + (ymin lt vhigh)
  else
    let glitches = glitches + (ymax gt vlow)
  end
  let i = i + 1
end

* forwarded clock replica, 20 edges from 20 ns
meas tran tclk1 when v(clk1g)=$&vmid rise=1
let rlast = 0
let rworst = 0
let rsum = 0
let k = 0
while k lt 20
  let tedge = tclk1 + 19n + k*0.5n
  let to = tedge + 0.45n
  meas tran rcross when v(yclk)=$&vmid cross=1 from=$&tedge to=$&to
  let rsum = rsum + rcross - tedge
  if rlast gt 0
    let error = abs(rcross - rlast - 0.5n)
    if error gt rworst
      let rworst = error
    end
  end
  let rlast = rcross
  let k = k + 1
end
meas tran rmax max v(yclk) from=20n to=30n
meas tran rmin min v(yclk) from=20n to=30n

* mux energy per bit, data mux and clock replica together
let energy_start = tclk + 3n
let energy_stop = energy_start + 120n
meas tran mux_charge integ i(vsupply_mux) from=$&energy_start to=$&energy_stop
let mux_pj_per_bit = -1e12*mux_charge*vsupply/120

let duty_error_ps = worst*1e12
let delay_ps = delay*1e12
let replica_delay_ps = rsum/20*1e12
let replica_duty_error_ps = rworst*1e12
let replica_swing_v = rmax - rmin
echo "duty_error_ps = $&duty_error_ps"
echo "delay_ps = $&delay_ps"
echo "errors = $&errors"
echo "glitches = $&glitches"
echo "transitions = $&delaycount"
echo "replica_delay_ps = $&replica_delay_ps"
echo "replica_duty_error_ps = $&replica_duty_error_ps"
echo "replica_swing_v = $&replica_swing_v"
echo "mux_pj_per_bit = $&mux_pj_per_bit"
.endc

.end
