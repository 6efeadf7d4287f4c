rx_calswitch settling of the data node onto each tap, and its load when off

.csparam supply={vdd}
.include $ROOT/benches/channel/channel.spice
.include $ROOT/cells/parents/rx_flash.spice

Vsupply vdd 0 {vdd}
Vtransmit vdd_transmit 0 {vdd_tx}
Vground vss 0 0

* the data driver holds the line high, then every driver of the port goes to high impedance at 20 ns
Vdata data_bit vss {vdd_tx}
Venable enable vss PWL(0 {vdd_tx} 20n {vdd_tx} 20.05n 0)
Xdriver data_bit enable tx_core vdd_transmit vss tx_driver
Xtx_pad tx_pad tx_core vdd_transmit vss pad_esd
Xneighbour_a vss enable na_core vdd_transmit vss tx_driver
Xneighbour_a_pad na_pad na_core vdd_transmit vss pad_esd
Xneighbour_b vss enable nb_core vdd_transmit vss tx_driver
Xneighbour_b_pad nb_pad nb_core vdd_transmit vss pad_esd
Xchannel na_pad tx_pad nb_pad fa_pad rx_pad fb_pad vss channel
Xfa_pad fa_pad fa_core vdd vss pad_esd
Xfb_pad fb_pad fb_core vdd vss pad_esd
Xrx_pad rx_pad data_core vdd vss pad_esd
Vprobe data_core data DC 0 AC 1

* the data node carries the four flashes, their clocks parked low
Xladder vdd vss lo mid hi rx_ladder
Xflash_i data lo mid hi vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ i_lo i_lob i_mid i_midb i_hi i_hib vdd vss rx_flash
Xflash_q data lo mid hi vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ q_lo q_lob q_mid q_midb q_hi q_hib vdd vss rx_flash
Xflash_ib data lo mid hi vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ ib_lo ib_lob ib_mid ib_midb ib_hi ib_hib vdd vss rx_flash
Xflash_qb data lo mid hi vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ qb_lo qb_lob qb_mid qb_midb qb_hi qb_hib vdd vss rx_flash

* one select at a time for 200 ns each, lo first from the high line
Vselect_lo select_lo_source vss PWL(0 0 20.5n 0 20.55n {vdd} 220.5n {vdd} 220.55n 0)
Rselect_lo select_lo_source sel_lo 1k
Vselect_mid select_mid_source vss PWL(0 0 220.6n 0 220.65n {vdd} 420.6n {vdd} 420.65n 0)
Rselect_mid select_mid_source sel_mid 1k
Vselect_hi select_hi_source vss PWL(0 0 420.7n 0 420.75n {vdd} 620.7n {vdd} 620.75n 0)
Rselect_hi select_hi_source sel_hi 1k
Vswitch_meter data switch_data 0
Xswitch switch_data lo mid hi sel_lo sel_mid sel_hi vdd vss rx_calswitch

.control
set num_threads=1
option klu

* off state: load and leakage on the data node with the line held high
op
let off_leakage_na = abs(i(Vswitch_meter))*1e9
echo "off_leakage_na = $&off_leakage_na"
ac lin 1 100meg 100meg
let off_cap_ff = imag(i(Vswitch_meter)/v(data))/(2*pi*100e6)*1e15
echo "off_cap_ff = $&off_cap_ff"

tran 50p 621n
meas tran lo_before find v(lo) at=20n
meas tran mid_before find v(mid) at=20n
meas tran hi_before find v(hi) at=20n
meas tran lo_data find v(data) at=220.4n
meas tran lo_tap find v(lo) at=220.4n
meas tran mid_data find v(data) at=420.5n
meas tran mid_tap find v(mid) at=420.5n
meas tran hi_data find v(data) at=620.6n
meas tran hi_tap find v(hi) at=620.6n
let settle_lo_mv = abs(lo_data - lo_tap)*1e3
let settle_mid_mv = abs(mid_data - mid_tap)*1e3
let settle_hi_mv = abs(hi_data - hi_tap)*1e3
let tap_lo_mv = abs(lo_tap - lo_before)*1e3
let tap_mid_mv = abs(mid_tap - mid_before)*1e3
let tap_hi_mv = abs(hi_tap - hi_before)*1e3
echo "settle_lo_mv = $&settle_lo_mv"
echo "settle_mid_mv = $&settle_mid_mv"
echo "settle_hi_mv = $&settle_hi_mv"
echo "tap_lo_mv = $&tap_lo_mv"
echo "tap_mid_mv = $&tap_mid_mv"
echo "tap_hi_mv = $&tap_hi_mv"
let settle_mv = settle_lo_mv
if settle_mid_mv gt settle_mv
  let settle_mv = settle_mid_mv
end
if settle_hi_mv gt settle_mv
  let settle_mv = settle_hi_mv
end
let tap_pull_mv = tap_lo_mv
if tap_mid_mv gt tap_pull_mv
  let tap_pull_mv = tap_mid_mv
end
if tap_hi_mv gt tap_pull_mv
  let tap_pull_mv = tap_hi_mv
end
echo "settle_mv = $&settle_mv"
echo "tap_pull_mv = $&tap_pull_mv"
.endc
