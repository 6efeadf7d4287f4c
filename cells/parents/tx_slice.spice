* transmit slice: data mux, driver and pad, and the forwarded clock through a mux replica
.subckt tx_slice b0 b1 b2 b3 clk250 clk250b clk500 clk500b clk1g clk1gb en data_pad clock_pad vdd_data vdd_clock vss

* data, driven only once calibrated is high
Xmux b0 b1 b2 b3 clk250 clk250b clk500 clk500b mux_out vdd_data vss tx_mux4
Xdriver mux_out en data_core vdd_data vss tx_driver
Xpad data_pad data_core vdd_data vss pad_esd

* forwarded clock, with the last mux stage as replica so that clock and data share its delay
* d0 is tied low so that the pad rests low while clk1g is stopped low after a whole cycle
Xreplica vss vdd_clock clk1g clk1gb clock_mux vdd_clock vss tx_mux2
Xclock_driver clock_mux vdd_clock clock_core vdd_clock vss tx_driver
Xclock_pad clock_pad clock_core vdd_clock vss pad_esd
.ends tx_slice
