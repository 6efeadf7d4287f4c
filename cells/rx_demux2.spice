* stub until the schematic lands
.subckt rx_demux2 d p0 p1 q0 q1 vdd vss
.ends
