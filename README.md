# pecrel

pecrel is a die-to-die transmit and receive lane on IHP SG13G2, 1.2 V thin-oxide CMOS, designed at
transistor level. One lane carries 1 Gb/s NRZ, single-ended, over 15 mm of fine-line organic package
trace between a switch core die and its SerDes chiplet. Sixteen data lanes share one forwarded 1 GHz
clock. The receiver samples blindly at twice the bit rate with a three-comparator flash on each of four
500 MHz phases and recovers the phase feed-forward in logic, with no interpolator and no phase loop
(after O. Tyshchenko, Clock and Data Recovery for High-Speed ADC-Based Receivers, chapter 3).

## Block diagram

```
 TX die (vdd_tx)                                  package                 RX die (vdd)
 b0..b3 @ 250 MHz -> tx_mux4 (3 x tx_mux2) -> tx_driver -> pad_esd ==[channel, 15 mm]== pad_esd -+-> 4 x rx_flash (lo, mid, hi)
 clk1g ----------------> tx_mux2 replica -> tx_driver -> pad_esd ==[channel, 15 mm]== pad_esd    |     12 x rx_demux2 -> 24 bits @ 250 MHz
                                                                   rx_clkrx -> rx_qdiv -> I Q IB QB (500 MHz)
                                                                   rx_div2 on I captures IB and QB, rx_div2 on IB captures I and Q
                                                                   rx_ladder (rppd) -> lo mid hi taps
```

Each neighbour of the data and clock lines is driven by its own tx_driver from an independent seeded
pattern.

## Results

Every figure below comes from a schematic simulation (no layout is drawn yet), from the bench named,
with the cells' netlists made from their schematics. The lane figures are those of the last whole
`signoff run` in CI; the block figures come from `signoff sim` runs of each bench at each corner. The lane run is silent: ngspice
devices add no noise in a transient, so 144 error-free bits show that the lane carries data and say
nothing about a low error rate.

| Figure | Typical | Slow | Fast | Limit | Bench |
|---|---|---|---|---|---|
| PRBS7 bit errors through pads and channel | 0 of 144 | 68 of 144 | 0 of 144 | 0 | lane |
| worst sampling margin of the compared bits | 458 ps | 90 ps | 337 ps | 200 ps (stretch) | lane |
| energy per bit, with 1/16 of the clock path | 4.51 pJ | 4.04 pJ | 4.92 pJ | 5 pJ (stretch, typical) | lane |
| quadrature error, forwarded clock through the channel | | 12.6 / 17.8 ps (vdd_tx 1.14 / 1.26 V) | | 25 ps | quadrature |
| clock receiver duty error | 2.0 ps | 4.4 ps | 4.5 ps | 8 ps | clkrx |
| divider phase error behind the clock receiver | 8.9 ps | 19.7 ps | 2.3 ps | 25 ps | qdiv |
| driver source resistance at the bump | 48.3 to 50.4 ohm | 52.2 to 55.0 ohm | 45.3 to 46.4 ohm | 42.5 to 57.5 ohm | driver |
| driver duty error at the far pad | 2.1 ps | 1.5 ps | 1.2 ps | 10 ps | driver_channel |
| pad capacitance at mid-rail | 199.9 fF | 216.5 to 217.4 fF | 182.3 to 183.0 fF | 180 to 220 fF | pad |
| mux duty error at 1 Gb/s | 0.32 ps | 0.51 ps | 2.07 ps | 10 ps | mux |
| comparator clk to q at 10 mV, lo / mid / hi | 283 / no decision / 250 ps | 432 / not measured / 2000 ps | not run | 300 ps | comparator_lo, _mid, _hi |
| ladder tap kick, four comparators a tap | 6.8 mV | 8.2 mV at the worst of slow and fast | | 5 mV | ladder |
| demux flip-flop setup / hold | 32.8 / 3.5 ps | 46.5 / 5.5 ps | 25.0 / 3.5 ps | window of 150 ps | demux_setup_hold |

At slow the comparators do not decide in time: an earlier slow run showed the lo comparator never
reading below its tap and the mid comparator missing 40 of 312 decisions. At fast the divider takes one spurious edge when its reset is
released, so it comes up with its phases rotated by one step; the stream is still 2x and decodes
without errors, but the state after reset is not the one that the logic will expect.

The channel model loses 3.00 dB at 500 MHz without pads, and its pulse response agrees with the
inverse FFT of its S21 within 0.3 % at the peak (tests/test_channel.py, channel model alone).
A phase sweep of the typical lane's received data over one UI of delay (`make sweep`, noise-free)
gave a worst pick margin of 167 ps with the taps at 0.15 and 0.85 of vdd and the 0.06 UI estimate
correction, against 63 ps without the correction (run before the hi comparator was redesigned). A
typical lane run takes about 1,350 CPU seconds for 196 ns simulated (about 7 s a UI, one thread).

![typical eye](doc/plots/eye_typical.png)

The eye is the received data at the flash input in a `make lane` run at typical (schematic, 144
compared bits, margin 422 ps), made before the hi comparator was redesigned; the picked samples are
marked in red.

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Python 3 with the packages of
`requirements.txt`, and `signoff`, the sign-off command installed on the machine. Only a verdict of
SIGNOFF PASS, the last line that `signoff run` prints, is signed off.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, netlists every cell from its schematic, runs the transistor lane at the typical corner, prints errors, bits, margin and energy, and writes `doc/plots/eye_typical.png` |
| `make test` | the same set-up, then the project's tests and `signoff run signoff/lane.toml`, whole, followed by the pending list |

`make lane-behavioural` runs the same lane bench on the behavioural views of the cells
(`benches/lane/behavioural.spice`), which was how the bench, the capture and the bit comparison were
brought up before the transistor cells existed.

## Contents

| Path | Contents |
|---|---|
| `cells/*.sch`, `cells/*.spice` | leaf cells as xschem schematics and their netlists, made by `make netlists` |
| `cells/parents/` | parent netlists: tx_mux4, rx_flash, tx_slice, rx_slice, lane |
| `benches/channel/` | the channel generator, its netlist and the loss plot |
| `benches/blocks/` | block testbenches, one deck each |
| `pecrel/` | the lane bench, the feed-forward recovery, stimulus, raw-file reader and channel measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, and planted faults in `tests/faults/` |
| `doc/` | design review, design notes and plots |
