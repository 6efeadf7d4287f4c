Crossed corners
===============

The sign-off corners pair slow devices with a low supply and high temperature, and fast devices with a
high supply and low temperature. Each block's shortest bench was also run once, outside CI, at the
crossings that the specification's ranges allow. They are the corners of
``benches/crossed/crossed.toml``, and ``make crossed`` runs them again.

.. list-table::
   :header-rows: 1

   * - Case
     - Devices
     - vdd
     - Temperature
     - Resistors and capacitors
     - vdd_tx
   * - slow_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
     - 1.26 V (driver and mux rows at 1.14 and 1.26 V)
   * - fast_hot_low
     - ff
     - 1.14 V
     - 125 C
     - bcs
     - 1.14 V (driver and mux rows at 1.14 and 1.26 V)
   * - sf, fs
     - sf, fs
     - 1.2 V
     - 27 C
     - typical
     - 1.2 V
   * - slow_low_passives
     - ss
     - 1.14 V
     - 125 C
     - bcs
     - 1.26 V
   * - fast_high_passives
     - ff
     - 1.26 V
     - -40 C
     - wcs
     - 1.14 V

Results
-------

The runs were made on the schematic cells of the commit that adds this page. The comparator, pad,
driver, mux and demux benches ran as ``signoff sim benches/crossed/crossed.toml pad driver mux
comparator_lo comparator_mid comparator_hi demux_setup_hold`` at the six cases, and the clock benches
as ``signoff sim benches/crossed/crossed.toml clkrx qdiv``. The receiver's and the divider's
benches have since become one run of the clock path (bench clock, ``make crossed`` runs it), which
reads the same figures within 0.02 ps at typical; the results below come from the two separate runs.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow_cold
     - fast_hot_low
     - sf
     - fs
     - slow_low_passives
     - fast_high_passives
   * - pad_capacitance (180 to 220 fF)
     - 212.6
     - 187.8
     - 199.9
     - 199.9
     - 186.9
     - 211.9
   * - driver_impedance (42.5 to 57.5 ohm), worst
     - 55.5
     - met
     - met
     - met
     - met
     - met
   * - driver_off_current (100 nA), vdd_tx 1.14 / 1.26 V
     - 0.01 / 0.01
     - **1141 / 1186**
     - 12.8 / 13.6
     - 3.6 / 3.9
     - 36.4 / 38.6
     - 0.95 / 1.0
   * - mux_duty_error (10 ps), worst
     - 4.3
     - met
     - met
     - met
     - met
     - met
   * - comparator_lo_resolve (300 ps)
     - **574.6**
     - 274.1
     - **340.5**
     - **344.8**
     - **497.4**
     - 239.8
   * - comparator_mid_resolve (300 ps)
     - **846.6**
     - 273.0
     - **403.7**
     - **336.4**
     - **417.5**
     - 215.1
   * - comparator_hi_resolve (300 ps)
     - **478.2**
     - 214.1
     - 272.1
     - 272.9
     - **378.3**
     - 194.7
   * - demux_window_errors (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - clkrx_duty_error (8 ps)
     - 1.6
     - 4.7
     - 3.6
     - **11.5**
     - 2.2
     - 7.0
   * - clkrx_start_duty_error (25 ps)
     - 15.4
     - 5.0
     - 4.9
     - 12.3
     - 20.3
     - 20.8
   * - qdiv_phase_error (25 ps) and order errors
     - 3.5, 0
     - 0.2, 0
     - 2.5, 0
     - 1.5, 0
     - 8.0, 0
     - 2.5, 0

Figures in bold miss their limit. Every comparator decision of the resolve benches is right in every
case, so the comparators are slow but not wrong there.

The driver and the clock path were run again at the six cases on the cells of commit cf60f9b, with
the driver's switched supply legs and the receiver's narrower pre-driver (``signoff sim
benches/crossed/crossed.toml driver clock``, schematic). Every row is met:

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow_cold
     - fast_hot_low
     - sf
     - fs
     - slow_low_passives
     - fast_high_passives
   * - driver_impedance (42.5 to 57.5 ohm), range
     - 49.3 to 54.9
     - 43.8 to 47.8
     - 46.9 to 49.7
     - 46.8 to 51.8
     - 45.7 to 51.2
     - 48.9 to 50.8
   * - driver_off_current (100 nA), vdd_tx 1.14 / 1.26 V
     - 0.01 / 0.01
     - 17.4 / 19.1
     - 0.11 / 0.13
     - 0.02 / 0.02
     - 14.5 / 16.0
     - 0.11 / 0.12
   * - clkrx_duty_error (8 ps)
     - 2.6
     - 6.7
     - 0.7
     - 2.6
     - 3.3
     - 5.6
   * - clkrx_start_duty_error (25 ps)
     - 21.0
     - 7.3
     - 1.4
     - 4.0
     - 23.1
     - 19.5
   * - qdiv_phase_error (25 ps) and order errors
     - 3.8, 0
     - 0.3, 0
     - 2.3, 0
     - 1.4, 0
     - 8.6, 0
     - 2.7, 0

The start duty error at slow_low_passives, 23.1 ps against 25 ps, is the closest to its limit. The
pad, mux, comparator and demux benches were not run again, because their cells did not change.

The clock path was run again at the six cases after rx_qdiv's latches were given clocked PMOS stacks,
so that each phase is driven on both edges (``signoff sim benches/crossed/crossed.toml clock``,
schematic, with the divider and receiver of commit c497deb and the comparators of the commit before
it as the phase loads). Every row is met, and no case lies within 2 ps of its limit:

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow_cold
     - fast_hot_low
     - sf
     - fs
     - slow_low_passives
     - fast_high_passives
   * - clkrx_duty_error (8 ps)
     - 4.7
     - 5.5
     - 0.5
     - 5.4
     - 1.4
     - 5.6
   * - clkrx_start_duty_error (25 ps)
     - 18.3
     - 5.9
     - 1.7
     - 6.4
     - 20.8
     - 19.2
   * - qdiv_phase_error (25 ps) and order errors
     - 8.3, 0
     - 0.4, 0
     - 2.4, 0
     - 1.3, 0
     - 9.3, 0
     - 2.5, 0
   * - qdiv_high_time_error (50 ps)
     - 19.5
     - 2.1
     - 12.2
     - 6.3
     - 14.3
     - 3.5

The comparators' memory rows were not run at the crossed cases yet, and neither were the comparator
benches with the new reset and trim arrays.

The clock path was run again at the six cases on the extracted divider (rx_qdiv drawn), with the
clock receiver's output drivers M30 and M32 at 15.24 um (``make crossed CROSSED_BENCHES=clock`` on
commit 2193cfd). Every row is met. The start duty error at slow_low_passives lies within 2 ps of its
limit:

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow_cold
     - fast_hot_low
     - sf
     - fs
     - slow_low_passives
     - fast_high_passives
   * - clkrx_duty_error (8 ps)
     - 5.8
     - 4.9
     - 1.4
     - 5.8
     - 2.5
     - 5.2
   * - clkrx_start_duty_error (25 ps)
     - 20.2
     - 5.5
     - 2.7
     - 7.1
     - 23.1
     - 18.9
   * - qdiv_phase_error (25 ps) and order errors
     - 12.4, 0
     - 1.9, 0
     - 4.1, 0
     - 4.8, 0
     - 14.3, 0
     - 4.0, 0
   * - qdiv_high_time_error (50 ps)
     - 46.2
     - 11.3
     - 25.5
     - 27.5
     - 37.8
     - 12.7

With the output drivers at 15 um, as trimmed for the schematic dividers, the settled duty error
read 7.2 ps at fs and 6.1 ps at fast_high_passives on the extracted divider, and the start duty
21.4 ps at slow_low_passives. At slow_cold the first run's operating point did not converge with the
extracted divider and 15 um drivers (transient operating point, time step too small), while the
schematic divider converged; with 15.24 um it converges. Design notes, Clock receiver duty with the
drawn dividers on the spine.

Failures
--------

The driver's off current at fast_hot_low reached 1.14 and 1.19 uA at the two vdd_tx values, against
100 nA. It was the channel leakage of the output pair at 125 C in the fast corner (1.57 uA in M15
and 0.45 uA in M16, their gates held at their sources, read from the operating point of the
disabled driver). Through the calibration switch's 10 kohm it moved the data node about 12 mV off
the tap being calibrated. The driver now has a switch in each supply leg (M17, M18) and, with en
low, pulls each leg to the opposite rail (M19, M20), so each output device has its gate half the
supply past its pad-side source. The driver bench at fast_hot_low then reads 17.4 and 19.1 nA,
nearly all of it the drain junction of M15 (signoff sim of the driver bench on the schematic). The
table above keeps the figures of the first runs.

The comparators' clk-to-q at 10 mV misses 300 ps in every slow case and at sf and fs, as it does at
the slow sign-off corner, and by the most at slow_cold (847 ps for mid). The resolve rows are pending
with their three recorded attempts, and these cases are added to their record.

The clock receiver's settled duty error at fs was 11.5 ps against 8 ps. The crossing of ck and ckb
stayed within 1.3 ps of 500 ps, and the error, common to both, came from the three inverter levels
behind the comparator, which all rise late with a slow PMOS. The pre-driver (M38 to M41) is now
1.3/0.85 um instead of 3/2 um, so its slower edge carries as much of the skew as the other two
levels, and the clock bench reads 2.6 ps at fs and 0.7 ps at sf (signoff sim of the clock bench on
the schematic). The table above keeps the figures of the first runs; the other crossed cases were
not run again with the new pre-driver.

Comparator memory at the crossed cases
--------------------------------------

The lo comparator's memory row was run at the two crossed cases farthest apart, with the resolve
deck of commit 7529478 and the cells of 38eca78 (signoff sim of benches/crossed/crossed.toml,
bench comparator_lo, schematic). It misses 1 mV in both, by about as much as at the sign-off
corners, and every decision of the deck is right.

============  ===========  ==========  =============  =====
Case          Memory       Trim code   clk to q       Limit
============  ===========  ==========  =============  =====
slow_cold     2.5 mV       -1          605.5 ps       1 mV
fast_hot_low  2.75 mV      1           314.9 ps       1 mV
============  ===========  ==========  =============  =====

The cause is the one in the design note on the comparator memory through the data node. The lo
comparator's clk-to-q at fast_hot_low, 314.9 ps, also misses 300 ps. The mid and hi comparators and
the other four cases were not run for memory.

The three comparators were then run at all six crossed cases on commit 656d185, with the trim arrays
of unit fingers (signoff sim of benches/crossed/crossed.toml, benches comparator_lo, comparator_mid
and comparator_hi, schematic, outside CI).

==================  =====================  =====================  =====================
Case                lo memory, clk to q    mid memory, clk to q   hi memory, clk to q
==================  =====================  =====================  =====================
slow_cold           2.75 mV, 597.0 ps      2.625 mV, 905.5 ps     no figure
fast_hot_low        2.875 mV, 314.2 ps     0.625 mV, 300.8 ps     0.75 mV, 272.3 ps
sf                  3.5 mV, 369.8 ps       0.75 mV, 417.5 ps      1.125 mV, 315.9 ps
fs                  3.0 mV, 402.2 ps       1.375 mV, 376.0 ps     0.75 mV, 330.2 ps
slow_low_passives   2.625 mV, 532.7 ps     1.0 mV, 537.9 ps       0.875 mV, 443.8 ps
fast_high_passives  4.25 mV, 273.8 ps      0.75 mV, 278.9 ps      1.25 mV, 237.5 ps
==================  =====================  =====================  =====================

Every decision is right except in the hi deck at slow_cold. There the deck's first operating point
fails (transient operating point, time step too small) before the input capacitance and the first
step of the trim search, so that step reads no decision, the search walks to code -9, the deck
counts six wrong decisions and its memory search never leaves the end of its span. The run gives
no figure, and signoff voids it. The same deck with the cells of 38eca78, before the finger arrays,
fails the same way (code -5, six wrong decisions), so the arrays did not cause it; where in the hi
cell the operating point loses its way has not been read. The lo and mid decks converge at slow_cold, and the hi deck
converges at every other case. The memory misses 1 mV for lo everywhere, as at the sign-off corners,
and for mid at slow_cold and fs and hi at sf and fast_high_passives; clk to q misses 300 ps at every
slow case and at sf and fs.
