* one lane: transmit slice, data and clock channels with their neighbours' far pads, receive slice
.subckt lane b0 b1 b2 b3 clk250 clk250b clk500 clk500b clk1g clk1gb
+ neighbour_a neighbour_b clock_neighbour_a clock_neighbour_b hold rst cal
+ i_lo0 i_lo1 i_mid0 i_mid1 i_hi0 i_hi1 q_lo0 q_lo1 q_mid0 q_mid1 q_hi0 q_hi1
+ ib_lo0 ib_lo1 ib_mid0 ib_mid1 ib_hi0 ib_hi1 qb_lo0 qb_lo1 qb_mid0 qb_mid1 qb_hi0 qb_hi1
+ vdd_tx vdd_tx_clock vdd vdd_clock vss

Xtx b0 b1 b2 b3 clk250 clk250b clk500 clk500b clk1g clk1gb tx_data tx_clock vdd_tx vdd_tx_clock vss tx_slice

Xdata_channel neighbour_a tx_data neighbour_b far_a rx_data far_b vss channel
Xclock_channel clock_neighbour_a tx_clock clock_neighbour_b clock_far_a rx_clock clock_far_b vss channel

* neighbours end in receive pads like this one
Xfar_a far_a far_a_core vdd vss pad_esd
Xfar_b far_b far_b_core vdd vss pad_esd
Xclock_far_a clock_far_a clock_far_a_core vdd vss pad_esd
Xclock_far_b clock_far_b clock_far_b_core vdd vss pad_esd

Xrx rx_data rx_clock hold rst cal
+ i_lo0 i_lo1 i_mid0 i_mid1 i_hi0 i_hi1 q_lo0 q_lo1 q_mid0 q_mid1 q_hi0 q_hi1
+ ib_lo0 ib_lo1 ib_mid0 ib_mid1 ib_hi0 ib_hi1 qb_lo0 qb_lo1 qb_mid0 qb_mid1 qb_hi0 qb_hi1
+ vdd vdd_clock vss rx_slice
.ends lane
