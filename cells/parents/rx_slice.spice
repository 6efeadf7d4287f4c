* receive slice of one lane: data pad, ladder, calibration switch, divider, four flashes, two capture dividers with their clock complements, twelve demuxes
* the demux outputs stay inside, probed by name, because ngspice loses a port of a subckt that has a hundred
.subckt rx_slice data_pad ck ckb rst sel_lo sel_mid sel_hi
+ trim_i_lo5 trim_i_lo4 trim_i_lo3 trim_i_lo2 trim_i_lo1 trim_i_lo0 trim_i_mid5 trim_i_mid4 trim_i_mid3 trim_i_mid2 trim_i_mid1 trim_i_mid0
+ trim_i_hi5 trim_i_hi4 trim_i_hi3 trim_i_hi2 trim_i_hi1 trim_i_hi0 trim_q_lo5 trim_q_lo4 trim_q_lo3 trim_q_lo2 trim_q_lo1 trim_q_lo0
+ trim_q_mid5 trim_q_mid4 trim_q_mid3 trim_q_mid2 trim_q_mid1 trim_q_mid0 trim_q_hi5 trim_q_hi4 trim_q_hi3 trim_q_hi2 trim_q_hi1 trim_q_hi0
+ trim_ib_lo5 trim_ib_lo4 trim_ib_lo3 trim_ib_lo2 trim_ib_lo1 trim_ib_lo0 trim_ib_mid5 trim_ib_mid4 trim_ib_mid3 trim_ib_mid2 trim_ib_mid1 trim_ib_mid0
+ trim_ib_hi5 trim_ib_hi4 trim_ib_hi3 trim_ib_hi2 trim_ib_hi1 trim_ib_hi0 trim_qb_lo5 trim_qb_lo4 trim_qb_lo3 trim_qb_lo2 trim_qb_lo1 trim_qb_lo0
+ trim_qb_mid5 trim_qb_mid4 trim_qb_mid3 trim_qb_mid2 trim_qb_mid1 trim_qb_mid0 trim_qb_hi5 trim_qb_hi4 trim_qb_hi3 trim_qb_hi2 trim_qb_hi1 trim_qb_hi0
+ vdd vdd_clock vss

* pad, thresholds and the calibration switch
Xdata_pad data_pad data vdd vss pad_esd
Xladder vdd vss lo_ladder mid_ladder hi_ladder rx_ladder
Xcalswitch data lo mid hi sel_lo sel_mid sel_hi vdd vss rx_calswitch

* routes, estimated: data 150 um from the pad along the four flashes, taps 100 um from the ladder
Xwire_data data data_flash Rparasitic R=3
Xcap_data data_flash vss cparasitic C=20f
Xwire_lo lo_ladder lo Rparasitic R=20
Xcap_lo lo vss cparasitic C=12f
Xwire_mid mid_ladder mid Rparasitic R=20
Xcap_mid mid vss cparasitic C=12f
Xwire_hi hi_ladder hi Rparasitic R=20
Xcap_hi hi vss cparasitic C=12f

* phases from the spine tap, and the capture dividers
* the divider is counted with the port clock, so that a sixteenth of that supply is one lane's share
Xqdiv ck ckb rst phase_i_out phase_q_out phase_ib_out phase_qb_out vdd_clock vss rx_qdiv
Xwire_phase_i phase_i_out phase_i Rparasitic R=10
Xcap_phase_i phase_i vss cparasitic C=15f
Xwire_phase_q phase_q_out phase_q Rparasitic R=10
Xcap_phase_q phase_q vss cparasitic C=15f
Xwire_phase_ib phase_ib_out phase_ib Rparasitic R=10
Xcap_phase_ib phase_ib vss cparasitic C=15f
Xwire_phase_qb phase_qb_out phase_qb Rparasitic R=10
Xcap_phase_qb phase_qb vss cparasitic C=15f
Xdiv_i phase_i rst capture_i0 capture_i1 vdd vss rx_div2
Xdiv_ib phase_ib rst capture_ib0 capture_ib1 vdd vss rx_div2
* Q and QB carry the divider's clock input stage alone, so that the four phases see equal loads
Xload_q phase_q vdd vss rx_div2_load
Xload_qb phase_qb vdd vss rx_div2_load

* capture clock complements, one set a divider, and the routes along six demuxes
Xdemux_clock_i capture_i0 capture_i1 capture_i0b capture_i1b vdd vss rx_demux_clock
Xdemux_clock_ib capture_ib0 capture_ib1 capture_ib0b capture_ib1b vdd vss rx_demux_clock
Xcap_capture_i0 capture_i0 vss cparasitic C=15f
Xcap_capture_i1 capture_i1 vss cparasitic C=15f
Xcap_capture_i0b capture_i0b vss cparasitic C=15f
Xcap_capture_i1b capture_i1b vss cparasitic C=15f
Xcap_capture_ib0 capture_ib0 vss cparasitic C=15f
Xcap_capture_ib1 capture_ib1 vss cparasitic C=15f
Xcap_capture_ib0b capture_ib0b vss cparasitic C=15f
Xcap_capture_ib1b capture_ib1b vss cparasitic C=15f

* flashes
Xflash_i data_flash lo mid hi phase_i
+ trim_i_lo5 trim_i_lo4 trim_i_lo3 trim_i_lo2 trim_i_lo1 trim_i_lo0 trim_i_mid5 trim_i_mid4 trim_i_mid3 trim_i_mid2 trim_i_mid1 trim_i_mid0 trim_i_hi5 trim_i_hi4 trim_i_hi3 trim_i_hi2 trim_i_hi1 trim_i_hi0
+ flash_i_lo flash_i_lob flash_i_mid flash_i_midb flash_i_hi flash_i_hib vdd vss rx_flash
Xflash_q data_flash lo mid hi phase_q
+ trim_q_lo5 trim_q_lo4 trim_q_lo3 trim_q_lo2 trim_q_lo1 trim_q_lo0 trim_q_mid5 trim_q_mid4 trim_q_mid3 trim_q_mid2 trim_q_mid1 trim_q_mid0 trim_q_hi5 trim_q_hi4 trim_q_hi3 trim_q_hi2 trim_q_hi1 trim_q_hi0
+ flash_q_lo flash_q_lob flash_q_mid flash_q_midb flash_q_hi flash_q_hib vdd vss rx_flash
Xflash_ib data_flash lo mid hi phase_ib
+ trim_ib_lo5 trim_ib_lo4 trim_ib_lo3 trim_ib_lo2 trim_ib_lo1 trim_ib_lo0 trim_ib_mid5 trim_ib_mid4 trim_ib_mid3 trim_ib_mid2 trim_ib_mid1 trim_ib_mid0 trim_ib_hi5 trim_ib_hi4 trim_ib_hi3 trim_ib_hi2 trim_ib_hi1 trim_ib_hi0
+ flash_ib_lo flash_ib_lob flash_ib_mid flash_ib_midb flash_ib_hi flash_ib_hib vdd vss rx_flash
Xflash_qb data_flash lo mid hi phase_qb
+ trim_qb_lo5 trim_qb_lo4 trim_qb_lo3 trim_qb_lo2 trim_qb_lo1 trim_qb_lo0 trim_qb_mid5 trim_qb_mid4 trim_qb_mid3 trim_qb_mid2 trim_qb_mid1 trim_qb_mid0 trim_qb_hi5 trim_qb_hi4 trim_qb_hi3 trim_qb_hi2 trim_qb_hi1 trim_qb_hi0
+ flash_qb_lo flash_qb_lob flash_qb_mid flash_qb_midb flash_qb_hi flash_qb_hib vdd vss rx_flash

* demuxes: I and Q are taken on the divider clocked by IB, IB and QB on the one clocked by I
Xdemux_i_lo flash_i_lo capture_ib0 capture_ib0b capture_ib1 capture_ib1b i_lo0 i_lo1 vdd vss rx_demux2
Xdemux_i_mid flash_i_mid capture_ib0 capture_ib0b capture_ib1 capture_ib1b i_mid0 i_mid1 vdd vss rx_demux2
Xdemux_i_hi flash_i_hi capture_ib0 capture_ib0b capture_ib1 capture_ib1b i_hi0 i_hi1 vdd vss rx_demux2
Xdemux_q_lo flash_q_lo capture_ib0 capture_ib0b capture_ib1 capture_ib1b q_lo0 q_lo1 vdd vss rx_demux2
Xdemux_q_mid flash_q_mid capture_ib0 capture_ib0b capture_ib1 capture_ib1b q_mid0 q_mid1 vdd vss rx_demux2
Xdemux_q_hi flash_q_hi capture_ib0 capture_ib0b capture_ib1 capture_ib1b q_hi0 q_hi1 vdd vss rx_demux2
Xdemux_ib_lo flash_ib_lo capture_i0 capture_i0b capture_i1 capture_i1b ib_lo0 ib_lo1 vdd vss rx_demux2
Xdemux_ib_mid flash_ib_mid capture_i0 capture_i0b capture_i1 capture_i1b ib_mid0 ib_mid1 vdd vss rx_demux2
Xdemux_ib_hi flash_ib_hi capture_i0 capture_i0b capture_i1 capture_i1b ib_hi0 ib_hi1 vdd vss rx_demux2
Xdemux_qb_lo flash_qb_lo capture_i0 capture_i0b capture_i1 capture_i1b qb_lo0 qb_lo1 vdd vss rx_demux2
Xdemux_qb_mid flash_qb_mid capture_i0 capture_i0b capture_i1 capture_i1b qb_mid0 qb_mid1 vdd vss rx_demux2
Xdemux_qb_hi flash_qb_hi capture_i0 capture_i0b capture_i1 capture_i1b qb_hi0 qb_hi1 vdd vss rx_demux2
.ends rx_slice
