* stub until the schematic lands
.subckt rx_ladder vdd vss lo mid hi
.ends
