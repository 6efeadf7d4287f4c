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

RESULTS_TABLE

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
