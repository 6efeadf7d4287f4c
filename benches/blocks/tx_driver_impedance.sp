tx_driver source resistance at the bump, through pad_esd
.param vdd=1.2 vdd_tx=1.2 near=10m

Vsupply vddt 0 {vdd_tx}
Vhigh high 0 {vdd_tx}
Vlow low 0 0
Venable enable 0 {vdd_tx}

* launch: bump at mid-rail, where a series-terminated edge starts
Xup_mid high enable core_up_mid vddt 0 tx_driver
Xup_mid_pad bump_up_mid core_up_mid vddt 0 pad_esd
Vup_mid bump_up_mid 0 {vdd_tx/2}
Xdown_mid low enable core_down_mid vddt 0 tx_driver
Xdown_mid_pad bump_down_mid core_down_mid vddt 0 pad_esd
Vdown_mid bump_down_mid 0 {vdd_tx/2}

* settled: bump beside the rail, where the reflection from the open far end returns
Xup_rail high enable core_up_rail vddt 0 tx_driver
Xup_rail_pad bump_up_rail core_up_rail vddt 0 pad_esd
Vup_rail bump_up_rail 0 {vdd_tx-near}
Xdown_rail low enable core_down_rail vddt 0 tx_driver
Xdown_rail_pad bump_down_rail core_down_rail vddt 0 pad_esd
Vdown_rail bump_down_rail 0 {near}

* disabled, bump at mid-rail: what the calibration switch must overcome
Xoff high low core_off vddt 0 tx_driver
Xoff_pad bump_off core_off vddt 0 pad_esd
Voff bump_off 0 {vdd_tx/2}

.control
op
let r_up_mid_ohm = (v(vddt) - v(bump_up_mid)) / abs(i(vup_mid))
let r_down_mid_ohm = v(bump_down_mid) / abs(i(vdown_mid))
let r_up_rail_ohm = (v(vddt) - v(bump_up_rail)) / abs(i(vup_rail))
let r_down_rail_ohm = v(bump_down_rail) / abs(i(vdown_rail))
print r_up_mid_ohm r_down_mid_ohm r_up_rail_ohm r_down_rail_ohm
let r_out_ohm = r_up_mid_ohm
print r_out_ohm
let r_out_ohm = r_down_mid_ohm
print r_out_ohm
let r_out_ohm = r_up_rail_ohm
print r_out_ohm
let r_out_ohm = r_down_rail_ohm
print r_out_ohm
let off_current_na = 1e9*abs(i(voff))
print off_current_na
.endc
