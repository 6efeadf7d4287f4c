* stub until the schematic lands
.subckt rx_div2 ck rst p0 p1 vdd vss
.ends
