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
       samples (not built yet)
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
     - rx_ladder tap placement from the typical lane run; model phase sweep over one UI (not built yet)
   * - R7
     - The agreement row compares a jittered model with a silent transistor lane, so its verdict follows
       the sample grid.
     - blocks model_agreement
     - Both read the same seeded PWL edge jitter, and the comparison pass has the model's random jitter and
       noise off.
     - model_agreement at every corner (not built yet); the lane's bench clocks already carry seeded edge
       jitter
   * - R8
     - Ten fraction bits truncate the phase update to zero at high gain shifts, and the drift lag fails the
       drift row.
     - blocks drift_errors
     - The phase average and the second integrator carry 2g + 8 fraction bits and round only at the pick.
     - reference recovery in Python with 2g + 8 fraction bits, its drift tests at 1 UI per 1,000 UI; the
       model and logic drift cases (not built yet)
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
     - logic case with long zero payloads under drift (not built yet)
   * - S2
     - With a steep received edge the sample before a crossing reads magnitude 3, so the linear estimate is
       biased late and the pick can take the sample nearer the next crossing.
     - degrades margin
     - Taps placed from the measured edge, and a fixed edge-asymmetry correction where the phase sweep
       shows a bias.
     - typical lane eye and margin; model phase sweep at every corner (not built yet)
   * - S3
     - Starting from zero, the phase average can sit half a UI from its target, where the wrapped errors
       cancel, and stay there through training.
     - blocks training
     - The phase average is loaded from the first crossing estimate and the second integrator is cleared.
     - recovery cold-start test over one UI of delay in 0.005 UI steps; model cold-start sweep (not built
       yet)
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
     - sequencer cases in the logic bench (not built yet)
   * - S6
     - After drift has filled the elastic store, sixteen idle words do not flush the last payload word
       before the clock stops.
     - blocks idle entry
     - At least 32 idle words before the clock stops, which covers a full store, the pipeline and the
       largest deskew.
     - logic case that enters idle with the store nearly full (not built yet)
