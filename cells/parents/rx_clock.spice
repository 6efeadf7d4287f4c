* port clock: clock pad, clock receiver and the ck/ckb spine past sixteen lanes, tapped at this lane
.subckt rx_clock clock_pad hold rst ck ckb vdd vss

Xpad clock_pad clock vdd vss pad_esd
Xclkrx clock hold spine_ck0 spine_ckb0 vdd vss rx_clkrx

* spine wire, estimated: 800 um of 2 um metal 3 in four sections of 8 ohm and 40 fF
Xwire_ck1 spine_ck0 spine_ck1 Rparasitic R=8
Xcap_ck1 spine_ck1 vss cparasitic C=40f
Xwire_ck2 spine_ck1 spine_ck2 Rparasitic R=8
Xcap_ck2 spine_ck2 vss cparasitic C=40f
Xwire_ck3 spine_ck2 spine_ck3 Rparasitic R=8
Xcap_ck3 spine_ck3 vss cparasitic C=40f
Xwire_ck4 spine_ck3 ck Rparasitic R=8
Xcap_ck4 ck vss cparasitic C=40f
Xwire_ckb1 spine_ckb0 spine_ckb1 Rparasitic R=8
Xcap_ckb1 spine_ckb1 vss cparasitic C=40f
Xwire_ckb2 spine_ckb1 spine_ckb2 Rparasitic R=8
Xcap_ckb2 spine_ckb2 vss cparasitic C=40f
Xwire_ckb3 spine_ckb2 spine_ckb3 Rparasitic R=8
Xcap_ckb3 spine_ckb3 vss cparasitic C=40f
Xwire_ckb4 spine_ckb3 ckb Rparasitic R=8
Xcap_ckb4 ckb vss cparasitic C=40f

* the other fifteen lanes, tapped mid-spine, as one divider with m = 15
* they leave reset with this lane, and each phase carries fifteen times a lane's
* three comparator clocks, divider input and phase wire (about 135 fF, from the divider energy of qdiv_phase)
Xothers spine_ck2 spine_ckb2 rst others_i others_q others_ib others_qb vdd vss rx_qdiv m=15
Xload_i others_i vss cparasitic C=2p
Xload_q others_q vss cparasitic C=2p
Xload_ib others_ib vss cparasitic C=2p
Xload_qb others_qb vss cparasitic C=2p
.ends rx_clock
