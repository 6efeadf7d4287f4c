* stub until the schematic lands
.subckt rx_comparator_lo in ref cal trim5 trim4 trim3 trim2 trim1 trim0 clk q qb vdd vss
.ends
