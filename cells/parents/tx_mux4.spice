.subckt tx_mux4 b0 b1 b2 b3 clk250 clk250b clk500 clk500b y vdd vss
* b0 leaves first, then b1, b2 and b3, starting 3 ns after the launching clk250 edge
* clk500 may lag clk250 by about 60 ps at most, because xout closes its d1 latch as xodd changes
xeven b0 b2 clk250 clk250b even vdd vss tx_mux2
xodd b1 b3 clk250 clk250b odd vdd vss tx_mux2
xout even odd clk500 clk500b y vdd vss tx_mux2
.ends
