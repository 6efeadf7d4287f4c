* one lane: transmit slice, data and clock channels with their neighbours' far pads, port clock, receive slice
.subckt lane b0 b1 b2 b3 clk250 clk250b clk500 clk500b clk1g clk1gb en
+ neighbour_a neighbour_b clock_neighbour_a clock_neighbour_b hold rst sel_lo sel_mid sel_hi
+ trim_i_lo5 trim_i_lo4 trim_i_lo3 trim_i_lo2 trim_i_lo1 trim_i_lo0 trim_i_mid5 trim_i_mid4 trim_i_mid3 trim_i_mid2 trim_i_mid1 trim_i_mid0
+ trim_i_hi5 trim_i_hi4 trim_i_hi3 trim_i_hi2 trim_i_hi1 trim_i_hi0 trim_q_lo5 trim_q_lo4 trim_q_lo3 trim_q_lo2 trim_q_lo1 trim_q_lo0
+ trim_q_mid5 trim_q_mid4 trim_q_mid3 trim_q_mid2 trim_q_mid1 trim_q_mid0 trim_q_hi5 trim_q_hi4 trim_q_hi3 trim_q_hi2 trim_q_hi1 trim_q_hi0
+ trim_ib_lo5 trim_ib_lo4 trim_ib_lo3 trim_ib_lo2 trim_ib_lo1 trim_ib_lo0 trim_ib_mid5 trim_ib_mid4 trim_ib_mid3 trim_ib_mid2 trim_ib_mid1 trim_ib_mid0
+ trim_ib_hi5 trim_ib_hi4 trim_ib_hi3 trim_ib_hi2 trim_ib_hi1 trim_ib_hi0 trim_qb_lo5 trim_qb_lo4 trim_qb_lo3 trim_qb_lo2 trim_qb_lo1 trim_qb_lo0
+ trim_qb_mid5 trim_qb_mid4 trim_qb_mid3 trim_qb_mid2 trim_qb_mid1 trim_qb_mid0 trim_qb_hi5 trim_qb_hi4 trim_qb_hi3 trim_qb_hi2 trim_qb_hi1 trim_qb_hi0
+ vdd_tx vdd_tx_clock vdd vdd_clock vss

Xtx b0 b1 b2 b3 clk250 clk250b clk500 clk500b clk1g clk1gb en tx_data tx_clock vdd_tx vdd_tx_clock vss tx_slice

Xdata_channel neighbour_a tx_data neighbour_b far_a rx_data far_b vss channel
Xclock_channel clock_neighbour_a tx_clock clock_neighbour_b clock_far_a rx_clock clock_far_b vss channel

* neighbours end in receive pads like this one
Xfar_a far_a far_a_core vdd vss pad_esd
Xfar_b far_b far_b_core vdd vss pad_esd
Xclock_far_a clock_far_a clock_far_a_core vdd vss pad_esd
Xclock_far_b clock_far_b clock_far_b_core vdd vss pad_esd

* the port's clock receiver and spine, shared by sixteen lanes
Xclock rx_clock hold rst ck ckb vdd_clock vss rx_clock

Xrx rx_data ck ckb rst sel_lo sel_mid sel_hi
+ trim_i_lo5 trim_i_lo4 trim_i_lo3 trim_i_lo2 trim_i_lo1 trim_i_lo0 trim_i_mid5 trim_i_mid4 trim_i_mid3 trim_i_mid2 trim_i_mid1 trim_i_mid0
+ trim_i_hi5 trim_i_hi4 trim_i_hi3 trim_i_hi2 trim_i_hi1 trim_i_hi0 trim_q_lo5 trim_q_lo4 trim_q_lo3 trim_q_lo2 trim_q_lo1 trim_q_lo0
+ trim_q_mid5 trim_q_mid4 trim_q_mid3 trim_q_mid2 trim_q_mid1 trim_q_mid0 trim_q_hi5 trim_q_hi4 trim_q_hi3 trim_q_hi2 trim_q_hi1 trim_q_hi0
+ trim_ib_lo5 trim_ib_lo4 trim_ib_lo3 trim_ib_lo2 trim_ib_lo1 trim_ib_lo0 trim_ib_mid5 trim_ib_mid4 trim_ib_mid3 trim_ib_mid2 trim_ib_mid1 trim_ib_mid0
+ trim_ib_hi5 trim_ib_hi4 trim_ib_hi3 trim_ib_hi2 trim_ib_hi1 trim_ib_hi0 trim_qb_lo5 trim_qb_lo4 trim_qb_lo3 trim_qb_lo2 trim_qb_lo1 trim_qb_lo0
+ trim_qb_mid5 trim_qb_mid4 trim_qb_mid3 trim_qb_mid2 trim_qb_mid1 trim_qb_mid0 trim_qb_hi5 trim_qb_hi4 trim_qb_hi3 trim_qb_hi2 trim_qb_hi1 trim_qb_hi0
+ vdd vdd_clock vss rx_slice
.ends lane
