* stub until the schematic lands
.subckt tx_driver a pad vdd vss
.ends
