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
                                            rx_demux_clock on each rx_div2 (clock complements), rx_div2_load on Q and QB
 logic (rtl/): tx_ser, tx_seq, rx_deser, rx_phase, rx_elastic, rx_deskew, rx_deskew_control, rx_offset_cal,
               prbs7_gen, prbs7_chk, phy_regs, phy_seq, phy_lane
```

The transmit clock clk1g and its complement clk1gb must be complementary at 50 % duty, because the
forwarded clock has no duty correction and the receive phases inherit its duty error.

Each neighbour of the data and clock lines is driven by its own tx_driver from an independent seeded
pattern. The ready and calibrated sideband levels run from the receive die to the transmit die: the
transmitter starts the forwarded clock only while ready is high and enables its data driver only while
calibrated is high.

## Results

The figures below come from schematic simulations, with the quadrature divider rx_qdiv extracted from
its layout in every bench, and from the link model, each from the bench and run named. The lane,
model and block tables come from the run of `.ci/run` on a clean clone of commit e681a80 (the CI run
of e681a80), the first with the mid comparator's bleeders and the lane at slow, -40 C and 1.14 V,
except where a note says otherwise. The transistor lane is silent (ngspice devices add no noise in a transient), so its
error-free bits show that the lane carries data and say nothing about a low error rate.

### Transistor lane (bench lane, schematic, divider extracted)

| Figure | Typical | Slow | Fast | Slow, -40 C, 1.14 V | Limit |
|---|---|---|---|---|---|
| PRBS7 bit errors through pads and channel | 0 of 128 | 0 of 128 | 0 of 128 | 0 of 128 | 0 |
| worst sampling margin of the compared bits | 361.8 ps | 157.0 ps | 119.5 ps | 193.8 ps | 200 ps (stretch) |
| model comparison pass on the model's own clock path | 329.2 ps | 115.8 ps | 131.8 ps | 274.5 ps | |
| model against transistors on the margin (judged at the three corners) | 9.0 % | 26.2 % | 10.3 % | 41.6 % | 20 % |
| model pass on the lane's own phase edges (diagnostic) | 328.2 ps (9.3 %) | 116.1 ps (26.1 %) | 127.8 ps (6.9 %) | 277.6 ps (43.2 %) | |
| flash decisions that differ between model and transistors | 0 | 6 | 0 | 7 | |
| mid comparator's sampling instant, rising / falling input | 124.5 / 148.5 ps | 240.5 / 154.5 ps | 85 / 105.5 ps | 310 / 141 ps | |
| clock-to-data delay | 1,212.2 ps | 1,544.4 ps | 990.1 ps | 1,550.8 ps | |
| flash decisions against the input by over 20 mV | 0 | 0 | 0 | 0 | 0 |
| capture edge less the latest comparator output transition, worst of the twelve | 492.8 ps | 464.9 ps | 457.9 ps | 342.9 ps | 150 ps |
| next decision's first transition less the capture edge, worst of the twelve | 890.5 ps | 840.1 ps | 911.4 ps | 893.8 ps | 150 ps |
| energy per bit, with a sixteenth of the port clock | 3.84 pJ | 3.80 pJ | 3.95 pJ | 3.40 pJ | 5 pJ (stretch, typical) |
| port clock supply at the operating point (shared by 16 lanes) | 1,107 uA | 871 uA | 1,390 uA | 881 uA | |
| CPU that the bench prints (block runs, calibration on the model, lane deck, comparison) | 1,958 s | 1,855 s | 1,997 s | 1,996 s | |

The fourth column is the slow corner's transistors and passives at -40 C with both dies at 1.14 V,
where the comparators decide slowest. There the Q and QB demuxes capture 934 and 923 ps after their
phase edge and the I and IB demuxes 1,429 and 1,422 ps after theirs, and the mid comparators settle
at most 607 ps after their edge. Its model agreement is printed and not judged, since the locked row
holds the three corners, and it is listed in `signoff/pending` (design notes, Mid comparator at slow
and -40 C).

The drawn divider delays the forwarded clock by 78.5 ps at slow and 40 ps at fast against the
schematic (lane bench on d3285ec), and the lane's margin at one clock-to-data delay moves with it: at slow the data crossings
fall about midway between the two samples of a UI, and at fast the recovery takes the sample 45 ps
after a crossing in some words. On the same code the schematic divider reads 277.5 and 351.3 ps at
slow and fast with the model at 4.0 and 2.9 %, and the extracted divider with the forwarded clock
72 ps earlier reads 280.1 ps at slow with the model at 0.05 % (signoff sim of the lane on d3285ec).
Model agreement at slow is listed in `signoff/pending` (design notes, Drawn divider's delay and the
lane's sampling place).

The lane compares 128 bits after two words of phase lock. The transistor margin is taken from each
picked sample's sampling instants to the nearer crossing of the data at the mid tap. A comparator
resolves a rising input later than a falling one, so the lane measures an instant for each
direction from its own run: for each comparator, the delay after its phase edge within which its
decisions near a rising (or falling) crossing agree with the input. A rising crossing is then taken
at the rising instant and a falling one at the falling instant, in the margin and in the
contradiction check. The model's comparison pass runs on the model's own clock path (the
characterised phases with their offsets while the clock path settles after its start, the
clock-to-data delay, and each phase's move for each edge of the clock lane's neighbours) with the
lane's seeded TX edge jitter and data neighbours, and its flash takes a rising input at each
comparator's characterised rising delay and a falling one at its falling delay. The lane bench's own clock path block run starts as the
lane does (reset, clock, then the reference tie released at 12 ns), so that it gives those offsets;
the model bench's starts from a preset reference. The lane measured its phases Q, IB and QB at
500.6, 1001.6 and 1500.6 ps after I at typical against 499.3, 999.9 and 1499.2 ps characterised, and
its clock-to-data delay at 1155.3 ps against 1156.8 ps.

In the CI run of f6ef421 the judged agreement read 68.7 % at fast. The lane's first words fall
while rx_clkrx's reference settles after the tie is released, with I and IB up to 16 ps late and Q
and QB 9 ps early at fast, and the model's clock had only the settled phases. Its recovery then took
a different first crossing estimate from one lo decision on a falling edge and picked the
neighbouring sample for three words (design notes, Model pass on its own clock at fast). With the
start in the model's clock the lane bench at fast on 07e7624 (outside CI) read 0.73 %, and the CI
run of 5ec2c78 reads 0.48 to 5.3 %. Before these changes the row was judged on the lane's own edges
with the characterised decision delay on both sides (design review C8) and read 3.3, 1.4 and 0.99 %.

The port clock supply's operating-point current now agrees with clkrx_stop's static figure within
0.1 % at every corner (1,106.6, 870.8 and 1,388.9 uA), since the fifteen-lane spine load leaves reset
with the lane (design review C3); before, it sat metastable and read 1,979 uA at typical. The receive
supply's current at the operating point is no longer printed: its latches hold there whatever state
the solver leaves them in, and at fast one comparator's latch sat at its metastable point with the
deck's reltol of 3e-3 (701 uA, against 69 uA at 1e-3; design notes, Receive supply at the operating
point). The trim codes in each run come from rx_offset_cal
simulated in Icarus against the model's comparators, with the offsets and trim steps that the same
run measured. The flash streams in `tests/cases/lane_streams/` were captured by the lane runs of
commit 28f9a67 and are recovered bit-exact by the RTL in the logic bench.

The receive slice holds 1,090 transistors. The split trim bits 1 and 2 of commit bcb3c8e added five
devices to each comparator; before them it held 1,030, 208 fewer than before commit 519f0da: each of the twelve
rx_demux2 has 36 instead of 48 (no clock inverters, and the output stage closes the slave's loop),
two rx_div2_load cells of 2 stand on Q and QB in place of two dummy dividers of 38, and two
rx_demux_clock cells of 4 make the capture clocks' complements. One lane run at typical on
519f0da (`signoff sim signoff/lane.toml lane --corner typical`, schematic) read 0 errors of 128 bits,
a margin of 283.9 ps (model pass 293.3 ps, 3.3 %), 3.53 pJ a bit and no contradictions. Its deck took
912 CPU s, 5.2 CPU seconds a UI, against 1,372 s (7.8 CPU seconds a UI) for the same run of its parent
06b00ac on this machine, with a load average between 5 and 10 during both. A deck of the receive slice
alone (24 ns, outside CI), run three times each way in turn, took 0.75 to 0.80 of its former time, so
part of the lane's difference comes from the machine's load. The CI run of f6ef421, with every
other change of this landing, ran all three corners on it (table above).

![typical eye](doc/plots/eye_typical.png)
![slow eye](doc/plots/eye_slow.png)
![fast eye](doc/plots/eye_fast.png)

The eyes are the received data at the flash input of the typical, slow and fast lane runs above, with
the phase edges of the picked samples in red (each comparator samples its decision delay later).

### Link model (bench model, parameters from block simulations at each corner)

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| bit errors over 10^6 UI in each drift direction, 1 UI per 10,000 UI | 0 | 0 | 0 | 0 |
| bit errors over 16 lanes of 10^6 bits, up to 2 UI of skew, crosstalk | 0 | 0 | 0 | 0 |
| worst margin with every assumed impairment | 19.9 ps | 14.0 ps | 97.3 ps | |
| noise-free phase sweep over one UI, worst margin | 108.6 ps | 73.0 ps | 182.6 ps | |
| delay added where the sweep's margin is worst | 290 ps | 975 ps | 555 ps | |
| log10 of the bit error rate at the pick, estimate, at that delay | -12.1 | -8.7 | -27.9 | -12 (stretch) |
| picks in the bathtub | 199,984 | 199,984 | 199,984 | |
| CPU that the bench prints (block runs and model) | 636 s | 619 s | 632 s | |

The model figures come from the model benches of the CI run of e681a80, each on its own block runs.
With the mid comparator's bleeders the worst margins fell from 29.4, 23.3 and 110.9 ps and the
phase sweeps from 118.1, 87.2 and 190.9 ps (CI run of 100660c); which block parameter moved them
has not been read.
Each comparator now takes a rising input at its characterised rising delay and a falling one at its
falling delay (mid 171 and 113 ps at slow), which closes the eye after a falling edge by the difference at
the mid tap. On the same divider with one mean delay a comparator, the model bench read margins of
65.1 and 73.0 ps, phase sweeps of 152.4 and 136.7 ps and error rate estimates of 1e-20.8 and 1e-17.0
at typical and slow (signoff sim on b850d0e). The estimate at slow misses the stretch limit and is
listed in `signoff/pending`. In the CI run of 5ec2c78, with the schematic divider and one delay:
margins of 91.6, 73.4 and 108.2 ps, sweeps of 150.4, 132.5 and 180.9 ps and estimates of 1e-20.7,
1e-17.3 and 1e-27.6. Each phase moves by its own measured shift for each clock-lane neighbour edge (I
and IB about 8 ps earlier for a rising edge, Q and QB about 2.4 ps later), where the model once moved
every phase 4.2 ps later. Rerun on that run's parameters with the former common shift, the phase sweep reads
160.0, 145.4 and 192.1 ps, so the measured crosstalk costs 10 to 13 ps of it; the rest of the
drop from 166.5, 151.0 and 195.3 ps in the CI run of f6ef421 came with this landing's comparator
cells and the preset block run, and was not split further.
The model adds 15 ps rms random jitter, 50 ps peak-to-peak deterministic jitter and 5 mV rms input
noise. Its error rate is an estimate from the bathtub of one lane with those impairments at the
clock-to-data delay where the noise-free phase sweep's margin is worst, and the count of picks behind
it is printed beside it. With the cells of 1321a5d (before the divider, comparator and receive changes)
the same benches read margins of 121.2, 111.5 and 118.8 ps and phase sweeps of 187.8, 192.6 and
211.9 ps. Which of this landing's block parameters moved them has not been read yet.

Since commit f472c0e the clock path's block run starts the clock receiver's reference near its
settled value and simulates 83 ns in place of 154 ns. On that commit one model bench at each corner
outside CI (schematic) printed 581, 542 and 646 CPU seconds at typical, slow and fast, against
767, 724 and 801 s for commit 38eca78 in the same session on this machine, and its block runs took
461, 402 and 516 s against 648, 594 and 684 s. The lane bench's own clock path block run keeps the
lane's start-up order and its 154 ns, since its comparison pass needs the phases' start. At slow the old block run had not settled, and its Q and QB phases lay 0.76 ps
late, so the worst margin at slow reads 89.4 ps on the new run against 93.0 ps (design notes, Clock
receiver reference preset).

The edge correction, which every crossing estimate loses, is 2296 counts of 2^-16 UI (0.0350 UI)
at every corner, the value that phy_regs holds from reset. The model bench prints it as a parameter.
`make correction-sweep` chose it from 0 to 0.08 UI on commit 21681cd (table in `doc/correction_sweep.rst`) as
the largest worst-corner margin of drifting runs with every impairment, taken over each value and
its neighbours. Below 1968 counts that margin collapses at some corner, and at 984 counts, which has
the largest worst-corner margin of the noise-free sweep, the model bench counted 6 drift errors at
fast. The margin scan and bathtub below are model output on the parameters that the sweep's block
simulations measured on commit 21681cd (`make model-plots` with `MODEL_PARAMS` naming them).

The model runs 1.6 x 10^5 UI a CPU second on the built-in channel (`make model-benchmark` on
commit 22605fb, 19.1 x 10^6 UI in 118 CPU s, against 69 CPU s on commit 28f9a67, before each
comparator took the data at its own decision delay) and 1.08 to 1.11 x 10^5 on characterised
parameters (the model benches of the CI run of cf60f9b, counting the workers' CPU). Since eb65176 the two drift runs and the 16
lanes run in four worker processes, each on its own seeded generators, so the figures are the same
as from one process (16 lanes of 2 x 10^5 bits on the built-in channel took 14.8 s of wall time
against 36.5 s, with the same figures).

![margin scan](doc/plots/margin_scan.png)
![bathtub](doc/plots/bathtub.png)
![training trace](doc/plots/training_trace.png)

### Offset and trim (bench offset, mismatch samples, schematic)

Each comparator is trimmed by binary MOS capacitance on its integration nodes pa and pb, set by the
signed 6-bit code on trim5 to trim0. Bit 0 sits on pb. Bits 1 to 5 put half their weight on each
node, one half driven through an inverter inside the cell, so every code loads the two nodes with
the same capacitance within one unit. Every trim device is made of fingers of the unit width, so
that its capacitance follows its weight at each corner (design notes "Trim range and the step at
code -1" and "Step at the sign boundary across corners"). The offset bench measures each
comparator's threshold at codes 0, -1, -32 and 31 with the calibration switch off and the line
driven through 50 ohm, runs the trim search through the switch from two codes short of the turn that
those thresholds predict, and then reads the threshold at the final code.

| Comparator | Corner | Samples | Untrimmed mean | Untrimmed sigma | Step | Step at code -1, median and largest (x step) | Range (x sigma) | Worst residual | Range ends | Closest range margin |
|---|---|---|---|---|---|---|---|---|---|---|
| lo | typical | 30 | -2.4 mV | 12.5 mV | 5.84 mV | 4.56 mV, 6.08 mV (1.04) | 155 mV (12.4) | 5.45 mV | 0 | 136 mV, 26 codes |
| lo | slow | 10 | +0.0 mV | 11.2 mV | 5.07 mV | 4.64 mV, 5.29 mV (1.04) | 140 mV (12.5) | 4.62 mV | 0 | 128 mV, 27 codes |
| lo | fast | 9 of 10 | +2.6 mV | 17.0 mV | 6.77 mV | 5.45 mV, 6.64 mV (0.98) | 184 mV (10.8) | 6.23 mV | 0 | 161 mV, 26 codes |
| mid | typical | 30 | +1.8 mV | 5.7 mV | 2.42 mV | 2.31 mV, 3.06 mV (1.26) | 68 mV (11.9) | 3.10 mV | 0 | 58 mV, 26 codes |
| mid | slow | 10 | +5.1 mV | 5.9 mV | 2.23 mV | 2.20 mV, 2.94 mV (1.32) | 60 mV (10.1) | 1.80 mV | 0 | 54 mV, 26 codes |
| mid | fast | 9 of 10 | +4.5 mV | 5.6 mV | 2.81 mV | 2.68 mV, 3.32 mV (1.18) | 77 mV (13.7) | 3.02 mV | 0 | 70 mV, 27 codes |
| hi | typical | 30 | +0.7 mV | 7.9 mV | 4.21 mV | 3.66 mV, 4.98 mV (1.18) | 126 mV (16.0) | 4.31 mV | 0 | 108 mV, 27 codes |
| hi | slow | 10 | -1.4 mV | 6.7 mV | 3.67 mV | 3.19 mV, 4.47 mV (1.22) | 113 mV (16.9) | 3.38 mV | 0 | 103 mV, 27 codes |
| hi | fast | 9 of 10 | -2.3 mV | 7.6 mV | 4.80 mV | 4.08 mV, 6.00 mV (1.25) | 149 mV (19.6) | 4.81 mV | 0 | 137 mV, 28 codes |

Step is the median over the samples of each sample's mean step from code -32 to 31. Range is the
smaller of the mean thresholds at codes 31 and -32, measured from the tap, and in brackets as a
multiple of the untrimmed sigma. The closest range margin is the smallest over the samples of the
distance from the tap to the nearer range-end threshold, and of the codes left between the final
code and the nearer range end. The figures come from `signoff sim signoff/lane.toml offset` at
commit 4ce36ea (schematic, outside CI): 30 samples at typical (the samples that CI runs) and 10
samples each at slow and fast, which CI does not run. The typical rows come from the deck's 1 Gohm
node shunt of commit 880d405, on the same cells. With the former 10 Gohm shunt typical sample 28
and fast sample 10 stopped at 26 and 298 ns on a time step too small in the transmit pad's vdd
diode, so the fast rows hold nine samples. With the 1 Gohm shunt fast sample 10 finishes (boundary
steps of 0.84, 0.96 and 0.85 median steps for lo, mid and hi; `signoff sim signoff/lane.toml offset
--corner fast --samples 10` on 656d185, outside CI) and fast sample 9 stops at 186 ns in the same
diode, so every sample at every corner has now been measured with one shunt or the other, and the
row trim_boundary_step is met in all of them. The bench's time step stays a pending row. No search ended at a range end, and no sweep left its
bracket. The row offset_residual is judged at typical only.

The mid rows of the table predate the mid comparator's bleeders. With them the 30 samples at
typical of the CI run of e681a80 read, for mid, an untrimmed mean of +1.8 mV and sigma of 6.3 mV, a
median step of 3.56 mV, a range of 108 mV (17.2 sigma), a worst residual of 4.06 mV and a closest
range margin of 95 mV and 27 codes. The worst residual of the three taps is 5.42 mV (lo, sample 2).
The step at code -1 was not read from that run, and slow and fast were not rerun.

The CI run of f6ef421, with this landing's comparators, lost typical sample 14 at 128 ns to a time
step too small in the transmit pad's vdd diode, with the deck's 1 Tohm node shunt. With the
10 Gohm shunt of 772a636 the 30 samples at typical on the cells of f6ef421
(`signoff sim signoff/lane.toml offset --corner typical --samples 30`, outside CI) read a worst
residual of 5.04 mV (sample 16), untrimmed lo sigma 12.6 mV, no search at a range end, none undecided
and no sweep clipped.

The step from code -1 to 0 must stay within 1.5 median steps (row trim_boundary_step). With the
arrays of 4ce36ea the largest reads 1.32 (mid at slow), and every step at the boundary lies between
0.45 and 1.32 median steps. The cells of 38eca78 read up to 1.40 (hi at slow), and those of 772a636,
before pa and pb were shorted through the reset, 2.2 in mid and 1.54 in hi at slow. The narrow
units had held 1 to 3 % more capacitance per unit than the wide ones, depending on the corner, so
the sign bit weighed less than the units below it. With bits 1 and 2 split but no fingers (commit
bcb3c8e) the steps at the boundary at fast fell to 0.24 median steps.

Before the split arrays, with bits 0 to 4 on pb and the sign bit's 32 units on pa, the untrimmed sigma
and the range in sigma were these (offset bench of commit 81de96f with the cells of 06b00ac, 10
samples each, outside CI):

| Comparator | slow | fast |
|---|---|---|
| lo | 14.9 mV, 3.1 | 26.3 mV, 2.8 |
| mid | 4.8 mV, 9.7 | 4.5 mV, 14.3 |
| hi | 16.1 mV, 1.9 | 15.3 mV, 3.5 |

At typical the CI run of eb65176 read sigma 17.0, 4.6 and 12.9 mV, and the hi range covered 2.9
sigma (design review C4). The step from code 0 to -1 reached 6.94 mV in lo against a 2.05 mV median
step in that run, and 8.6 and 14.5 mV in hi against about 1.3 mV in samples 1 and 2 at 81de96f.

The bench took 177 CPU s a sample at typical in the CI run of eb65176 (5,300 s for 30 samples, a
linear search from code 0). On this machine, two runs at a time beside other work, the same deck
took 200 s a sample over samples 1 and 2 (searches of 13 and 27 steps). Started two codes short of
the predicted turn, the search took 81 s a sample on the same cells and samples (4 and 3 steps) and
ended on the same codes, and the bench at 772a636 took 53 s a sample over its 30 samples (1,601 CPU
s, 3 or 4 steps each).

The array loads pa and pb more at the codes that calibration finds, and the resolve benches (clock
edge to q at 10 mV, nominal devices) read lo, mid and hi at 392, 365 and 280 ps at typical and 502,
450 and 397 ps at slow, against 348, 366 and 271 ps and 497, 418 and 377 ps with the earlier array.
The typical figures come from netlists with the same trim devices in another order, the slow ones
from the cells of 772a636. Fast was not run.

A whole flash was calibrated on transistors through rx_calswitch with the data driver off (the
configuration of `make flash-calibration`, run by hand with its two samples side by side, deck
`benches/blocks/offset_flash.sp` as committed with this table, schematic cells of commit e920928,
unchanged to 22605fb). Mismatch sample 10001 found all twelve codes in 2,376 ns of simulated time,
and the threshold sweep that followed, with the switch off and the line driven through 50 ohm, read
these residual offsets (brackets closed to within 0.1 mV):

| Tap | I | Q | IB | QB | node against tap when its search began |
|---|---|---|---|---|---|
| lo (codes 2, -2, 13, -8) | +0.65 mV | +0.37 mV | +0.50 mV | +0.53 mV | +1.27 mV |
| mid (codes -1, -4, 1, -1) | -3.26 mV | -1.81 mV | +0.06 mV | +0.37 mV | +0.45 mV |
| hi (codes -1, 5, 5, -8) | +3.31 mV | +3.03 mV | +4.22 mV | +3.47 mV | +3.01 mV |

The worst is 4.22 mV, within the 12 mV of the offset row. The four hi residuals sit on one side. A
run of the hi tap alone (same sample, outside CI) shows why: behind the switch (one PMOS 1 um wide at
the hi tap), the flash's own clock kick moves the node in a 500 ps sawtooth from -3.0 to +2.7 mV around
the hi tap, and 20 ps before each phase's edge it stands 2.5 mV above the tap, so each hi comparator
is trimmed against a node about 2.5 mV high; the sweep drives the line through 50 ohm, as the driver
does in mission (design review N7). Short runs of the whole flash on one tap (same sample, outside CI)
put the node 2.70, 0.76 and 1.28 mV above the hi, mid and lo taps before each edge, with a
time-weighted mean within 0.05 mV of the tap: the kick is capacitive, so the switch holds only the
mean, and most of it comes from the mid comparators' input pairs, which return the charge they draw
over about 600 ps, longer than the 500 ps between edges. Sample 10002 stops at 2.325 us, in the hi search, on a time step too small in
the transmit pad's vdd diode, and prints no residual (listed in `signoff/pending`).

### Blocks (schematic, divider extracted)

| Figure | Typical | Slow | Fast | Limit | Bench |
|---|---|---|---|---|---|
| quadrature error, forwarded clock through the channel | | 10.2 / 14.5 ps (vdd_tx 1.14 / 1.26 V) | | 25 ps | quadrature |
| clock receiver duty error, settled | 1.2 ps | 0.4 ps | 4.6 ps | 8 ps | clock |
| clock receiver duty error, first 16 cycles from a stopped clock | 2.2 ps | 20.9 ps | 17.4 ps | 25 ps | clock |
| clock receiver false and missed edges | 0 / 0 | 0 / 0 | 0 / 0 | 0 | clkrx_stop |
| divider phase error behind the port clock | 4.6 ps | 14.8 ps | 4.5 ps | 25 ps | clock |
| divider phase high time, error from 1,000 ps | 27.6 ps | 34.2 ps | 13.8 ps | 50 ps | clock |
| driver source resistance at the bump, vdd_tx 1.14 / 1.26 V | 48.0-50.6 / 46.8-49.0 ohm | 52.7-56.4 / 51.1-54.3 ohm | 44.4-45.7 / 43.6-44.4 ohm | 42.5 to 57.5 ohm | driver |
| driver off current at mid-rail | 0.05 / 0.06 nA | 14.5 / 16.0 nA | 0.11 / 0.12 nA | 100 nA | driver |
| mux duty error at 1 Gb/s, vdd_tx 1.14 / 1.26 V | 1.1 / 0.92 ps | 0.20 / 0.44 ps | 1.5 / 1.2 ps | 10 ps | mux |
| comparator clk to q at 10 mV from the phase edge, lo / mid / hi | 383 / 365 / 332 ps | 529 / 504 / 450 ps | 270 / 259 / 229 ps | 300 ps | comparator_lo, _mid, _hi |
| comparator threshold after a 0 against after a 1, lo / mid / hi | 1.5 / 1.25 / 0.5 mV | 1.5 / 1.0 / 0.5 mV | 1.875 / 0.875 / 0.875 mV | 1 mV | comparator_lo, _mid, _hi |
| lo against mid and hi sampling instant | 0.13 ps | -1.81 ps | 1.31 ps | 5 ps | input_path |
| ladder tap kick, four flashes on the four phases | 1.51 mV | 1.13 mV | 1.94 mV | 5 mV | ladder |
| calibration switch off capacitance | 5.49 fF | 5.91 fF | 5.25 fF | 10 fF | calswitch |
| calibration switch settling, 200 ns after each select | 0.24 mV | 0.79 mV | 0.07 mV | 1 mV | calswitch |
| demux capture setup / hold behind the comparators | 374 / 899 ps | 312 / 852 ps | 426 / 923 ps | 150 ps | demux_capture |
| rx_div2_load against rx_div2's clock input, input charge spread | 0.013 % | 0.11 % | 0.0092 % | 1 % | phase_load |

Every figure of this table comes from the CI run of e681a80, with the divider extracted from its
layout. The quadrature row is measured with complementary 50 % duty clocks at clk1g and clk1gb
(40 ps edges behind 200 ohm), as the worst spacing over five settled cycles with one neighbour
pattern. A duty error at clk1g passes to the phase spacing, and data on the clock lane's neighbours
moves single spacings further from cycle to cycle than those five cycles show. The clock receiver
and divider rows come from the clock bench, with a clean 1 GHz clock of 150 ps rounded edges at the
clock pad and no transmitter, channel or neighbours; in the lane the forwarded clock's shape and its
neighbours' crosstalk add to these figures. The mid comparator's pa and pb now bleed to ground through each decision, so the reset
lifts both from 0 whatever the input, and the memory of every cell fell (lo 2.875, 2.25 and 4.0 mV,
mid 1.125, 1.125 and 0.625 mV and hi 0.625, 0.625 and 0.875 mV in the CI run of 100660c); the lo
memory still misses 1 mV and is listed. The memory
search now closes each threshold between two neighbouring 0.125 mV levels that decided 0 and 1,
aiming its later levels where the latch difference crosses zero, in four runs instead of seven,
and the resolve run starts its judged edges three clock edges sooner; the nine resolve decks took
28 % less CPU, with every figure within its resolution of its value before (design notes, Glitch
count of the resolve decks). The comparator rows are run on the trim arrays of unit fingers; their memory comes through the shared data node, where the other
phases' comparators return charge as their reset starts (design notes, Comparator memory through the
data node), and three attempts at it are recorded in the pending list. In the run of commit 519f0da
(one run of each bench at each corner, outside CI) the flip-flop alone (demux_setup_hold) needs 68, 91 and 52 ps
of setup and -24, -36 and -16 ps of hold from the capture clock at typical, slow and fast, and takes
21, 20 and 23 fJ a capture with a sixth of its complement cell, against 33, 47 and 25 ps, 4, 5 and
4 ps and 32, 31 and 36 fJ before. Its capture edge is now the divider's output itself, two inverters
earlier than the former local clock. The four phases carry the same charge as before to within
0.07 fF at every corner (about 136 fF a phase at typical, in a deck of the receive slice alone
outside CI).

Each phase of rx_qdiv is now high 1,003.4 to 1,008.1 ps at every corner (it was 1,174 ps at typical
and 1,249 ps at slow), since the latches are written by clocked PMOS stacks as well as NMOS ones, so
every phase is driven on both edges. The comparators are now timed from their phase edge (mid and hi
were timed 28 to 54 ps later, from the lo cell's matching gate), and each resolve deck prints the
timeline of its slowest 10 mV change. With the shorted reset and the new trim arrays they are slower
than before (lo 348, 497 and 240 ps, mid 366, 418 and 215 ps, hi 271, 377 and 195 ps), and their
memory rows, a bisection to 0.125 mV of the threshold at the tap after rail-to-rail and 10 mV
histories of either sign, are not met yet. Every comparator decision of the resolve benches is right
at every corner. A double-tail mid comparator (cell rx_comparator_mid_dt with its
own deck benches/blocks/comparator_resolve_mid_dt.sp, run outside CI on commit 23f62f1) reads 291,
410 and 205 ps at typical, slow and fast, against 407, 558 and 288 ps for rx_comparator_mid on the
same commit, with 20 fF more clock load and about 0.25 pJ a bit more at typical. It is not placed in
the flash yet: the input path, hi resolve, offset, ladder and lane rows must be rerun on its clock
load first. The longer block decks use ngspice's KLU solver, and the clock path and quadrature
decks a relative tolerance of 3e-3, as the lane does. The channel model loses
3.00 dB at 500 MHz without pads, and its pulse response agrees with the inverse FFT of its S21 within
0.3 % at the peak (tests/test_channel.py).

### Crossed corners

Each block's shortest bench was run once outside CI at slow and cold, fast and hot at 1.14 V, sf, fs
and passives against transistors (`make crossed`, results and failures in doc/crossed_corners.rst).
The driver leaked 1.19 uA with en low at ff and 125 C against 100 nA, and now reads 19 nA with its
supply legs switched off; the clock receiver's settled duty error read 11.5 ps at fs against 8 ps,
and now reads 2.6 ps with its pre-driver rebalanced. The clock path was run again at the six cases on the divider driven on both edges (commit c497deb):
every row is met, and no case lies within 2 ps of its limit (start duty at most 20.8 ps at slow with
low passives, phase high time at most 19.5 ps from 1,000 ps). The three comparators' resolve decks
were run at the six cases on commit 656d185 (doc/crossed_corners.rst): the memory misses 1 mV for lo
at every case (2.6 to 4.25 mV), as at the sign-off corners, and for mid and hi at two cases each, and
clk to q misses 300 ps at every slow case and at sf and fs (905.5 ps for mid at slow and cold). The
hi deck at slow and cold gives no figure, because its first operating point does not converge.

The clock path was run again at the six cases on the extracted divider, with the clock receiver's
output drivers retrimmed for the heavier spine (commit 2193cfd, table in doc/crossed_corners.rst).
Every row is met. The start duty error at slow_low_passives, 23.1 ps against 25 ps, lies within 2 ps
of its limit, and the lane configuration cannot hold a crossed case of the passives as a row, so it
is listed in `signoff/pending`.

The whole lane runs in CI at slow and -40 C with both dies at 1.14 V (Transistor lane above). At the
other cold crossings, -40 C with vdd and vdd_tx at 1.14 V, it was run once outside CI on e147cc6
(`signoff sim signoff/lane.toml lane --corner typical,fast --at temp=-40 --at vdd=1.14 --at
vdd_tx=1.14`, schematic cells, divider extracted):

| Figure | Typical, -40 C, 1.14 V | Fast, -40 C, 1.14 V |
|---|---|---|
| PRBS7 bit errors through pads and channel | 0 of 128 | 0 of 128 |
| worst sampling margin | 379.8 ps | 231.4 ps |
| model comparison pass | 398.3 ps | 240.9 ps |
| mid comparator's sampling instant, rising / falling input | 199 / 90.5 ps | 127.5 / 84.5 ps |
| capture setup / hold, worst of the twelve comparators | 449.4 / 895.5 ps | 493.3 / 900.1 ps |
| flash decisions against the input by over 20 mV | 0 | 0 |
| energy per bit | 3.44 pJ | 3.49 pJ |

### Quadrature divider (drawn, extracted)

rx_qdiv is the one drawn block. A Magic Tcl script for this cell alone, `layout/rx_qdiv.tcl`, places
its 58 transistors as a gate matrix and draws its own wires: a PMOS row under the vdd rail and its
n-well tap, an NMOS row over the vss rail and its substrate tap, and a channel of metal2 tracks, one a
net, between them. Latch B with the Q and QB buffers is the mirror image of latch A with I and IB.
The clocked stacks of the two latches face each other across the centre line, so that ck and ckb
are short and equal, and empty tracks separate the four latch nodes (design notes, Quadrature divider
layout and the notes after it). `make layout` writes `build/layout/rx_qdiv.gds`.

![rx_qdiv layout](doc/plots/rx_qdiv_layout.png)

`signoff run signoff/qdiv.toml` (kind analog) checks the layout alone: the kit's KLayout DRC deck
finds no violation, netgen matches Magic's extraction with the schematic (58 devices, 9 ports), and
the locked row qdiv_quadrature is judged at the three corners on the extracted netlist, in a deck
(bench qdiv) that drives the divider from the port clock and its spine and loads each phase with the
receive slice's flash, capture divider and route. A planted fault leaves the n-well tap out of the
script, and lvs reports the untied well. The cell measures 60.7 by 18.25 um (1,108 um2) and carries
104 fF of wiring: 2.3 to 2.4 fF on each phase output, 12.2 to 12.8 fF on each latch node, 2.7 fF on
ck and 2.9 fF on ckb (Magic extraction, capacitance only). `signoff/lane.toml` gives rx_qdiv its
layout, so every lane bench simulates the extracted divider, the fifteen others on the spine
included.

| Figure (schematic / extracted divider) | Typical | Slow | Fast | Limit | Bench |
|---|---|---|---|---|---|
| quadrature error, forwarded clock through the channel, vdd_tx 1.14 V | 14.4 / 13.4 ps | 12.4 / 10.2 ps | 17.2 / 16.6 ps | 25 ps at slow | quadrature |
| quadrature error, forwarded clock through the channel, vdd_tx 1.26 V | 7.9 / 6.5 ps | 14.7 / 14.5 ps | 9.9 / 9.2 ps | 25 ps at slow | quadrature |
| quadrature error behind the port clock, receive slice loads | 1.9 / 4.7 ps | 9.8 / 14.9 ps | 3.0 / 4.6 ps | 25 ps | qdiv |
| phase high time, error from 1,000 ps, receive slice loads | 9.0 / 27.9 ps | 9.2 / 34.9 ps | 4.4 / 13.9 ps | 50 ps | qdiv |
| divider phase error behind the port clock | 1.9 / 4.6 ps | 9.9 / 14.9 ps | 2.9 / 4.6 ps | 25 ps | clock |
| divider phase high time, error from 1,000 ps | 8.8 / 27.6 ps | 8.6 / 34.2 ps | 4.1 / 13.8 ps | 50 ps | clock |
| clock receiver duty error, settled | 0.4 / 1.2 ps | 0.8 / 0.4 ps | 4.2 / 4.6 ps | 8 ps | clock |
| clock receiver duty error, first 16 cycles | 1.1 / 2.2 ps | 20.0 / 20.9 ps | 17.0 / 17.4 ps | 25 ps | clock |

The table comes from `signoff sim` runs of commit 2193cfd, once with `--schematic` and once with the
extracted divider. The quadrature rows through the channel are measured with complementary 50 % duty
clocks at clk1g and clk1gb (40 ps edges behind 200 ohm), as the worst spacing over five settled
cycles with one neighbour pattern. A duty error at clk1g passes to the phase spacing, and data on the
clock lane's neighbours moves single spacings further from cycle to cycle than those five cycles
show. The rows behind the port clock (qdiv and clock benches) come from a clean 1 GHz clock of
150 ps rounded edges at the clock pad, with no transmitter, channel or neighbours; in the lane the
forwarded clock's shape and its neighbours' crosstalk add to these figures. The quadrature row is judged at slow only; the other corners are printed for
comparison. The phases stay high longer on the extracted divider, because its wiring slows the latch
nodes' PMOS write path more than the NMOS one. At slow, ckb at the spine tap rises 10 ps late against
ck on both netlists, which sets most of the quadrature error there.

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

### CI time

The CI run of e681a80 (`.ci/run` on a clean clone, empty HOME, nothing else on the machine) took
3,240 s on 8 cores: 48 s of tests, under a minute for `signoff run signoff/qdiv.toml` (DRC, LVS,
extraction, the qdiv bench at three corners and its planted fault), 2,416 s for the benches of
`signoff run signoff/lane.toml` and 735 s for its three planted faults. The specification aims at
30 minutes, and that row stays pending. CI must also stay at or under 24,000 CPU seconds and 60
minutes on 8 cores, and a machine of two cores needs the run under about 13,000 CPU seconds to
finish within CI's two hours. The lane and model benches print their CPU, counting their worker
processes. ngspice runs one thread, so for the decks the table gives the wall seconds of their runs
summed, from each run folder's file times, which count the time a run waited for a core while the
lane and model benches ran more processes than cores.

| Bench | Runs | Seconds | |
|---|---|---|---|
| lane (typical, slow, fast, slow at -40 C and 1.14 V) | 4 | 7,806 | CPU printed |
| comparator_lo, _mid, _hi | 9 | 4,123 | wall |
| offset | 30 | 2,938 | wall |
| model | 3 | 1,887 | CPU printed |
| quadrature | 2 | 492 | wall |
| clkrx_stop | 3 | 447 | wall |
| calswitch | 3 | 441 | wall |
| demux_capture | 3 | 371 | wall |
| clock | 3 | 358 | wall |
| ladder | 3 | 344 | wall |
| driver_channel | 6 | 277 | wall |
| logic | 1 | 206 | wall |
| mux | 6 | 197 | wall |
| input_path | 3 | 182 | wall |
| phase_load, demux_setup_hold, driver, pad | 15 | 102 | wall |
| qdiv configuration (drc, lvs, pex, qdiv bench at three corners, fault) | 1 | about 100 | CPU |
| planted fault of the model row (model bench at three corners) | 3 | 1,925 | CPU printed |
| total with the tests and the other two faults | | about 22,400 | |

Against the CI run of 100660c (2,575 s, about 17,400 CPU s) the lane at slow, -40 C and 1.14 V,
which the locked rows prbs_slow_cold and prbs_bits_slow_cold hold, adds a fourth lane run of about
2,000 CPU s, and every lane run printed 1,855 to 1,997 CPU s against 1,604 to 1,699 s. The decks'
summed wall seconds rose by about 30 % beside the fourth lane run (comparators 4,123 against 3,313 s,
offset 2,938 against 2,176 s), partly from waiting for a core; the CPU they used was not measured
apart from that. No cut pays for the fourth lane run yet, and the run stays within the 24,000 CPU
seconds and 60 minutes.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Icarus Verilog, Yosys with
read_slang, Python 3 with the packages of `requirements.txt` (cocotb and scikit-rf among them), and
`signoff`, the sign-off command installed on the machine. Only a verdict of SIGNOFF PASS, the last line
that `signoff run` prints, is signed off.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make model` | installs the Python packages and runs the link model at typical on the built-in channel: drift, 16 lanes, margin, phase sweep and bathtub figures, and `doc/plots/eye_model.png`, in about 70 CPU seconds |
| `make test` | installs the packages, netlists every cell from its schematic, draws the divider's layout, runs the project's tests, `signoff run signoff/qdiv.toml` and `signoff run signoff/lane.toml`, whole, followed by the pending list (3,240 s on 8 cores in the CI run of e681a80, see CI time above; the specification aims at 30 minutes) |

Other targets:

| Command | What it does |
|---|---|
| `make layout` | the divider's layout from `layout/rx_qdiv.tcl` into `build/layout/` (Magic, a few seconds) |
| `make layout-plot` | the layout's plot, `doc/plots/rx_qdiv_layout.png`, with KLayout |
| `make lane` | the transistor lane at typical, with its eye in `doc/plots/eye_typical.png` (about 25 CPU minutes) |
| `make logic` | the logic bench: cocotb cases on Icarus, the reset test and Yosys on every module |
| `make model-benchmark` | the model's speed, 16 lanes of 10^6 bits on the built-in channel |
| `make model-plots` | margin scan, bathtub and training trace, on the built-in parameter sets or on the files that `MODEL_PARAMS` names |
| `make correction-sweep` | the edge correction from 0 to 0.08 UI in steps of 328 counts of 2^-16 UI on the link model, each corner's blocks simulated in its own run folder, then the table in `doc/correction_sweep.rst` (about 20 CPU minutes) |
| `make crossed` | each block's shortest bench at the crossed cases of `benches/crossed/crossed.toml` |
| `make flash-calibration` | a whole flash calibrated through rx_calswitch on transistors, two mismatch samples at typical, one after the other (about an hour of one core a sample); sample 10002 stops short (listed) and the target then fails |
| `make lane-behavioural` | the lane bench on the behavioural views of the cells (`benches/lane/behavioural.spice`) |

In `signoff run`, the lane and model benches of a corner each simulate their blocks in their own run
folder, and neither reads the other's results or anything left from an earlier run. The lane bench
needs every block run that the model bench makes: the flash's input load and the ladder taps, the data
path's edge and coupled responses, the comparators' offsets, trim steps and decision delays (for the
calibration on the model and for the comparison pass) and the clock path's phases, clock-to-data delay
and crosstalk (for the comparison pass on the model's own clock). It starts its transistor deck as
soon as the comparators are measured, beside the clock path's block run.

`signoff run` also plants each fault of `signoff/lane.toml` in a copy of the project and expects its
row to fail: the pad metal sized as if the ESD diodes added nothing (pad_capacitance), the phase
integrator's gain doubled in rx_phase (logic_failures), and tx_driver's series resistor placed from
the kit's rhigh symbol instead of rppd (drift_errors of the model bench, whose block simulations then
see the slower driver). A model bench run at typical on a copy with that last patch applied, outside
CI, counted 500,504 drift errors and 27,737 errors over the 16 lanes, with the data's 20-80 % rise
at the flash input taking 705 ps against 138 ps without it.

The lane bench can start the forwarded clock later or earlier than the data by a given delay, every
edge keeping its own jitter, and its comparison pass moves the model's clock by the same delay:
`signoff sim signoff/lane.toml lane --corner slow --at clock_delay_ps=-72` (or `python3 -m pecrel.lane
--clock-delay -72` under signoff's environment). CI runs it at zero.

The model also takes a user's channel: `python3 -m pecrel.model --touchstone FILE.s4p` with `--drift`,
`--sj`, `--rj`, `--dj`, `--noise`, `--lanes`, `--bits`, `--seed` and `--correction` (counts of 2^-16 UI).

## Contents

| Path | Contents |
|---|---|
| `cells/*.sch`, `cells/*.spice` | leaf cells as xschem schematics and their netlists, made by `make netlists` |
| `layout/` | the Magic script that draws rx_qdiv, and the KLayout script of its plot |
| `cells/parents/` | parent netlists: tx_mux4, rx_flash, tx_slice, rx_clock, rx_slice, lane |
| `rtl/` | the lane logic in SystemVerilog, one module a file |
| `benches/channel/` | the channel generator, its netlist and the loss plot |
| `benches/blocks/` | block testbenches, one deck each |
| `benches/crossed/` | the crossed cases, a configuration run outside CI |
| `benches/correction/` | the edge correction sweep, a configuration run outside CI |
| `benches/calibration/` | the whole-flash calibration, a configuration run outside CI |
| `pecrel/` | the lane bench, the link model (modules named after the blocks they model), the characterisation, the calibration run in Icarus, the logic bench, stimulus, raw-file reader and channel measurements |
| `signoff/` | the sign-off configurations of the lane and of the drawn divider, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the model, cocotb cases in `tests/logic/`, the lane's captured flash streams in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design notes, crossed corners, the edge correction sweep, the lane control reference and plots |
