# pecrel

pecrel is a die-to-die transmit and receive lane on IHP SG13G2, 1.2 V thin-oxide CMOS, designed at
transistor level. One lane carries 1 Gb/s NRZ, single-ended, over 15 mm of fine-line organic package
trace between a switch core die and its SerDes chiplet. Sixteen data lanes share one forwarded 1 GHz
clock. The receiver samples blindly at twice the bit rate with a three-comparator flash on each of four
500 MHz phases and recovers the phase feed-forward in logic, with no interpolator and no phase loop
(after O. Tyshchenko, Clock and Data Recovery for High-Speed ADC-Based Receivers, chapter 3).

## Block diagram

```
 TX die (vdd_tx)                                     package                RX die (vdd)
 tx_ser 16:4 -> b0..b3 @ 250 MHz -> tx_mux4 (3 x tx_mux2) -> tx_driver (en) -> pad_esd ==[15 mm]== pad_esd -+-> 4 x rx_flash (lo, mid, hi)
 1 GHz -> tx_mux2 replica -> tx_driver -> pad_esd ==[15 mm]== rx_clock (pad, rx_clkrx, spine of 16 lanes)     |   12 x rx_demux2 -> rx_deser
                                                               -> rx_qdiv (each lane) -> I Q IB QB 500 MHz   |
                                            rx_ladder (rppd) -> lo mid hi      rx_calswitch: data node to a tap while calibrating
                                            rx_div2 on I captures IB and QB, rx_div2 on IB captures I and Q
 logic (rtl/): tx_ser, tx_seq, rx_deser, rx_phase, rx_elastic, rx_deskew, rx_deskew_control, rx_offset_cal,
               prbs7_gen, prbs7_chk, phy_regs, phy_seq, phy_lane
```

Each neighbour of the data and clock lines is driven by its own tx_driver from an independent seeded
pattern. The ready and calibrated sideband levels run from the receive die to the transmit die: the
transmitter starts the forwarded clock only while ready is high and enables its data driver only while
calibrated is high.

## Results

The figures below come from schematic simulations (no layout is drawn yet) and from the link model,
each from the bench and run named. Lane and block figures are `signoff sim signoff/lane.toml BENCH
--corner C` runs on the cells of the commit that carries this README, except where a note says
otherwise; the CI run of each landing prints all of them again. The transistor lane is silent
(ngspice devices add no noise in a transient), so its error-free bits show that the lane carries data
and say nothing about a low error rate.

### Transistor lane (bench lane, schematic)

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| PRBS7 bit errors through pads and channel | 0 of 144 | 0 of 128 | 0 of 144 | 0 |
| worst sampling margin of the compared bits | 79.0 ps | 319.7 ps | 418.3 ps | 200 ps (stretch) |
| model comparison pass, same bits and edge jitter | 188.6 ps | 457.2 ps | 448.4 ps | |
| model against transistors on the margin | 138.6 % | 43.0 % | 7.2 % | 20 % |
| flash decisions against the input by over 20 mV | 0 | 16 | 4 | 0 |
| energy per bit, with a sixteenth of the port clock | 3.69 pJ | 3.60 pJ | 3.81 pJ | 5 pJ (stretch, typical) |
| receive supply with every clock stopped | 153 uA | 65 uA | 739 uA | |
| port clock supply with every clock stopped (shared by 16 lanes) | 1,125 uA | 1,222 uA | 2,750 uA | |

The slow and fast lane runs were made before the clock receiver's last change (its 3:1 input
dividers), the typical one after it. The trim codes in each run come from rx_offset_cal simulated in
Icarus against the model's comparators, with the offsets and trim steps that the same run measured.
The lane's own flash streams of the three corners are recovered bit-exact by the RTL in the logic bench.
A typical lane run takes about 1,500 CPU seconds for 196 ns simulated, with the characterisation
that feeds the model (about 5 CPU minutes).

![typical eye](doc/plots/eye_typical.png)

The eye is the received data at the flash input of the typical lane run above, with the picked
samples in red.

### Link model (bench model, parameters from block simulations at each corner)

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| bit errors over 10^6 UI in each drift direction, 1 UI per 10,000 UI | 0 | 0 | 0 | 0 |
| bit errors over 16 lanes of 10^6 bits, up to 2 UI of skew, crosstalk | 0 | 0 | 0 | 0 |
| worst margin with every assumed impairment | 117.6 ps | 128.8 ps | 117.0 ps | |
| noise-free phase sweep over one UI, worst margin | 184.6 ps | 186.4 ps | 211.4 ps | |
| log10 of the bit error rate at the pick, estimate | -28.2 | -29.6 | -30.6 | -12 (stretch) |

The model adds 15 ps rms random jitter, 50 ps peak-to-peak deterministic jitter and 5 mV rms input
noise, and its error rate is an estimate from the bathtub of a drifting run with those impairments. The
edge correction is 0.035 UI at every corner. The slow model run was made before the clock receiver's
last change. The model runs 2.8 x 10^5 UI a CPU second on the built-in channel and 1.3 x 10^5 on
characterised parameters (`make model-benchmark`, 19.1 x 10^6 UI in 69 CPU s).

![margin scan](doc/plots/margin_scan.png)
![bathtub](doc/plots/bathtub.png)
![training trace](doc/plots/training_trace.png)

### Offset and trim (bench offset, 30 mismatch samples at typical, schematic)

| Comparator | untrimmed mean | untrimmed sigma | trim step | worst residual |
|---|---|---|---|---|
| lo | -3.9 mV | 18.4 mV | 1.91 mV | 2.23 mV |
| mid | -0.8 mV | 6.3 mV | 1.88 mV | 2.75 mV |
| hi | +0.6 mV | 10.6 mV | 1.54 mV | 6.46 mV |

The residual row (12 mV) is met at 6.46 mV. The lo comparator's range covers its worst sample with
12.5 mV to spare but not 4 sigma.

### Blocks (schematic)

| Figure | Typical | Slow | Fast | Limit | Bench |
|---|---|---|---|---|---|
| quadrature error, forwarded clock through the channel | | 9.4 / 15.3 ps (vdd_tx 1.14 / 1.26 V) | | 25 ps | quadrature |
| clock receiver duty error | 11.1 ps | 11.0 ps | 10.6 ps | 8 ps | clkrx |
| clock receiver false and missed edges | 0 / 0 | 0 / 0 | 0 / 0 | 0 | clkrx_stop |
| driver source resistance at the bump, vdd_tx 1.14 / 1.26 V | 48.9-51.2 / 47.8-49.8 ohm | 53.6-56.8 / 52.2-55.0 ohm | 45.3-46.4 / 44.5-45.2 ohm | 42.5 to 57.5 ohm | driver |
| driver off current at mid-rail | 2.4 / 2.5 nA | 36.4 / 38.6 nA | 0.95 / 1.0 nA | 100 nA | driver |
| mux duty error at 1 Gb/s, vdd_tx 1.14 / 1.26 V | 1.1 / 0.92 ps | 0.20 / 0.44 ps | 1.5 / 1.2 ps | 10 ps | mux |
| comparator clk to q at 10 mV, lo / mid / hi | 338 / 360 / 268 ps | 472 / 413 / 371 ps | 232 / 212 / 188 ps | 300 ps | comparator_lo, _mid, _hi |
| comparator energy a decision, lo / mid / hi | 157 / 192 / 122 fJ | 140 / 127 / 109 fJ | 178 / 168 / 139 fJ | | comparator_lo, _mid, _hi |
| ladder tap kick, four flashes on the four phases | 1.91 mV | 1.62 mV | 2.73 mV | 5 mV | ladder |
| calibration switch off capacitance | 5.49 fF | 5.91 fF | 5.25 fF | 10 fF | calswitch |
| demux capture setup / hold behind the comparators | 300 / 858 ps | 252 / 782 ps | 359 / 897 ps | 150 ps | demux_capture |

The quadrature and clock receiver figures are those of the receiver's last change; the driver, mux and
comparator figures come from the runs that sized those cells. Every comparator decision of the resolve
benches is right at every corner; their clk-to-q misses 300 ps at typical and slow, and the lo
comparator samples 24 to 46 ps after the other two through its own clock inverter. The channel model
loses 3.00 dB at 500 MHz without pads, and its pulse response agrees with the inverse FFT of its S21
within 0.3 % at the peak (tests/test_channel.py).

Crossed cases are run once per block outside CI with `make crossed`. So far the hi comparator was
run at slow and cold (472.5 ps, every decision right, against 300 ps) and at fast and hot at 1.14 V
(218.5 ps); the other blocks' crossed runs are not made yet.

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Icarus Verilog, Yosys with
read_slang, Python 3 with the packages of `requirements.txt` (cocotb and scikit-rf among them), and
`signoff`, the sign-off command installed on the machine. Only a verdict of SIGNOFF PASS, the last line
that `signoff run` prints, is signed off.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make model` | installs the Python packages and runs the link model at typical on the built-in channel: drift, 16 lanes, margin, phase sweep and bathtub figures, and `doc/plots/eye_model.png`, in about 70 CPU seconds |
| `make test` | installs the packages, netlists every cell from its schematic, runs the project's tests and `signoff run signoff/lane.toml`, whole, followed by the pending list (about 45 minutes on 8 cores) |

Other targets:

| Command | What it does |
|---|---|
| `make lane` | the transistor lane at typical, with its eye in `doc/plots/eye_typical.png` (about 25 CPU minutes) |
| `make logic` | the logic bench: cocotb cases on Icarus, the reset test and Yosys on every module |
| `make model-benchmark` | the model's speed, 16 lanes of 10^6 bits on the built-in channel |
| `make model-plots` | margin scan, bathtub and training trace |
| `make crossed` | each block's shortest bench at the crossed cases of `benches/crossed/crossed.toml` |
| `make lane-behavioural` | the lane bench on the behavioural views of the cells (`benches/lane/behavioural.spice`) |

The model also takes a user's channel: `python3 -m pecrel.model --touchstone FILE.s4p` with `--drift`,
`--sj`, `--rj`, `--dj`, `--noise`, `--lanes`, `--bits` and `--seed`.

## Contents

| Path | Contents |
|---|---|
| `cells/*.sch`, `cells/*.spice` | leaf cells as xschem schematics and their netlists, made by `make netlists` |
| `cells/parents/` | parent netlists: tx_mux4, rx_flash, tx_slice, rx_clock, rx_slice, lane |
| `rtl/` | the lane logic in SystemVerilog, one module a file |
| `benches/channel/` | the channel generator, its netlist and the loss plot |
| `benches/blocks/` | block testbenches, one deck each |
| `benches/crossed/` | the crossed cases, a configuration run outside CI |
| `pecrel/` | the lane bench, the link model (modules named after the blocks they model), the characterisation, the calibration run in Icarus, the logic bench, stimulus, raw-file reader and channel measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the model, cocotb cases in `tests/logic/`, the lane's captured flash streams in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design notes, the lane control reference and plots |
