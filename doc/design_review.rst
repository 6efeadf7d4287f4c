Design review
=============

The plan of the lane was reviewed before any design work by reviewers who had no part in it and worked
concrete cases by arithmetic. A second reading of the plan and the specification added cases S1 to S6.
Each fault is listed with its failing case, its severity, the fix and the run or test that covers it.
Parts that are not built yet are named, and their rows stand in the pending list of the sign-off.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One divider edge cannot capture all four phases. The safe capture windows (600 ps after a sampling
       edge to 600 ps before the next) of the four phases share no point, so at the slow corner a 10 mV
       decision is taken a period late while a 300 mV decision is on time.
     - blocks prbs_corners
     - The I and Q comparators are captured on the rx_div2 clocked by IB and the IB and QB comparators on
       the one clocked by I. Every demux output holds for 4 ns.
     - demux capture bench (rows demux_setup, demux_hold, demux_errors) at every corner, and the
       transistor lane at every corner
   * - R2
     - An NMOS-input StrongARM at the low tap runs with its gate near 0.3 V and cannot resolve in 300 ps.
     - blocks offset_residual
     - PMOS pair at the low tap, NMOS at the high tap, both at the middle tap.
     - resolve benches of each comparator at its own tap at every corner; offset bench with 30 mismatch
       samples (offset_residual)
   * - R3
     - Four idle words are fewer than the receive pipeline holds, so the receiver never leaves active.
     - blocks wake rows
     - Sixteen idle words of zeros at least, recognised as 32 zero bits ahead of the elastic store
       (see S1 and S6).
     - model and logic wake cases (not built yet)
   * - R4
     - The elastic store loses its slip count at wake and shifts every word by one bit.
     - blocks wake rows
     - The store and every pipeline register keep contents and pointers through idle.
     - model and logic wake case with the phase parked at a UI boundary (not built yet)
   * - R5
     - An AC-coupled clock receiver loses an unknown number of edges at power-up and after idle.
     - blocks wake rows
     - rx_clkrx is DC-coupled against an RC self-reference tied to the middle tap while hold is high. The
       divider reset is a level released while the clock is stopped.
     - clkrx_stop bench (rows clkrx_false_edges, clkrx_missed_edges); the transistor lane starts the clock
       after the reset release; a transistor wake bench at slow and fast is not built yet
   * - R6
     - With thresholds too near the middle, a sample reads magnitude 1 only close to a crossing, and the
       phase average settles up to a sixth of a UI off.
     - degrades margin
     - The low and high taps are placed from the received edge measured at typical.
     - rx_ladder tap placement from the typical lane run; model phase sweep over one UI at every corner
   * - R7
     - The agreement row compares a jittered model with a silent transistor lane, so its verdict follows
       the sample grid.
     - blocks model_agreement
     - Both read the same seeded PWL edge jitter, and the comparison pass has the model's random jitter and
       noise off.
     - model_agreement at every corner, where the model's comparison pass reads the lane's own launch
       jitter and neighbours and samples on the model's own clock path
   * - R8
     - Ten fraction bits truncate the phase update to zero at high gain shifts, and the drift lag fails the
       drift row.
     - blocks drift_errors
     - The phase average and the second integrator carry 2g + 8 fraction bits and round only at the pick.
     - reference recovery in Python with 2g + 8 fraction bits, its drift tests; the model's drift rows
       and the logic's drift cases at g = 2 and g = 8, bit-exact with the reference
   * - R9
     - The CI budget undercounted the model and the lane; the driver energy counted both edges.
     - degrades the CI aim
     - Per-bit work in numpy, the lane bench runs only what its comparison needs, energy counted from the
       supply.
     - CI wall time printed by every CI run; energy row at typical

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Two payload words of zeros look like idle, freeze the phase average while the clock runs on, and
       drift then puts the frozen pick on the crossings.
     - blocks drift rows for real traffic
     - The zero pattern is provisional. Phase averaging resumes at the next received one while the clock
       runs, and idle is entered only when the clock is seen to stop.
     - logic case with long zero payloads under drift (rx_phase); the sequencer's part comes with idle
   * - S2
     - With a steep received edge the sample before a crossing reads magnitude 3, so the linear estimate is
       biased late and the pick can take the sample nearer the next crossing.
     - degrades margin
     - Taps placed from the measured edge, and a fixed edge-asymmetry correction where the phase sweep
       shows a bias.
     - typical lane eye and margin; the edge correction sweep's phase sweeps and drifting runs at every
       corner, which set the correction (2296 counts of 2^-16 UI, 0.0350 UI, for every corner)
   * - S3
     - Starting from zero, the phase average can sit half a UI from its target, where the wrapped errors
       cancel, and stay there through training.
     - blocks training
     - The phase average is loaded from the first crossing estimate and the second integrator is cleared.
     - recovery cold-start test over one UI of delay in 0.005 UI steps; the logic's cold-start case
       over the same steps
   * - S4
     - A stopped clock drags the receiver's RC reference down to the input, and the output chatters before
       hold is asserted.
     - blocks wake rows
     - The reference is bled weakly to the middle tap, so that it settles well above a stopped input.
     - clkrx_stop bench
   * - S5
     - With no ready signal from the receiver, the transmitter can start the clock before the divider reset
       is released.
     - blocks start-up
     - A static ready signal from the receive die. The clock starts only after the divider reset is
       released, and payload only after training completes.
     - logic case tx_held_until_ready_and_driver_until_calibrated
   * - S6
     - After drift has filled the elastic store, sixteen idle words do not flush the last payload word
       before the clock stops.
     - blocks idle entry
     - At least 32 idle words before the clock stops, which covers a full store, the pipeline and the
       largest deskew.
     - logic case that enters idle with the store nearly full (not built yet)

Review of the first lane
------------------------

The first lane was read as a design review would read it, with its netlists, benches, sign-off
configuration and the waveforms of a CI run, and its comparator, clock and driver benches were run
again at slow and typical.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The hi and mid comparators never reset their integration nodes, so a decision carried tens of mV
       into the next one and a 10 mV input repeated the previous decision at slow.
     - blocks prbs_corners
     - Every internal node, the tail included, is reset each cycle.
     - resolve benches (10 mV after small, 300 mV and rail-to-rail decisions of either sign) at every
       corner; the lane's flash_contradictions row
   * - L2
     - The mid comparator's NMOS and PMOS pairs drove the same nodes in opposite directions and a bypass
       cut the integration short.
     - blocks prbs_corners
     - The NMOS pair drives the integration nodes and the PMOS pair the sources of the PMOS latch
       devices, so both push the same way. No fixed bypass delay.
     - comparator_mid_resolve at every corner
   * - L3
     - A NAND output latch took two gate delays an edge and loaded the regeneration nodes.
     - blocks the resolve rows
     - Each latch node drives one small inverter, and q and qb each have one pull-up and one pull-down.
     - resolve rows; still above 300 ps at slow (pending)
   * - L4
     - Series calibration switches put a tap-dependent resistance between the data node and each gate.
     - blocks prbs_corners
     - No series element. One shared rx_calswitch joins the data node to a tap while the driver is off.
     - input_path bench (input_path_skew row, met after mid and hi were clocked through a gate that
       matches the lo comparator's clock inverter); calswitch rows; the lane
   * - L5
     - The resolve benches judged the lo and hi comparators at the wrong taps and impedance.
     - rows judge the wrong point
     - The benches take their taps from rx_ladder and their clock from an rx_qdiv phase.
     - resolve rows
   * - L6
     - The slow lane's errors were an all-ones output of dead lo and hi comparators, and the mid
       comparators alone can pass the PRBS rows.
     - can hide a dead comparator
     - Comparators per L1 to L4; the lane counts decisions that contradict the input.
     - flash_contradictions at every corner: 0 at typical, slow and fast in the CI run of
       eb65176. Before it, slow read 14, all on large falling edges where a hi comparator read 0
       while the input stood 150 to 200 mV above its tap at the characterised sampling instant. The
       clock receiver's 56 to 72 ps of added delay moved the lane's picked samples off those edges;
       the comparators themselves did not change, so the row watches for their return
   * - L7
     - The clock receiver was loaded by one lane's divider but counted as a sixteenth of the port.
     - blocks honest energy and quadrature
     - One rx_clkrx drives a spine to sixteen dividers (rx_clock, the other fifteen as one instance
       with m = 15). The lane's divider is on the port clock supply, counted at a sixteenth with it.
     - clkrx, qdiv, quadrature and lane benches; energy row
   * - L8
     - The clock lane's neighbours were held low.
     - hides a fault
     - Both carry seeded PRBS through their own drivers in the quadrature and lane benches.
     - quadrature_error at slow; the lane
   * - L9
     - TX-only rows were judged at one transmit supply a corner.
     - can hide a fault
     - Those rows carry at = {vdd_tx = [1.14, 1.26]}.
     - driver and mux rows
   * - L10
     - The recovery tests passed with either loop gain halved or doubled or the second integrator
       removed, and the energy test had no clock supply current.
     - hides a fault
     - Tests of the steady lag under drift with and without the integrator, of settling against 2^g
       words and of the first bit taken; the energy test carries a clock supply current.
     - tests/test_recovery.py, tests/test_lane_measure.py; the planted logic fault
   * - L11
     - The first pick dropped 1 to 3 bits because of a sign.
     - minor
     - next_bit = ceil((first - pick) / 2).
     - test of the first bit taken
   * - L12
     - The receive supply drew 0.83 mA with every clock stopped.
     - degrades energy
     - Traced to the clock receiver's bias (about 0.93 mA at typical, now on the port clock supply and
       counted at a sixteenth). The lane's own receive supply draws about 95 uA, 60 uA of it in the
       ladder. The receiver keeps running through idle, so its bias stays.
     - the lane prints each supply's static current; clkrx_stop prints the port and lane currents
   * - L13
     - The comparators took about 300 fJ a decision and the driver 1.29 pJ a bit.
     - degrades energy
     - Comparators at 122 to 192 fJ a decision at typical. The driver's crowbar is 0.09 pJ a bit, and
       the rest is the gate charge that the slow impedance needs.
     - resolve benches and mux and driver benches print their energy; energy row
   * - L14
     - Bench loads were light or ideal.
     - degrades every block row
     - Blocks are driven by their real previous stage and loaded by the next; rx_slice carries wire
       estimates on the data, phase and tap routes.
     - the block rows
   * - L15
     - The clock receiver's hold tie pulled the ladder's mid tap 80 to 97 mV low.
     - degrades wake margin
     - The tie goes to a divider of the receiver's own, and the filter resistor is cut off from the
       reference while hold is high, so that the tie alone sets it.
     - clkrx_stop prints the mid tap's deviation (4.2 mV at most); clkrx_start_duty_error at every
       corner; the lane at slow
   * - L16
     - The divider's reset held only while ck was low, and at fast it made a spurious I edge.
     - blocks start-up
     - The reset sets every node of the loop; the clock replica rests low.
     - qdiv_order_errors at every corner; the lane at fast
   * - L17
     - The docs disagreed with the runs.
     - minor
     - Every figure in the README names the commit and bench of the run that made it.
     - README

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With nothing in series before the gates, calibration must join the data node to a tap, which
       the driver holds at a rail through 50 ohm.
     - blocks calibration
     - tx_driver has a high-impedance state on en, enabled only once calibrated is high; one shared
       switch takes the data node to each tap in turn.
     - driver_off_current row; calswitch rows; the logic's calibration cases with the settling wait;
       a whole-flash calibration on transistors (make flash-calibration, run outside CI): mismatch
       sample 10001 at typical calibrated all twelve comparators, residual offsets -3.26 to +4.22 mV
       (README, Offset and trim); sample 10002 stops on a time step too small in the transmit pad's
       diode (pending). The driver's off current at ff and 125 C, 1.19 uA in the first cut, moved
       the calibration about 12 mV; with its supply legs switched it is 19 nA (crossed corners)
   * - F2
     - The clock receiver's reference follows a stopped input while the idle detector decides.
     - blocks wake
     - Handled by S4: the reference sits 111 to 122 mV above a stopped-low input at every corner.
     - clkrx_stop bench; the wake case comes with idle and wake
   * - F3
     - The mid tap sits at vdd/2 and the data's midpoint at vdd_tx/2, and the clock's neighbours move
       its edges.
     - degrades margin
     - The model carries the supply split and the clock crosstalk measured at each corner.
     - model phase sweep and drift rows at every corner
   * - F4
     - A receiver that leaves reset on a running clock settles its dividers in an arbitrary state.
     - blocks wake
     - The transmitter starts the clock only while ready is high and stops it when ready falls.
     - logic case rx_reset_alone_while_tx_runs
   * - F5
     - Fifteen spine loads as instances cost 28 % more lane time, and the offset row costs more than
       planned.
     - degrades the CI aim
     - One spine-load instance with m = 15; the offset bench stops a step once its majority is decided.
     - CI wall time in the closing note of each landing

Findings in the lane with the logic and the model
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - With hold high and the clock stopped low, the clock receiver's reference sat at 0.25 V at slow,
       and the lane's first 40 ns ran with ck high for 646 ps, so Q followed I by 330 ps.
     - blocks start-up and wake
     - The filter resistor reaches the reference through a gate that opens while hold is high.
     - clkrx_start_duty_error at every corner; the lane at slow
   * - N2
     - The lane measured its margin from the phase edge and the model from the mid comparator's
       sampling instant, so the two disagreed by 138.6 % at typical on the same picks.
     - rows judge the wrong point
     - The lane moves each pick by the mid comparator's sampling delay. That delay was first taken
       from the characterisation, and is now measured from the lane run's own decisions near
       crossings, so the characterised delay enters only the model's pass.
     - model_agreement at every corner; tests/test_lane_measure.py
   * - N3
     - The characterisation took decision delays on a 150 mV step with a 40 ps clock edge, and the
       fast lane's mid comparators decided on falling edges before their characterised instant.
     - degrades the model and flash_contradictions
     - The probes are clocked with the lane's 180 ps phase edge and stepped over the data's swing.
     - flash_contradictions (0 at every corner in the CI run of eb65176; 14 at slow before it, see L6)
   * - N4
     - The driver leaks 1.19 uA with en low at ff, 1.14 V and 125 C, which moves a calibration
       through the shared switch about 12 mV.
     - degrades calibration at hot fast corners
     - Each supply leg has a switch that en opens, and with en low the leg is pulled to the
       opposite rail, so each output device sits with its gate past its source: 17 and 19 nA
     - crossed case fast_hot_low (doc, crossed corners)
   * - N5
     - The clock receiver's settled duty error is 11.5 ps at fs, where its output stage's P and N
       move apart.
     - degrades quadrature at a crossed corner
     - The pre-driver is narrowed so that its edge carries as much of the P/N skew as the first
       inverter and the spine driver: 2.6 ps at fs, 0.7 ps at sf, at the cost of about 56 ps of
       receiver delay
     - crossed case fs
   * - N6
     - The whole CI run took 62 minutes against the 45 aimed at: the lane and model benches each
       simulated the same blocks at every corner, the lane waited for the clock path's block run
       before its own deck, and several block benches ran at a 5 or 10 ps maximum step through
       stretches where only a decision or a count is read.
     - degrades the CI aim
     - The lane and model benches of a corner share one characterisation, kept under a digest of
       its inputs; the lane runs beside the clock path's block run on 128 bits; the comparators'
       trim searches and clkrx_stop run at 50 ps and the resolve and demux runs at 10 ps. The
       benches now take 2,765 s (with a whole-flash calibration on one core beside them) instead of
       3,336 s (with three crossed-corner runs beside them for 12 minutes), but the new planted
       fault on a model row reruns the model bench with its block runs at three corners (956 s),
       so the whole run took 63 minutes (CI run of commit 31fdf79). The receiver's and the
       divider's benches then became one run of the clock path (commit 22605fb), whose CI run took
       72 minutes with the calibration on two cores beside it, every bench slower than in the run
       before (lanes 20 %, offset samples 22 %, comparators about 30 % in the sum of their run
       times). The model's drift and lane runs then went to four worker processes, the logic
       bench's synthesis to four Yosys runs at once, and the longer block decks to the KLU solver,
       the clock path and quadrature decks also to a relative tolerance of 3e-3. The CI run of
       cf60f9b, with nothing else on the machine, took 60 minutes: 2,636 s of benches, every core
       busy throughout (about 20,000 CPU seconds, of which the lanes take 5,400 and the 30 offset
       samples 5,300), and 890 s of planted faults, where the driver fault's block runs at three
       corners, two at a time, spend 340 s each in the clock deck and 90 s in the model. The new
       driver's larger devices and the faulted driver's slow clock edges took back part of what
       was saved. Not met. The shared characterisation was later removed, because a kept result can
       outlive the kit files or the simulator that made it: each bench now simulates its own blocks
       in its own run folder.
     - CI wall time printed by every CI run; tests/test_characterise.py for two characterisations
       that each simulate and write only in their own folders
   * - N7
     - Calibrating through rx_calswitch trims each comparator against the data node as the flash's
       own clock kick leaves it behind the switch. At the hi tap, whose switch is one PMOS 1 um wide,
       the node swings from -3.0 to +2.7 mV around the tap in every 500 ps and stands 2.5 mV above
       it 20 ps before each phase's edge. The threshold sweep of the whole-flash calibration of
       sample 10001, which drives the line through 50 ohm as the driver does in mission, then found
       the four hi comparators 3.0 to 4.2 mV high. The offset bench gives each comparator a node of
       its own with the other eleven inputs as 100 fF, so it does not see this.
     - degrades margin (offset after calibration)
     - none yet. Short runs of the whole flash on each tap put the node 2.70, 0.76 and 1.28 mV above
       the hi, mid and lo taps before each edge, with its mean within 0.05 mV of the tap. The kick
       is capacitive, mostly from the mid comparators' 10 um pairs returning their charge over about
       600 ps, so the switch's resistance sets only the mean: an ideal 50 ohm in its place still
       leaves 1.27 mV. Three wider switches (hi 5 um, lo 3 um, mid twice) moved no tap by more than
       0.12 mV. The fix lies in the mid comparator's reset or in a calibration that holds the node
       at low impedance
     - whole-flash calibration (make flash-calibration, outside CI), hi tap run of the same sample

Review of the corners
---------------------

The landing that carried the lane through slow and fast was read again with every leaf netlist, block
deck, parent, the lane and model benches, the RTL and its cases, and single runs of the review's own.
C12 to C15 belong with the port, idle and wake, and are listed there.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At slow each divider phase was high for 1,249 ps and low for 751 ps, because each phase's
       rising edge came from a 0.3 um latch pull-up, so the mid comparator's reset did not finish and
       its threshold moved 8.75 mV with the last decision.
     - degrades offset and margin at slow
     - rx_qdiv's latches are also written by clocked PMOS stacks, so every phase is driven on both
       edges and is high 1,000 ps within 20 ps at every corner and crossed case. Each comparator
       shorts pa to pb and xa to xb through its reset. The memory is not yet within 1 mV (lo 3.25,
       2.5 and 4.25 mV at typical, slow and fast in the CI run of 5ec2c78). It comes through the
       shared data node, where the other phases' comparators return charge as their reset starts,
       and not from the comparator under test; three attempts are recorded and the rows are pending.
       With the drawn divider extracted in every bench (CI run of 100660c) the phases are high
       1,000 ps within 27.6, 34.2 and 13.8 ps at typical, slow and fast (46.2 ps at slow_cold), the
       hi memory row is met (0.625, 0.625 and 0.875 mV), and lo and mid still miss.
     - qdiv_high_time_error in the clock bench; comparator memory rows in the resolve decks
   * - C2
     - The lo resolve row's recorded cause was wrong, and its three attempts resized one stack.
     - the resolve rows cannot be called out of reach
     - Each resolve deck prints the stage timeline of its slowest 10 mV change. A double-tail mid
       comparator (rx_comparator_mid_dt, outside CI) reads 291, 410 and 205 ps against 407, 558 and
       288 ps; it is not placed in the flash yet.
     - resolve rows (pending)
   * - C3
     - The fifteen-lane spine load was never reset and sat metastable at the operating point, so the
       port clock current read 1.98 mA at typical against 1.11 mA once reset.
     - wrong figure
     - rx_clock takes the lane's reset to its spine load. The lane's operating-point port clock
       current now reads 1,107, 871 and 1,390 uA at typical, slow and fast, within 0.1 % of
       clkrx_stop's static figure (CI run of f6ef421), and the same 1,107, 871 and 1,390 uA with
       the sixteen dividers extracted from their layout (CI run of 100660c).
     - the lane's static port clock current beside clkrx_stop's
   * - C4
     - The hi trim range covered about 2.9 sigma, and code -1 stepped 7 to 11 mV.
     - blocks calibration on silicon
     - Bits 0 to 2 sit on pb, and bits 3 to 5 are split in halves on pa and pb with the pa half
       driven through an inverter, so the sign boundary switches only bits 0 to 2. The range covers
       more than 10 sigma at every corner. Every trim device is made of unit fingers, and bits 1
       and 2 are split too; the step at the sign boundary is at most 1.32 median steps in the
       samples run at the three corners (fast sample 10 with the 1 Gohm shunt, the others with
       10 Gohm or 1 Gohm; the bench loses its time step in one sample or another, pending).
     - offset_range_ends, offset_search_undecided and offset_sweeps_clipped (30 samples); 10 samples
       at slow and fast outside CI
   * - C5
     - The mid and hi resolve rows were timed from the lo cell's matching gate, 28 to 54 ps after the
       phase edge.
     - rows measured at the wrong point
     - Every comparator is timed from its phase edge.
     - resolve rows
   * - C6
     - The lane and model benches shared one characterisation kept in build/characterised.
     - breaks the rule that benches share no results
     - Each bench simulates its blocks in its own run folder.
     - tests/test_characterise.py
   * - C7, C8, P2
     - The comparison pass had no data neighbours, sampled on the transistor lane's own phase edges
       and added the characterised decision delay on both sides.
     - model_agreement agrees partly by construction
     - One function builds the neighbour bits and launch instants for the deck and the pass. The
       judged pass samples on the model's own clock path, and the transistor sampling instant is
       measured from the lane run's own decisions near crossings. The pass on the lane's edges is
       printed beside it. The CI run of f6ef421 read 68.7 % at fast, where the model's pass
       started on the neighbouring sample for its first three words, because the lane's first
       words fall while rx_clkrx's reference settles and the model's clock had only the settled
       phases. The model's clock now takes each phase's offsets while the clock path settles from
       the clock path's block run, and a move per phase for each clock-lane neighbour edge; the
       lane bench at fast on 07e7624 reads 0.73 %.
     - model_agreement at every corner; tests/test_lane_measure.py (Q moved 60 ps, clock crosstalk
       zeroed, mid delay moved 100 ps, coupled response zeroed, a synthetic comparator of known
       delay)
   * - C9
     - The model used 0.035 UI of edge correction, which no sweep had chosen, and phy_regs reset to
       0.020 UI.
     - the logic's default was unjudged
     - ``make correction-sweep`` chose 2296 counts of 2^-16 UI over the three corners, held in the
       model and as phy_regs' reset.
     - tests/test_recovery.py ties the two; a cocotb case through the register path at g = 2 to 8
   * - C10
     - CI took 60 minutes on 8 cores, twice the specification's aim of 30.
     - threatens every landing
     - The receive slice lost 208 transistors (demux clock inverters shared, dummy dividers replaced
       by their input stage), the offset bench starts its trim search two codes before the turn that
       an untrimmed sweep predicts, and the clock decks and the model bench's clock path start from a
       preset reference. The CI run of 5ec2c78 took 47.5 minutes and about 20,200 CPU seconds. The
       30-minute aim stays pending with that figure.
     - CI wall and CPU seconds of each bench in the README
   * - C11
     - The slow lane's 14 flash contradictions moved with a clock change and were never explained.
     - can hide a comparator fault
     - Slow lane runs on 38eca78 with the forwarded clock 72 ps earlier and 250 ps later show no
       wrong decision. The mid comparators decide about 130 ps earlier on a falling input than on a
       rising one (their latch engages later when the input starts below the tap), and the hi
       comparators' instant in the lane lies about 50 ps after the characterised one, which is
       where the 14 counted contradictions came from. At 72 ps earlier the lane bench stops, since
       no single delay fits both directions. The lane now measures an instant for each direction
       and takes rising and falling crossings at their own instants in its margin and contradiction
       check, and the model's flash takes each comparator's characterised rising and falling delays.
       The slow lane on the extracted divider with the clock 72 ps earlier (d3285ec) then reads 0
       contradictions, a margin of 280.1 ps and the model 280.2 ps.
     - tests of the per-direction margin, contradiction check and model flash; the lane run at
       clock_delay_ps = -72 in the design notes
   * - C12
     - At slow, -40 C and 1.14 V the mid comparator settled past the Q and QB captures and took rising inputs 497 ps late.
     - blocks prbs_slow_cold
     - pa and pb bleed to ground through each decision.
     - prbs_slow_cold, lane capture rows
