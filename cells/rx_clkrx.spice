* stub until the schematic lands
.subckt rx_clkrx in mid hold out outb vdd vss
.ends
