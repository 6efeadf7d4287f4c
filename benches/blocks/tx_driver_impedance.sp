tx_driver source resistance at the bump, through pad_esd
.param vdd=1.2 vdd_tx=1.2 near=10m

Vsupply vddt 0 {vdd_tx}
Vhigh high 0 {vdd_tx}
Vlow low 0 0

* launch: bump at mid-rail, where a series-terminated edge starts
Xup_mid high core_up_mid vddt 0 tx_driver
Xup_mid_pad bump_up_mid core_up_mid vddt 0 pad_esd
Vup_mid bump_up_mid 0 {vdd_tx/2}
Xdown_mid low core_down_mid vddt 0 tx_driver
Xdown_mid_pad bump_down_mid core_down_mid vddt 0 pad_esd
Vdown_mid bump_down_mid 0 {vdd_tx/2}

* settled: bump beside the rail, where the reflection from the open far end returns
Xup_rail high core_up_rail vddt 0 tx_driver
Xup_rail_pad bump_up_rail core_up_rail vddt 0 pad_esd
Vup_rail bump_up_rail 0 {vdd_tx-near}
Xdown_rail low core_down_rail vddt 0 tx_driver
Xdown_rail_pad bump_down_rail core_down_rail vddt 0 pad_esd
Vdown_rail bump_down_rail 0 {near}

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
.endc
