* receive slice: pads, ladder, clock receiver, quadrature divider, four flashes, two dividers, twelve demuxes
.subckt rx_slice data_pad clock_pad hold rst cal
+ i_lo0 i_lo1 i_mid0 i_mid1 i_hi0 i_hi1 q_lo0 q_lo1 q_mid0 q_mid1 q_hi0 q_hi1
+ ib_lo0 ib_lo1 ib_mid0 ib_mid1 ib_hi0 ib_hi1 qb_lo0 qb_lo1 qb_mid0 qb_mid1 qb_hi0 qb_hi1
+ vdd vdd_clock vss

* pads and thresholds
Xdata_pad data_pad data vdd vss pad_esd
Xclock_pad clock_pad clock vdd_clock vss pad_esd
Xladder vdd vss lo mid hi rx_ladder

* clock path
Xclkrx clock mid hold ck ckb vdd_clock vss rx_clkrx
Xqdiv ck ckb rst phase_i phase_q phase_ib phase_qb vdd vss rx_qdiv
Xdiv_i phase_i rst capture_i0 capture_i1 vdd vss rx_div2
Xdiv_ib phase_ib rst capture_ib0 capture_ib1 vdd vss rx_div2
* dummy dividers, so that the four phases carry equal loads
Xdiv_q phase_q rst dummy_q0 dummy_q1 vdd vss rx_div2
Xdiv_qb phase_qb rst dummy_qb0 dummy_qb1 vdd vss rx_div2

* flashes at the centre trim code
Xflash_i data lo mid hi phase_i cal vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ flash_i_lo flash_i_lob flash_i_mid flash_i_midb flash_i_hi flash_i_hib vdd vss rx_flash
Xflash_q data lo mid hi phase_q cal vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ flash_q_lo flash_q_lob flash_q_mid flash_q_midb flash_q_hi flash_q_hib vdd vss rx_flash
Xflash_ib data lo mid hi phase_ib cal vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ flash_ib_lo flash_ib_lob flash_ib_mid flash_ib_midb flash_ib_hi flash_ib_hib vdd vss rx_flash
Xflash_qb data lo mid hi phase_qb cal vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ flash_qb_lo flash_qb_lob flash_qb_mid flash_qb_midb flash_qb_hi flash_qb_hib vdd vss rx_flash

* demuxes: I and Q are taken on the divider clocked by IB, IB and QB on the one clocked by I
Xdemux_i_lo flash_i_lo capture_ib0 capture_ib1 i_lo0 i_lo1 vdd vss rx_demux2
Xdemux_i_mid flash_i_mid capture_ib0 capture_ib1 i_mid0 i_mid1 vdd vss rx_demux2
Xdemux_i_hi flash_i_hi capture_ib0 capture_ib1 i_hi0 i_hi1 vdd vss rx_demux2
Xdemux_q_lo flash_q_lo capture_ib0 capture_ib1 q_lo0 q_lo1 vdd vss rx_demux2
Xdemux_q_mid flash_q_mid capture_ib0 capture_ib1 q_mid0 q_mid1 vdd vss rx_demux2
Xdemux_q_hi flash_q_hi capture_ib0 capture_ib1 q_hi0 q_hi1 vdd vss rx_demux2
Xdemux_ib_lo flash_ib_lo capture_i0 capture_i1 ib_lo0 ib_lo1 vdd vss rx_demux2
Xdemux_ib_mid flash_ib_mid capture_i0 capture_i1 ib_mid0 ib_mid1 vdd vss rx_demux2
Xdemux_ib_hi flash_ib_hi capture_i0 capture_i1 ib_hi0 ib_hi1 vdd vss rx_demux2
Xdemux_qb_lo flash_qb_lo capture_i0 capture_i1 qb_lo0 qb_lo1 vdd vss rx_demux2
Xdemux_qb_mid flash_qb_mid capture_i0 capture_i1 qb_mid0 qb_mid1 vdd vss rx_demux2
Xdemux_qb_hi flash_qb_hi capture_i0 capture_i1 qb_hi0 qb_hi1 vdd vss rx_demux2
.ends rx_slice
