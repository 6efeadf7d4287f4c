pad_esd capacitance at mid-rail on the receive and the transmit supply
.param vdd=1.2 vdd_tx=1.2

Vreceive vdd_rx 0 {vdd}
Vtransmit vdd_txs 0 {vdd_tx}

* 50 ohm probe biased at mid-rail, core side open
Vprobe_rx probe_rx 0 dc {vdd/2} ac 1
Rprobe_rx probe_rx pad_rx 50
Xrx pad_rx core_rx vdd_rx 0 pad_esd

Vprobe_tx probe_tx 0 dc {vdd_tx/2} ac 1
Rprobe_tx probe_tx pad_tx 50
Xtx pad_tx core_tx vdd_txs 0 pad_esd

.control
ac lin 9 100meg 900meg
let y_rx = (v(probe_rx) - v(pad_rx)) / 50 / v(pad_rx)
let y_tx = (v(probe_tx) - v(pad_tx)) / 50 / v(pad_tx)
let c_rx = 1e15 * imag(y_rx) / (2 * pi * frequency)
let c_tx = 1e15 * imag(y_tx) / (2 * pi * frequency)
meas ac cap_ff find c_rx at=500e6
meas ac cap_ff find c_tx at=500e6
meas ac cap_100mhz_ff find c_rx at=100e6
.endc
