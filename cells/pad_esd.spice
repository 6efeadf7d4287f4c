* stub until the schematic lands
.subckt pad_esd pad core vdd vss
.ends
