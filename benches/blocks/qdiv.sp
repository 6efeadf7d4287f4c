rx_qdiv behind the port clock, each phase loaded as in the receive slice: settled quadrature and high times

* rx_qdiv comes from the configuration, schematic or extracted, so it is never included here
.include $ROOT/cells/pad_esd.spice
.include $ROOT/cells/rx_clkrx.spice
.include $ROOT/cells/rx_ladder.spice
.include $ROOT/cells/rx_comparator_lo.spice
.include $ROOT/cells/rx_comparator_mid.spice
.include $ROOT/cells/rx_comparator_hi.spice
.include $ROOT/cells/rx_div2.spice
.include $ROOT/cells/rx_div2_load.spice
.include $ROOT/cells/rx_demux_clock.spice
.include $ROOT/cells/parents/rx_clock.spice
.include $ROOT/cells/parents/rx_flash.spice

* port clock, this lane's divider and the lane's loads each on their own supply
vsupply vdd 0 {vdd}
vsupply_divider vdd_divider 0 {vdd}
vsupply_lane vdd_lane 0 {vdd}
vground vss 0 0

* The clock input rests at half of vdd_tx until 0.75 ns, so that the operating point leaves the
* receiver's reference where a long run would settle it, and starts with a high pulse of half width
* so that the reference ripple starts centred on that mean. 40 ps edges behind 50 ohm, rounded to
* about 150 ps into the clock pad.
vclock clock_pulse 0 PULSE(0 {vdd_tx} 0.75n 40p 40p 460p 1n)
vlevel clock_source clock_pulse PWL(0 {vdd_tx/2} 0.75n {vdd_tx/2} 0.79n {-vdd_tx/2} 1n {-vdd_tx/2} 1.04n 0)
rclock clock_source clock_mid 50
cclock clock_mid 0 0.6p
rpad clock_mid clock_pad 50

* hold low throughout, divider reset released at 2.85 ns
vhold hold_source 0 0
rhold hold_source hold 200
vreset reset_source 0 PWL(0 {vdd} 2.85n {vdd} 2.89n 0)
rreset reset_source rst 200

xclock clock_pad hold rst ck ckb vdd vss rx_clock

xdut ck ckb rst i q ib qb vdd_divider vss rx_qdiv

* phase routes (estimate)
xwire_i i phase_i Rparasitic R=10
xcap_i phase_i vss cparasitic C=15f
xwire_q q phase_q Rparasitic R=10
xcap_q phase_q vss cparasitic C=15f
xwire_ib ib phase_ib Rparasitic R=10
xcap_ib phase_ib vss cparasitic C=15f
xwire_qb qb phase_qb Rparasitic R=10
xcap_qb phase_qb vss cparasitic C=15f

* received data parked between the lo and mid taps, through the driver's 50 ohm and the data pad
vdata data_source 0 {0.4*vdd}
rdata data_source data_pad 50
xdata_pad data_pad data vdd_lane vss pad_esd
xwire_data data data_flash Rparasitic R=3
xcap_data data_flash vss cparasitic C=20f

* taps from the lane's own ladder and routes
xladder vdd_lane vss lo_ladder mid_ladder hi_ladder rx_ladder
xwire_lo lo_ladder lo Rparasitic R=20
xcap_lo lo vss cparasitic C=12f
xwire_mid mid_ladder mid Rparasitic R=20
xcap_mid mid vss cparasitic C=12f
xwire_hi hi_ladder hi Rparasitic R=20
xcap_hi hi vss cparasitic C=12f

* one flash a phase, trim code 0
xflash_i data_flash lo mid hi phase_i vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ i_lo i_lob i_mid i_midb i_hi i_hib vdd_lane vss rx_flash
xflash_q data_flash lo mid hi phase_q vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ q_lo q_lob q_mid q_midb q_hi q_hib vdd_lane vss rx_flash
xflash_ib data_flash lo mid hi phase_ib vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ib_lo ib_lob ib_mid ib_midb ib_hi ib_hib vdd_lane vss rx_flash
xflash_qb data_flash lo mid hi phase_qb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ qb_lo qb_lob qb_mid qb_midb qb_hi qb_hib vdd_lane vss rx_flash

* capture dividers on I and IB, the divider's input stage alone on Q and QB
xdiv_i phase_i rst capture_i0 capture_i1 vdd_lane vss rx_div2
xdiv_ib phase_ib rst capture_ib0 capture_ib1 vdd_lane vss rx_div2
xload_q phase_q vdd_lane vss rx_div2_load
xload_qb phase_qb vdd_lane vss rx_div2_load

* The twelve demuxes are left off. On the capture clocks they move no phase edge by as much as
* 0.01 ps at typical, and they would add half again to the CPU time.
xdemux_clock_i capture_i0 capture_i1 capture_i0b capture_i1b vdd_lane vss rx_demux_clock
xdemux_clock_ib capture_ib0 capture_ib1 capture_ib0b capture_ib1b vdd_lane vss rx_demux_clock
xcap_capture_i0 capture_i0 vss cparasitic C=15f
xcap_capture_i1 capture_i1 vss cparasitic C=15f
xcap_capture_i0b capture_i0b vss cparasitic C=15f
xcap_capture_i1b capture_i1b vss cparasitic C=15f
xcap_capture_ib0 capture_ib0 vss cparasitic C=15f
xcap_capture_ib1 capture_ib1 vss cparasitic C=15f
xcap_capture_ib0b capture_ib0b vss cparasitic C=15f
xcap_capture_ib1b capture_ib1b vss cparasitic C=15f

.control
set num_threads=1
option klu reltol=3e-3
tran 5p 12.5n 0 10p

meas tran supply avg v(vdd) from=0.1n to=0.5n
let vmid = supply/2

* three periods from 5 ns, which leaves out the first period after reset (1 ps off at fast)
* A failed measure keeps the value it had, so each starts at -1 and a missed edge is counted.
let periods = 3
let start = 5n
let missed = 0
let worst = 0
let high_worst = 0
let gaps = vector(4)*0
let highs = vector(4)*0
let k = 0
while k lt periods
  let t_i = -1
  let t_q = -1
  let t_ib = -1
  let t_qb = -1
  let t_next = -1
  let f_i = -1
  let f_q = -1
  let f_ib = -1
  let f_qb = -1
  meas tran t_i when v(i)=$&vmid rise=1 from=$&start
  meas tran t_q when v(q)=$&vmid rise=1 from=$&t_i
  meas tran t_ib when v(ib)=$&vmid rise=1 from=$&t_q
  meas tran t_qb when v(qb)=$&vmid rise=1 from=$&t_ib
  meas tran t_next when v(i)=$&vmid rise=1 from=$&t_qb
  meas tran f_i when v(i)=$&vmid fall=1 from=$&t_i
  meas tran f_q when v(q)=$&vmid fall=1 from=$&t_q
  meas tran f_ib when v(ib)=$&vmid fall=1 from=$&t_ib
  meas tran f_qb when v(qb)=$&vmid fall=1 from=$&t_qb
  let missed = missed + (t_i lt 0) + (t_q lt 0) + (t_ib lt 0) + (t_qb lt 0) + (t_next lt 0)
  let missed = missed + (f_i lt 0) + (f_q lt 0) + (f_ib lt 0) + (f_qb lt 0)

  let gap = vector(4)
  let gap[0] = t_q - t_i
  let gap[1] = t_ib - t_q
  let gap[2] = t_qb - t_ib
  let gap[3] = t_next - t_qb
  let high = vector(4)
  let high[0] = f_i - t_i
  let high[1] = f_q - t_q
  let high[2] = f_ib - t_ib
  let high[3] = f_qb - t_qb
  if vecmax(abs(gap - 0.5n)) gt worst
    let worst = vecmax(abs(gap - 0.5n))
  end
  if vecmax(abs(high - 1n)) gt high_worst
    let high_worst = vecmax(abs(high - 1n))
  end
  let gaps = gaps + gap/periods
  let highs = highs + high/periods
  let start = t_next - 0.1n
  let k = k + 1
end

let error_ps = worst*1e12
let high_error_ps = high_worst*1e12
let i_to_q_ps = gaps[0]*1e12
let q_to_ib_ps = gaps[1]*1e12
let ib_to_qb_ps = gaps[2]*1e12
let qb_to_i_ps = gaps[3]*1e12
let high_i_ps = highs[0]*1e12
let high_q_ps = highs[1]*1e12
let high_ib_ps = highs[2]*1e12
let high_qb_ps = highs[3]*1e12
if missed eq 0
  echo "error_ps = $&error_ps"
  echo "high_error_ps = $&high_error_ps"
  echo "i_to_q_ps = $&i_to_q_ps"
  echo "q_to_ib_ps = $&q_to_ib_ps"
  echo "ib_to_qb_ps = $&ib_to_qb_ps"
  echo "qb_to_i_ps = $&qb_to_i_ps"
  echo "high_i_ps = $&high_i_ps"
  echo "high_q_ps = $&high_q_ps"
  echo "high_ib_ps = $&high_ib_ps"
  echo "high_qb_ps = $&high_qb_ps"
else
  echo "$&missed phase edges missing, no figure"
end
.endc

.end
