* stub until the schematic lands
.subckt tx_mux2 d0 d1 clk clkb y vdd vss
.ends
