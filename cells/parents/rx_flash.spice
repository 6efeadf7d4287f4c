* one phase of the flash: the three comparators of one clock phase on the received data node
.subckt rx_flash in lo mid hi clk
+ trim_lo5 trim_lo4 trim_lo3 trim_lo2 trim_lo1 trim_lo0
+ trim_mid5 trim_mid4 trim_mid3 trim_mid2 trim_mid1 trim_mid0
+ trim_hi5 trim_hi4 trim_hi3 trim_hi2 trim_hi1 trim_hi0
+ q_lo qb_lo q_mid qb_mid q_hi qb_hi vdd vss
* mid and hi are clocked through the lo cell's transmission gate, which matches its clock inverter
Xlo in lo trim_lo5 trim_lo4 trim_lo3 trim_lo2 trim_lo1 trim_lo0 clk clk_matched q_lo qb_lo vdd vss rx_comparator_lo
Xmid in mid trim_mid5 trim_mid4 trim_mid3 trim_mid2 trim_mid1 trim_mid0 clk_matched q_mid qb_mid vdd vss rx_comparator_mid
Xhi in hi trim_hi5 trim_hi4 trim_hi3 trim_hi2 trim_hi1 trim_hi0 clk_matched q_hi qb_hi vdd vss rx_comparator_hi

* wire estimates: data, clock and tap lines along the three comparators
Cw1 in vss 4f
Cw2 clk vss 2f
Cw6 clk_matched vss 2f
Cw3 lo vss 2f
Cw4 mid vss 2f
Cw5 hi vss 2f
.ends rx_flash
