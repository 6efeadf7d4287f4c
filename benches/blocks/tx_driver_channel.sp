tx_driver through pad_esd and the package channel into an open receive pad
.param vdd=1.2 vdd_tx=1.2
.include ../channel/channel.spice

Vsource_supply vdds 0 {vdd_tx}
Vdriver_supply vddd 0 {vdd_tx}
Vneighbour_supply vddn 0 {vdd_tx}
Vreceive_supply vddr 0 {vdd}

* 4 low, 12 high, 12 low, 8 x 10, PRBS7 (x^7+x^6+1, seed 1111111) from 44 ns, 4 low
Vbits bits 0 pwl(
+ 0n 0 4n 0 4.03n {vdd_tx} 16n {vdd_tx} 16.03n 0 28n 0 28.03n {vdd_tx} 29n {vdd_tx} 29.03n 0 30n 0
+ 30.03n {vdd_tx} 31n {vdd_tx} 31.03n 0 32n 0 32.03n {vdd_tx} 33n {vdd_tx} 33.03n 0 34n 0
+ 34.03n {vdd_tx} 35n {vdd_tx} 35.03n 0 36n 0 36.03n {vdd_tx} 37n {vdd_tx} 37.03n 0 38n 0
+ 38.03n {vdd_tx} 39n {vdd_tx} 39.03n 0 40n 0 40.03n {vdd_tx} 41n {vdd_tx} 41.03n 0 42n 0
+ 42.03n {vdd_tx} 43n {vdd_tx} 43.03n 0 44n 0 44.03n {vdd_tx} 51n {vdd_tx} 51.03n 0 57n 0
+ 57.03n {vdd_tx} 58n {vdd_tx} 58.03n 0 63n 0 63.03n {vdd_tx} 65n {vdd_tx} 65.03n 0 69n 0
+ 69.03n {vdd_tx} 70n {vdd_tx} 70.03n 0 71n 0 71.03n {vdd_tx} 72n {vdd_tx} 72.03n 0 75n 0
+ 75.03n {vdd_tx} 79n {vdd_tx} 79.03n 0 81n 0 81.03n {vdd_tx} 82n {vdd_tx} 82.03n 0 85n 0
+ 85.03n {vdd_tx} 86n {vdd_tx} 86.03n 0 87n 0 87.03n {vdd_tx} 89n {vdd_tx} 89.03n 0 91n 0
+ 91.03n {vdd_tx} 94n {vdd_tx} 94.03n 0 95n 0 95.03n {vdd_tx} 96n {vdd_tx} 96.03n 0 97n 0
+ 97.03n {vdd_tx} 98n {vdd_tx} 98.03n 0 100n 0 100.03n {vdd_tx} 105n {vdd_tx} 105.03n 0 106n 0
+ 106.03n {vdd_tx} 107n {vdd_tx} 107.03n 0 111n 0 111.03n {vdd_tx} 114n {vdd_tx} 114.03n 0 117n 0
+ 117.03n {vdd_tx} 118n {vdd_tx} 118.03n 0 120n 0 120.03n {vdd_tx} 121n {vdd_tx} 121.03n 0 123n 0
+ 123.03n {vdd_tx} 125n {vdd_tx} 125.03n 0 126n 0 126.03n {vdd_tx} 128n {vdd_tx} 128.03n 0 129n 0
+ 129.03n {vdd_tx} 130n {vdd_tx} 130.03n 0 131n 0 131.03n {vdd_tx} 133n {vdd_tx} 133.03n 0 134n 0
+ 134.03n {vdd_tx} 138n {vdd_tx} 138.03n 0 139n 0 139.03n {vdd_tx} 141n {vdd_tx} 141.03n 0 144n 0
+ 144.03n {vdd_tx} 146n {vdd_tx} 146.03n 0 147n 0 147.03n {vdd_tx} 148n {vdd_tx} 148.03n 0 150n 0
+ 150.03n {vdd_tx} 151n {vdd_tx} 151.03n 0 152n 0 152.03n {vdd_tx} 155n {vdd_tx} 155.03n 0 156n 0
+ 156.03n {vdd_tx} 159n {vdd_tx} 159.03n 0 161n 0 161.03n {vdd_tx} 163n {vdd_tx} 163.03n 0 165n 0
+ 165.03n {vdd_tx} 166n {vdd_tx} 166.03n 0 167n 0 167.03n {vdd_tx} 168n {vdd_tx} 168.03n 0 169n 0
+ 169.03n {vdd_tx} 170n {vdd_tx} 170.03n 0 175n 0)

* two gates, the second sized as the tx_mux2 output stage
Xsource_p1 bits_b bits vdds vdds sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xsource_n1 bits_b bits 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xsource_p2 a bits_b vdds vdds sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xsource_n2 a bits_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xwire_a a 0 cparasitic c=2f

Xdut a vddd tx_core vddd 0 tx_driver
Xtx_pad tx_pad tx_core vddd 0 pad_esd

* quiet neighbours, held low by their own drivers
Xneighbour_a 0 vddn na_core vddn 0 tx_driver
Xneighbour_a_pad na_pad na_core vddn 0 pad_esd
Xneighbour_b 0 vddn nb_core vddn 0 tx_driver
Xneighbour_b_pad nb_pad nb_core vddn 0 pad_esd

Xchannel na_pad tx_pad nb_pad fa_pad rx_pad fb_pad 0 channel

* receive pads, each loaded by twelve comparator inputs and their wiring, about 110 fF (estimate)
Xrx_pad rx_pad rx_core vddr 0 pad_esd
Xrx_load rx_core 0 cparasitic c=110f
Xfa_pad fa_pad fa_core vddr 0 pad_esd
Xfa_load fa_core 0 cparasitic c=110f
Xfb_pad fb_pad fb_core vddr 0 pad_esd
Xfb_load fb_core 0 cparasitic c=110f

.tran 5p 176n

* levels after twelve equal bits
.meas tran high_v find v(rx_core) at=15.9n
.meas tran low_v find v(rx_core) at=27.9n
.meas tran swing_pct param='100*(high_v-low_v)/vdd_tx'

* driver input to far end, both at half the transmit supply
.meas tran delay_rise trig v(a) val='vdd_tx/2' rise=1 targ v(rx_core) val='vdd_tx/2' rise=1
.meas tran delay_fall trig v(a) val='vdd_tx/2' fall=1 targ v(rx_core) val='vdd_tx/2' fall=1
.meas tran delay_ps param='0.5e12*(delay_rise+delay_fall)'
.meas tran skew_ps param='1e12*(delay_rise-delay_fall)'

* one high bit of the clock pattern at the far end
.meas tran high_bit trig v(rx_core) val='vdd_tx/2' rise=4 targ v(rx_core) val='vdd_tx/2' fall=4
.meas tran duty_error_ps param='1e12*(high_bit-1n)'

.meas tran rise_20_80 trig v(rx_core) val='0.2*vdd_tx' rise=1 targ v(rx_core) val='0.8*vdd_tx' rise=1
.meas tran rise_ps param='1e12*rise_20_80'
.meas tran fall_80_20 trig v(rx_core) val='0.8*vdd_tx' fall=1 targ v(rx_core) val='0.2*vdd_tx' fall=1
.meas tran fall_ps param='1e12*fall_80_20'

* driver supply charge over the 127 PRBS bits
.meas tran charge integ i(vdriver_supply) from=44n to=171n
.meas tran energy_pj_per_bit param='-1e12*charge*vdd_tx/127'
