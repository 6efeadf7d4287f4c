Design notes
============

Each failure met while the lane was designed, with its cause and the fix. Figures come from schematic
simulations at the corner named.

Channel skin corners
   The first skin fit put its R-L corners at 350 MHz and 2.5 GHz, which left about 0.8 nH/mm of
   internal inductance in the line. The low-frequency delay rose to 150 to 220 ps and the input
   impedance to 95 ohm. The corners were moved to 2 and 8 GHz and the DC resistance carries the loss,
   which is how a 4 by 1.6 um copper line thinner than two skin depths behaves.

Driver series resistor spread
   A long rppd leg moves by +11 % and -10 % at the slow and fast corners, which leaves almost nothing of
   the +-15 % impedance window for the transistors. The leg is now three minimum-length segments, where
   the contact resistance (about 35 % of the total) has no corner and falls with temperature, so the leg
   moves by about 5 %. The window keeps 2.7 ohm at each end. The margin relies on the kit's contact
   resistance having no corner.

Two-point AC sweep
   ``ac lin 2`` in ngspice returns a single point, so the S21 reader raised on a valid run. The channel
   sweep uses three points or more, and the reader checks the row count.

Channel test that passed for the wrong reason
   ngspice accepts a resistor with no value, so a test of a broken channel deck failed only because of
   the two-point sweep. It was replaced by three real faults: an undefined parameter, a wrong port count
   and a missing ``.ends``.

Pad strap in the driver's impedance
   A first pad cell put a 5 ohm rppd strap between pad and core, while the driver's impedance bench
   measured at the driver. Seen from the bump, driver and strap gave 54 to 55 ohm at typical and 59 to
   60 ohm at slow, outside the +-15 % window. The strap is now a 0.2 ohm metal estimate and the driver's
   row is measured at the bump.

Driver duty error through the channel
   The same first driver arrived at the far pad with +10.4 ps of duty error at typical and up to 8 ps of
   rise-fall delay difference, which the forwarded clock would carry straight into the quadrature. The
   predriver was resized until the rising and falling delays matched, and the far-end duty error is
   now 2.1 ps or less.

Pattern-dependent mux delay
   The first tx_mux2 used a clocked-inverter select with the clock devices next to the output node. A
   floating node inside the stack shared charge with it, so each edge moved by up to 10 ps with the bit
   before last (17.9 ps duty error at typical). A transmission-gate select fed from static latch outputs
   removed the dependence.

Mux edge balance
   With the select fixed, the mux output fell about 20 ps slower than it rose, and once the real driver
   input (p/n 5/2 um) replaced the stand-in load the duty error rose to 3.65 ps. The select PMOS was
   doubled and the output inverter retrimmed to 2.0/1.3 um (0.32 ps). The result moves by about 1.8 ps
   for each 0.1 um of output PMOS.

Comparison operator in ngspice control scripts
   ``let x = a > b`` in a control block redirects output to a file instead of comparing, which showed as
   13 false bit errors in the mux bench. The benches use ``gt``, ``lt`` and ``ne``.

Self-biased clock receiver
   The first rx_clkrx used a self-biased complementary input stage. Its duty error followed the level
   of the reference by about 1 ps per mV and so followed the supply split between the dies: at slow it
   moved from -6 ps with vdd_tx at 1.26 V to +31 ps at 1.14 V, and reached 100 ps while the reference was
   settling. It was dropped.

Cross-coupled pseudo-differential receiver
   A second try with a pseudo-differential inverter pair and cross-coupling latched, which gave large
   hysteresis and up to 36 ps of duty error. It was dropped.

Clock receiver kept
   The input and the reference are halved towards vdd by matched rppd dividers, so that the NMOS pairs
   keep their tails saturated at both supply splits. The remaining duty error came from the P to N
   balance of the output drivers, and the P width was trimmed from 2.05 to 1.55 um (8.7 ps to -2.0 ps at
   typical). The trim moves the duty by about 3 ps per 0.1 um.

Reference bleed
   The bleed to the middle tap keeps a stopped input 111 to 122 mV below the reference at every corner.
   It also moves the threshold by a fifth of the difference between vdd/2 and the clock's mean, about
   12 mV at the split corners, and the duty figures include that cost.

Duty error right after a restart
   Right after the clock starts, with the reference still tied to the middle tap, the duty error at slow
   is about 100 ps, and the first phase spacings after reset read 606, 388 and 612 ps. The order of the
   phases is right and every edge is counted. The order check of the divider bench allows 250 ps for
   these first spacings. The cause (possibly a weak hold switch at ss with 0.57 V of gate drive) is not
   settled and matters for wake.

Shared demux input inverter
   The first rx_demux2 shared one input inverter between its two flip-flops, and its setup time was
   82 ps at slow. The master keeper loop had not settled when the master closed, so the old value fought
   the new data. A larger input inverter brought the setup down to about 47 ps.

Demux masters on the comparator output
   Driving the master switches straight from d cut the setup to about 8 ps at slow, but each time the
   other master opened it dumped its charge onto d and pulled the comparator output about 40 % towards the
   other rail just after the capture edge. Each flip-flop now has its own input inverter, so d sees gate
   loads only.

Late phase estimate on the received edge
   The first lane run at typical with transistor transmit, channel, clock path and demux (behavioural
   flash, 144 bits, no errors) picked each bit only 86 ps before the next crossing. The received edge
   leaves the rail sharply about 60 ps before the crossing and then settles slowly, so the sample
   before a crossing reads magnitude 3 while the one after it still reads 1 or 3, the linear estimate
   runs late, and a tie between two samples is broken towards the later one. A phase sweep of the same
   received data over one UI of delay (``make sweep``) gave a worst margin of 29 ps with the taps at
   0.2 and 0.8 of vdd and no correction. Taking a fixed 0.06 UI off every crossing estimate and moving
   the taps to 0.15 and 0.85 of vdd raised the worst margin of the sweep to 128 ps. No tap position
   alone cures it, because the same tap is met before a crossing of one polarity and after a crossing of
   the other. The correction is a constant of the recovery here and becomes a register of the logic.

Capture bench centred on the wrong threshold
   The first demux capture run with real comparators reported a setup margin of -7.6 ns and 4 wrong
   bits, although the lane decoded its PRBS. The bench had two stimulus faults. Its data was centred on
   vdd/2, but while hold is high the clock receiver ties its reference to the middle tap and pulls that
   tap down to 0.517 V, from which it recovers with a time constant of about 12 ns, so a -10 mV input
   sat up to 45 mV above the threshold. The data also changed only 250 ps before the I edge, when the
   comparator's input node behind the cal switches still lagged by 17 to 52 mV. The data is now built
   on a copy of the middle tap and changes 750 ps before the I edge. Setup and hold margins are then
   316 and 803 ps at typical, 248 and 701 ps at slow, 392 and 851 ps at fast, with no wrong bits.

Comparator input settling in the lane
   In the lane each comparator samples as little as 250 ps after a data transition. The cal switches in
   series with the input leave 17 to 52 mV of the previous bit on the input node at that point, so a
   small decision near a crossing depends on the bit before. The resolve benches change their input
   1 ns ahead of the clock and do not show this. The series switches were removed: the pair gates now
   sit on the data net, and calibration goes through one shared rx_calswitch that joins the data node
   to a tap while the transmit driver is in high impedance.

Middle tap pulled down by the clock receiver's tie
   While hold is high, the clock receiver's filter capacitor hangs on the middle tap through the tie
   and pulls it about 80 mV low. After hold is released the tap is still about 13 mV low 22 ns later,
   so the flash thresholds are off by tens of mV for roughly 50 ns after every start or wake. The lane
   bench releases hold at 12 ns and compares bits from about 36 ns on. The tie now goes to a divider of
   the clock receiver's own (two 100 kohm rppd legs and 2 pF of MIM), and clkrx_stop measures the
   middle tap moving 4.2 mV at most after a restart.

Comparators at the slow corner
   The first lane run at slow (ss, 125 C, receive supply 1.14 V, transmit supply 1.26 V) made 35
   errors in 143 bits, and the run in CI after the hi comparator was redesigned made 68 in 144. Its lo comparator never read below its tap and its mid comparator disagreed with
   the input at the sampling edge in 40 of 312 decisions, so the flash, not the capture or the recovery,
   loses the bits. The comparators' clk-to-q at 10 mV is above its 300 ps budget already at typical for
   the lo and mid cells. The redesigned hi comparator resolves in 250 ps at typical but takes the
   whole period with wrong decisions at slow. The lane's energy at typical rose from 3.30 to 4.51 pJ a
   bit between the two runs, in which the new hi comparator and the flash's wire estimates were the
   only changes to the lane, and the cause has not been traced yet. All three were redesigned (see the
   notes that follow), and every decision of the resolve benches is now right at every corner.

Divider reset release at fast
   At fast the lane's rx_qdiv made one I edge 210 ps after its reset was released, while the forwarded
   clock was still stopped, and so came up with its phases rotated by one step. The sample stream of the
   lane bench first took that lone edge as a sample and failed its 2x check. The bench now starts the
   stream once every phase runs. The reset now also pulls ab and bb high, so that every node of the
   loop is set whatever ck does, and the tx_mux2 replica rests low with its d0 tied low (it rested
   high, and its d0 latch was undetermined at the operating point, which put ck high at the release).
   qdiv_order_errors reads 0 at every corner.

Held output leaking into the next decision
   The first redesigned comparators gated the q pull-up straight from a latch node, so that node's load
   depended on the held q. At fast a +9 mV input after a 1 read 0 in 3 of 22 cases. Each latch node now
   drives one small inverter and nothing else.

Floating comparator tail
   The tail node of a StrongARM charged during reset to the highest input seen, 0.88 V against 0.73 V
   at fast, depending on earlier bits. The tail is now reset every cycle with the other nodes.

Current trim that acted as a capacitor
   Long trim devices gated by the trim bit added channel capacitance to the integration node, so code
   +8 moved the threshold -29 mV, the wrong sign. Devices gated by the tap fixed the sign but kicked the
   tap by 13 mV a cycle. The trim is now a binary set of switched MOS capacitors, bits 0 to 4 on one
   integration node and bit 5 (weight 32) on the other.

Kickback offset on the high comparator
   The three comparators of a phase kick the data node, while the taps sit on 4 pF. Near the hi tap the
   mid comparator's wide NMOS pair is fully on, which gives the hi comparator 11 to 18 mV of systematic
   offset, and up to 33 mV with every trim capacitor off. Calibration removes it, and the resolve
   benches search the trim code before they judge a decision.

Trim step at the code boundary
   In the 30-sample offset run the hi threshold dropped 11.1 mV between codes 0 and -1 in one sample
   and 7.1 mV in another, because code -1 switches 32 units on one node and 31 on the other. That jump
   sets the worst residual (6.46 mV). It is inside the residual row and has not been changed.

Offset bench kick on a pad-only node
   With only the pad's capacitance behind the 10 kohm calibration switch, the comparators' kick moved
   the data node 20 to 35 mV at the sampling edge, and the search trimmed that error in. The offset
   bench carries the channel's 2 pF on the node, where the kick is under 1 mV.

Offset runs that stopped short
   With a 100 ps maximum step two of eight mismatch samples stopped with a time step too small while a
   lo comparator regenerated, and the later measures printed a stale residual that passed the row. The
   deck now runs with a 50 ps step and checks after every resumed transient that it reached its stop,
   printing no figure otherwise.

Clock receiver at the port load
   With the spine of 800 um and sixteen dividers behind it, the first rx_clkrx output stage (1.55 um)
   gave 177 ps of duty error and 521 ps of delay. A pre-driver and a 14/12 um output stage, its P/N
   ratio trimmed between slow and fast, bring the duty error to 5 ps or less.

Driver rise delay with split gates
   Driving the output PMOS from a NAND of data and enable and the NMOS from a NOR put the rising edge
   23 ps late (duty error -21.5 ps). The NOR's series PMOS was cut from 30 to 20 um, giving 0.65 ps.

Driver energy
   The driver takes 1.31 pJ a bit at typical against 0.93 pJ of CV^2 for the line, pads and flash load.
   Only about 0.09 pJ of the rest is crowbar current. The remainder is the gate charge of the 300 um of
   output devices, which cannot shrink while the slow impedance at 1.14 V sits at 56.8 of 57.5 ohm.

Phase recovery too slow to synthesise
   ABC ran for more than 15 minutes on rx_phase, stuck on the divider of the word's mean error and then
   on a multiplier fed by deep loop logic. The mean is now a remainder plus floor(T x 2^21 / n), with the
   division done as a product with ceil(2^34 / n) (checked exact for every n and T), and the eight
   candidate sums are registered a word ahead so that the loop only selects one.

Binary tap counter in the calibration
   A tap counter that changes from 01 to 10 can decode another tap for a moment and close the wrong
   calibration switch. The select is a registered one-hot code, and every output of phy_seq is a flop.

Calibration case judged against the rounded ideal code
   The logic's case that calibrates twelve comparators on the model's offsets demanded every code within
   one step of the rounded ideal. With 5 mV rms of noise against a step near 2 mV, a majority of 32
   decisions lands two steps off in about 2 % of searches, and seed 1 puts ib_hi at -6 against -4. The
   RTL and the model's own search agree on that rate over 240 and 60,000 comparators. The case stays in
   as a listed miss, and a second case holds the RTL to the model's search exactly without noise.

Built-in step responses one sample early
   The running sum that turns the built-in channel's impulse response into a step response included its
   own sample, which put every built-in response 1 ps early. A single-pole case with a known answer
   found it.

Noise-free phase sweep missing a dithering pick
   At fast the linear estimate runs about 0.1 UI late, and noise moves the phase average across the
   midpoint between two samples, so the pick takes the sample 150 ps before the next crossing. A
   noise-free sweep cannot show this. The bathtub is taken from a drifting run with every impairment,
   and the edge correction (0.035 UI, one value for every corner) was chosen on it.

Balanced latch in the characterisation
   The characterisation's comparator bench started with the output latch balanced at its operating
   point (q and qb near 0.52 V), so the first decision read wrong. The bench sets q low and qb high
   with .ic before the first clock.

A subcircuit of a hundred ports
   With the 24 demux outputs and the 72 trim bits as ports, rx_slice had 105 ports and the lane 121.
   ngspice then left the supply port of rx_slice unconnected inside it without a warning: the receive
   supply drew nothing and the divider's phases swung to 0.5 V. A test deck showed the port lost from
   the hundredth on whenever the subcircuit holds another instance. The demux outputs are now probed
   inside rx_slice, which brings the lane to 97 ports.

Lane operating point
   The first lane with the new cells found no operating point: gmin and source stepping failed on
   floating nodes of the clock receiver and the demux latches. The lane runs with rshunt=1e12, which
   adds 1 pA at 1 V on each node.

Clock receiver duty after the input divider change
   Once the input and the reference were divided by three toward vdd and the tails were doubled, the
   clkrx bench read 11.1, 11.0 and 10.6 ps of duty error at typical, slow and fast (schematic). In the
   typical and slow waveforms ck and ckb cross each other within 1.9 and 8.2 ps of 500 ps, while each
   of them rises 13 ps (typical) and 19 ps (slow) later than it falls, which leaves ck about 11 ps
   short of its half period. The 14/12 um output stage had been trimmed so that this skew cancelled
   the larger error of the first pair with the input halved, and the new divider left little of that
   error to cancel. The output stage is now 15/11 um, and the clkrx bench reads 4.0, 0.4 and 5.7 ps.
   The divider switches on the rising edges of ck and ckb, which move together, so quadrature_error
   at slow stays at 9.1 and 15.5 ps for vdd_tx of 1.14 and 1.26 V. The duty of ckb is now about 17 ps
   short at slow, which no row measures and the divider does not use.

Lo comparator sampling after mid and hi
   The lo comparator switches its PMOS tail through a clock inverter of its own. On the loaded phase
   wire (about 110 ps from 20 to 80 % at typical) that inverter put the lo tail 34, 46 and 24 ps
   behind the phase edge that clocked mid and hi at typical, slow and fast (input_path, schematic).
   The complementary phase cannot replace the inverter, because each falling edge of rx_qdiv comes
   from the weak pull-up of its latch, and IB falls 173, 251 and 120 ps after I rises in the same
   runs. A wider inverter alone left at least 12 ps at typical. The lo cell now also passes clk to
   the mid and hi comparators of its flash through an always-on transmission gate (6/12 um) as
   clk_matched, and its inverter NMOS was cut from 6 to 4 um, so the three tails switch 39, 54 and
   28 ps after the phase edge and input_path_skew reads -1.4, -2.4 and -0.1 ps. The lo decision is
   slower for it (comparator_lo_resolve 348, 497 and 240 ps against 338, 472 and 232 ps), and the
   characterisation clocks its mid and hi probes through a lo cell, so every decision delay is still
   taken from the phase edge.

Lane margin taken at the phase edge
   The lane measured its margin from the phase clock's 50 % crossing to the nearer crossing of the
   data, while the model's comparison pass measures it from the mid comparator's sampling instant,
   its characterised decision delay after that crossing (100 ps at typical). The two figures were
   therefore 79.0 and 188.6 ps at typical on the same bits (138.6 %). On the data of that typical run
   the pick is the same sample in both, and the model's crossings sit within 11 ps of the
   transistor's. The lane now moves each picked sample by the mid comparator's decision delay from the
   characterisation of the same corner, and the same runs give 179.5 against 188.6 ps at typical and
   451.9 against 446.0 ps at fast.

Decision delays taken on a small step and a sharp clock
   The fast lane counted 16 mid decisions that read 1 on falling edges while the input was 60 to 160
   mV below the tap at the characterised sampling instant (74 ps after the phase edge). The data
   crossed the tap about 50 ps after the edge in each of them, so the comparators had taken the input
   earlier than the characterisation said. That bench clocked each comparator with a 40 ps edge and
   stepped its input 150 mV either side of the tap, while in the lane the phase edge takes about 180
   ps from rail to rail, so the tails turn on well before its 50 % crossing, and the input swings from
   rail to rail. Taking the rise and fall delays apart on the same run still left 14. The
   characterisation now clocks its probes with a 180 ps edge and steps the input over the data's own
   swing at its steepest slope from the data path run, and the fast lane counts no contradiction.
   The longer delays at slow needed the delay search widened to 400 ps after the edge.

Clock receiver reference while hold is high
   With the clock stopped low and hold high, the 25 kohm filter resistor R3 outweighed the tie
   divider (about 50 kohm Thevenin), and ref sat at 0.25 V instead of vdd/2. The transistor lane at
   slow then failed its sample stream check, with Q only 330 ps after I, and a clkrx_duty run at slow
   with the lane's sequence (clock started at 4 ns, hold released at 12 ns) showed ck high for 646 to
   654 ps over the first sixteen cycles and still 513 ps at 58 ns, as ref climbed with the 20 ns time
   constant of R3 and C1. R3 now reaches ref through a transmission gate (M46 and M47, 4 and 8 um,
   about 0.5 kohm) that opens while hold is high, so the tie alone holds ref at 0.570 V at slow until
   hold is released. The clkrx bench starts the clock from stopped low and releases hold 8 ns later,
   and its start figure (clkrx_start_duty_error) reads 4.6, 15.7 and 18.6 ps at typical, slow and
   fast, mostly the offset between the receive die's vdd/2 and the clock's mean at vdd_tx/2. When
   hold is asserted after a long stop, C1 shares its charge with the tie's 2 pF, so at the clkrx_stop
   restart 101 ns later ref is still 55 mV low at slow and ck is high for 533 to 536 ps. Every edge
   is still counted, and the wake case that comes with idle must allow for it.

Whole-flash calibration aborted on the transmit pad's diode
   The calibration of a whole flash through rx_calswitch (make flash-calibration) stopped with no
   residual in both of its first samples. The deck read this as ngspice returning from a stop point
   short of its stop time. Its log shows the cause: the transient aborted with a time step too small
   in the transmit pad's vdd diode (sample 10002 at 14.4 ns, after the first stop), and the data then
   ended short of the stop. With the driver off, its output and the pad behind it are held only by off
   transistors and diodes. A 1 Tohm shunt on every node (option rshunt, as in the lane deck) carries
   both samples past that point, and the deck now checks that its data reach each time it reads.
   Resuming an aborted transient restarts it from zero in ngspice, so the deck never resumes after a
   short stop; it stops with aborted = 1.

Whole-flash threshold sweep aimed from a sample taken before its level
   With the shunt, mismatch sample 10001 calibrated all twelve comparators, but its threshold sweep
   did not converge: the lo and mid brackets were still 1.8 and 2.6 mV wide after 48 levels, and
   after 29 levels every hi bracket had crossed (a 0 read 0.03 to 2.8 mV above a 1), so the hi
   sweep stopped with no width left. The sweep source was set at the QB read of one period and
   the decisions of the next period were read, but I, Q and IB sample that period 1.0, 0.5 and 0.01
   ns before the source moves. In the log of the first hi level, I sampled the node at 0.595 V (the
   mid sweep's last level, 425 mV below the hi tap) while QB saw 1.007 V. The aim, learnt from the
   widest bracket's comparator (I), then took the source up by 425 mV, and the next levels drove the
   node to 1.43 to 1.45 V, into the pad diodes. Each bracket took the node voltage 20 ps before its
   own comparator's edge, which holds only for a settled node; QB sampled each level 0.49 ns after
   steps of up to 0.4 V (about four time constants of the 50 ohm source on the line), and the
   brackets crossed. This was read from the sample's log; the node's waveform was not kept. The
   sweep now reads the decisions of the second period after each level, which every phase samples
   at least 0.99 ns after the source moves.

Driver off current at the hot fast crossing
   With en low, M15 and M16 held their gates at their own sources, and at ff, 1.14 V and 125 C
   their channels leaked 1.57 and 0.45 uA, so the pad carried their difference of 1.13 uA plus
   14 nA from the drain junction of M15 (operating point of the disabled driver at the crossed case
   fast_hot_low). A series switch in each supply leg alone cut this only to 1.00 and 1.03 uA at
   vdd_tx of 1.14 and 1.26 V, because the node between two off devices rises by only about 40 mV at
   125 C, and a longer channel leaks more in the NMOS for the same on-resistance. Each leg now has
   its switch (M17, 880 um, and M18, 320 um), and while en is low M19 and M20 pull the leg to the
   opposite rail, so each output device has its gate half the supply past its pad-side source.
   M15 and M16 were widened to 260 and 95 um and R1 shortened to 0.62 um to hold the impedance. The
   driver bench at fast_hot_low reads 17 and 19 nA, and the driver, driver_channel and pad benches
   meet every row at typical, slow and fast. The cost is 4 % more driver energy a bit, 12 uA
   through the switches of a disabled driver at fast_hot_low, and about 25 ns for the legs to follow
   en, which changes only when calibration starts and ends.

Clock kick on the data node during calibration
   While a tap is selected, the data node carries about 2.4 pF of line and pads behind
   rx_calswitch, and the clock edges of the four flashes move it in a 500 ps sawtooth whose mean
   stays within 0.05 mV of the tap, because the kick is capacitive and draws no DC current through
   the switch. In short transients of the whole flash on one tap (clocks running, no search, the
   codes of the whole-flash calibration, mismatch sample 10001, typical), the node stands 2.70, 0.76
   and 1.28 mV above the hi, mid and lo taps 20 ps before each phase's edge. At the hi tap most of
   it comes from the four mid comparators, whose 10 um pair draws charge from the node when the
   tail falls and returns it over about 600 ps, longer than the 500 ps between edges, as the 0.6
   and 0.3 um reset devices pull the drains and the tail back up. With their inputs fed from a copy
   of the node, the mid comparators leave -0.10 mV at the hi tap. An ideal resistor in place of the
   switch leaves 2.77, 2.55, 1.27 and 0.19 mV at 1 kohm, 250, 50 and 10 ohm, and wider switches
   (hi 5 um, lo 3 um, mid doubled) raised the off capacitance to 7.5 to 9.7 fF and moved no tap by
   more than 0.12 mV. rx_calswitch is unchanged, and the fix is left to the mid comparator's reset
   or a calibration that holds the node at low impedance.

Clock receiver duty with a slow PMOS and a fast NMOS
   At fs the clock bench read 11.5 ps of settled duty error, and a waveform run of the same netlist
   showed x and y within 1.1 ps and the crossing of ck and ckb within 1.3 ps of 500 ps, while ck and
   ckb were each high for only 488 and 486 ps and crossed each other at 0.534 V instead of vdd/2. The
   error is common to both phases and comes from the three inverter levels behind x and y, which all
   rise late when the PMOS is slow. The first inverter (M22) and the spine driver (M30) took 24 and
   20 ps off the high time of ck, and the pre-driver (M38), which rises on the falling edge of ck,
   gave back only 31 ps. M38 to M41 are now 1.3/0.85 um instead of 3/2 um, so the pre-driver's
   slower edge carries as much of the skew as the other two levels, and the clock bench reads 2.6
   and 0.7 ps at fs and sf and 0.4, 0.9 and 4.7 ps at typical, slow and fast, with every clock row,
   clkrx_stop and quadrature_error at slow (12.3 and 15.1 ps) met. Stronger cross-coupling of out
   and outb widened the spread between fs and sf in screening runs, because each cross-coupled pair
   holds a rising node back with its NMOS and a falling node with its PMOS. The balance costs about
   56 ps of receiver delay at typical and raises clkrx_start_duty_error at slow from 15.7 to
   20.2 ps. The lane at typical then read 0 errors of 128 bits and a margin of 283.8 ps.

Edge correction from a recorded sweep
   The model used an edge correction of 0.035 UI, chosen on the circuits of an earlier commit, while
   phy_regs reset to 1311 counts (0.020 UI). 0.035 UI is no whole number of 2^-16 UI, so no register
   value reproduced the model's recovery bit-exactly at g = 5 to 8, and the logic left reset running a
   recovery that no row judged. The correction is now one count of 2^-16 UI, held in the model and as
   the register's reset, and ``make correction-sweep`` chooses it over the three corners. A first
   choice by the largest worst-corner margin of the noise-free phase sweep took 984 counts (197.5 ps at
   typical against 187.8 ps at 2296 counts). The model bench on commit 05cbc3d then counted 6 drift
   errors at fast and a worst margin with every impairment of 0.01 to 0.04 ps at every corner. A
   drifting run at fast with every impairment put over 4,000 picks within 100 ps of a crossing, all
   where the drift had added 150 to 250 ps or 650 to 750 ps of delay and all in one drift direction,
   and none at 2296 counts. Jitter and noise move the phase average of the three-level estimate away
   from its noise-free value, in either direction. With no correction, at typical and a delay of 160
   ps, the noise-free average settles at 0.749 UI, where the pick meets a crossing (sweep margin 0.0
   ps), while with every impairment it stays between 0.59 and 0.67 UI and no pick comes within 400 ps
   of a crossing. The sweep therefore adds two drifting runs of 200,000 UI with every impairment at
   each correction and chooses the largest worst-corner margin of those runs, taken over each
   correction and its neighbours, because at fast the margin collapses between 1968 and 1640 counts.
   That gives 2296 counts (0.0350 UI).

Divider outputs as each other's complement
   Clocking each demux flip-flop by one rx_div2 output with the other as its complement would have
   needed no clock inverter at all, but p1 falls 155, 224 and 108 ps after p0 rises at typical, slow
   and fast (and p0 after p1 likewise), under six demuxes and 30 fF of route. Each output rises behind
   a latch node that the write stack pulls down, and falls only when the other node rises through its
   0.3 um keeper. Every flip-flop would then spend about 200 ps of each edge with both latches open
   through one device type. rx_demux_clock now makes the complement of each capture clock once for
   the six demuxes of a divider, one inverter later. In a sweep outside CI of one demux with its
   complement moved against its clock from -400 to +400 ps (data changing 1 ns after each capture,
   both polarities), neither output moved by more than 75 mV at typical, slow or fast, so the skew of
   one shared inverter is far inside what the flip-flop tolerates.

Load cell read with a 10 ps step
   The first phase_load run compared rx_div2_load with the divider's clock input at a 10 ps maximum
   step and read 1.38 % at fast (3.097 against 3.138 fF on a rising edge, and the reverse on a falling
   one), with both cells' charge settled inside the window. The load cell's output carries only its
   own drains and switches in a few ps, so its Miller current fell between time points and the
   integral of the meter current missed part of it. At a 0.5 ps step the two cells read 3.1385 and
   3.1382 fF. The bench now holds the step to 2 ps and reads at most 0.12 % at every corner.

Trim range and the step at code -1
   With bits 0 to 4 on pb and the sign bit's 32 units on pa, code -1 switched 63 units at once.
   The comparator's own offset depends on the capacitance of pa and pb (hi read 1.6 times its
   code-0 offset at code -1), so the step from 0 to -1 carried a random share of each sample's
   offset: 8.6 and 14.5 mV against a 1.4 mV mean step in hi in two samples of the offset bench, and
   up to 6.9 times the mean step in lo in ten samples of threshold sweeps, all at typical. The lo and
   hi arrays covered only 1.9 to 3.5 sigma of the untrimmed offset, hi at slow the least. Scaling
   the bits by width alone left the jump as it was. Moving the sign bit to pb behind an inverter,
   with a fixed 32 units on pa, made the step smooth but left flat the end of the range where pb is
   heavy, and hi would have reached about 60 mV at slow once centred, against the 72 mV that
   4.5 sigma needs. The array now keeps bits 0 to 2 on pb and splits bits 3 to 5 into halves on pa
   and pb, one half driven through an inverter, so code -1 adds 7 units, the full range moves 63
   units from one node to the other, and a fixed reference on pa centres the range on code 0.
   Every bit is one device whose width carries its weight, because the PDK draws one width and
   length error for each instance and 32 parallel units of 0.15 um would carry one 4 nm width error
   32 times. The steps show the narrow PMOS devices about 15 nm short of their drawn width and the
   NMOS devices about 10 nm over it, which put the lo step at code -1 at 1.75 times its neighbours
   until every width was corrected by that amount. What is left at code -1 is mostly the mismatch
   of the trim devices themselves (with it switched off, two of the three samples that showed a
   large step came back to one step), and a longer unit (lo and mid 0.6 um) holds its spread to
   about a quarter of a step (one sigma).

Sign bit through a weak inverter
   With the sign bit's 32 units on pb behind a 0.3/0.15 um inverter, the step from code 0 to -1 in
   lo was -22 mV, the wrong sign. The capacitor couples pb's swing into the inverter's output, which
   the small devices could not hold during the integration, so the bit worked at a fraction of its
   size. Each trim inverter is now 8 um, and an ideal inverter in its place moved the step by no more
   than 0.3 mV at typical.

Threshold sweep started after a jump
   A threshold sweep that began right after a sweep 100 mV away took its first decision while the
   line behind 50 ohm was still settling, decided on the wrong side and closed on a threshold 5 mV
   off. Each sweep now starts with one period at the middle of its bracket whose decision is not
   used.

Range end outside the sweep
   After the resize the lo range end at code -32 lies beyond -160 mV, and the sweep at that code
   read -159.9 mV in both samples of a short run, the edge of its bracket. The range sweeps now span
   320 mV, and a sweep whose bound never moved is counted in sweeps_clipped, which is held at 0.

Step at code -1 at slow
   In the offset bench at slow (10 samples) the step from code 0 to -1 reached 4.93 mV in hi against
   a 3.20 mV median step (sample 3) and 3.83 mV in mid against 1.74 mV (sample 4), while every step at
   code -1 stayed within 1.49 median steps at typical (30 samples) and 1.04 at fast. Thresholds swept
   three times at codes 0 and -1 in one run of each sample moved by up to 2.0 mV in mid, because at
   slow the comparators keep part of their last decision (design review C1), so the mid figure is
   mostly the measurement. The hi step repeated within 0.1 mV. It comes from the mismatch of the trim
   devices that switch at code -1, which at slow, where the step is smaller, amounts to half a step
   in one sample of ten. A longer hi unit would narrow it as the square root of its area, and has
   not been tried. The attempts on the step at code -1 were: binary widths with the sign bit on pa
   (8.3 and 13.6 mV in hi at typical), the sign bit on pb behind an inverter (smooth, but hi's range
   at slow short), bits 3 to 5 split with 0.36 um units (lo up to 1.64 steps at typical), and the
   present array. The figures of the first and third come from threshold sweeps outside the bench
   (two and ten samples).

Forwarded clock inverted in the clock path's block run
   The model's comparison pass on its own clock path disagreed with the lane by one sample: the
   characterisation put the I edge at 1648.6 ps within the 2 ns period at typical and the lane's own
   phase edges at 1118.3 ps, while every phase spacing agreed within 2 ps. The clock deck built the
   replica mux with d0 high and d1 low, where tx_slice ties d0 low and d1 high, so its forwarded clock
   was the lane's inverted and every phase came half a period late. The deck now takes the lane's
   polarity, and the I edge reads 1148.6 ps.

Phase load of the clock path's block run
   With the polarity mended the characterised I edge was still 30.3, 52.3 and 16.7 ps later than the
   lane's at typical, slow and fast. The clock deck loaded each divider output with a capacitor equal
   to a flash's clock charge, while in rx_slice the phase runs through 10 ohm of wire and the mid and
   hi comparators hang behind the lo cell's transmission gate, so the phase reaches its midpoint
   sooner: 20 to 50 % in 35.5 ps in the lane against 52.1 ps in the deck at typical (20 to 80 % in
   131.5 against 121.6 ps). A run of the clock deck with the four flashes and the wire in place read
   1119.6 ps and the lane's edge shape, for about 20 % more simulation. The deck now loads each phase
   that way.

Sampling instant of the lane at one clock phase
   The lane's margin is taken at the mid comparator's sampling instant, which is read from the lane's
   own decisions near crossings of their taps. At one clock phase every crossing keeps its place
   between two samples, and at typical the decisions agreed with the input at every delay from -1 to
   276 ps after the phase edge, so the run said nothing about the instant. The lane now sends two
   more words after the compared ones in which the forwarded clock slides evenly by half a UI, so that
   crossings pass every sample. The mid comparators' decisions then agree only between 91 and 138 ps
   at typical, 154 and 186 ps at slow and 39 and 85 ps at fast, at a cost of 32 UI of simulation.

Characterised decision delays against the lane's decisions
   The characterised mid decision delay (146.9 ps at typical, the mean of 189.6 ps for rising and
   104.2 ps for falling inputs, and 109.3 ps at fast) lies outside the interval in which the lane's
   own mid decisions agree with their input (91 to 138 ps and 39 to 85 ps), and the hi delay at
   typical (73.5 ps) lies before the lane's 89 to 132 ps. The probes were clocked with a copy of the
   lane's phase edge instead of the 180 ps ramp (mid 151.6 ps) and driven with the received edge
   instead of a ramp at its steepest slope (mid 143.1 ps), so neither shape explains it. Not yet
   traced: the probes decide once from rest, with code 0 and a node of their own, while the lane's
   comparators decide every 2 ns after a low phase of about 830 ps, with their trims, on a node that
   eleven others kick.

Clock crosstalk on the model's clock
   The model moves every phase edge by a quarter of the I edge's peak-to-peak crosstalk for each
   clock-lane neighbour that switches beside it, later for a rising neighbour. The clock path's block
   run at typical, with the lane's polarity, moves I and IB by -9.2 and -9.6 ps and Q and QB by +3.8 ps
   for each edge of both neighbours together, so I and IB move against the model's sign and Q and QB
   by less. On the compared bits of the lane at typical the pass moved by 3.8 ps when the crosstalk
   was set to zero.

Model pass on its own clock at fast
   In the CI run of f6ef421 the model's comparison pass at fast read 105.8 ps against the lane's
   338.4 ps. Rerun on that lane's raw file and block runs, the pass picked for the first three words
   the sample 500 ps before the one that the lane picked. The recovery starts from its first crossing
   estimate, which came from sample 8 of the run: the data fell through the lo tap there, and the
   lane's lo comparator read it 30 mV above the tap while the model, whose I edge stood 11.5 ps later,
   read it 10 mV below. The estimate then put the phase average at 0.726 UI instead of 0.840 UI, on
   the other side of the pick boundary at 0.75 UI, and the loop took three words to move across. The
   lane's first words fall while rx_clkrx's reference still settles after hold falls at 12 ns. The
   clock path's block run, which starts the same way, has I and IB 11 to 16 ps late and Q and QB
   about 9 ps early at the first edges at fast (14 ps either way at slow), decaying over about
   100 ns, and the model used only the settled phases. The block run now also gives each phase's
   offset from its settled place for every edge before the settled window, and the model's own
   clock adds it from the forwarded clock's first edge. Rerun on the raw files of f6ef421, the
   judged pass reads 340.9 ps at fast (0.7 %), and 323.6 and 328.6 ps at typical and slow.

Clock crosstalk on each phase
   The model now moves each phase by the shift that the clock path's block run measured for it, per
   edge of a clock-lane neighbour and signed by that edge (I -8.0, Q +2.4, IB -8.4 and QB +2.4 ps at
   fast), in place of a quarter of the I edge's peak-to-peak for every phase with a rising
   neighbour's sign. On the raw files of f6ef421 the rms difference between the model's own edges
   and the lane's fell from 7.8, 11.5 and 7.0 ps to 5.5, 7.1 and 5.7 ps at typical, slow and fast,
   and the judged pass read 324.7, 328.4 and 330.3 ps against the lane's 315.8, 321.7 and 338.4 ps.
   The rest of the difference is not traced. The forwarded clock's own 2 ps rms of edge jitter in
   the lane deck is not in the model's clock.

Receive supply at the operating point
   The lane printed the receive supply's current at its first point, the operating point with every
   clock stopped: 76, 341 and 701 uA at typical, slow and fast in the CI run of f6ef421, against 63,
   65 and 82 uA before. An operating point of that run's fast deck alone reads 69 uA with reltol
   1e-3 and 701 uA with the deck's 3e-3. In the second, the qb lo comparator's latch, in its
   evaluation half with no input to resolve at DC, sits at its metastable point (xa 0.632 V and xb
   0.634 V) and its output inverters conduct; with 1e-3 it holds xa at 1.26 V and xb at 0. Slow
   reads 53 uA and 341 uA the same way, and typical 76 uA either way. The figure therefore depends
   on the solver, and the lane no longer prints it. The static current of a stopped lane with every
   latch resolved comes with the idle sequence.

Mid comparator's sampling instant by edge direction
   The slow lane was run outside CI on 38eca78 (bench lane, schematic) with the forwarded clock started
   72 ps earlier and a quarter UI (250 ps) later than in CI. Both runs carried their 128 bits without
   error. The later clock counted no contradiction. With the earlier clock the bench stopped before
   printing its figures, because the mid comparators' decisions near crossings of their tap agreed with
   the input at no single delay after the phase edge. Rising inputs allow only 222 to 266 ps and
   falling inputs only 159 to 209 ps. The decisions that set these bounds are a rising input at Q (edge
   at 206.28 ns) that crossed the tap 221.5 ps after the edge and was read as 1, and a falling input at
   QB (207.31 ns) that crossed it 209.3 ps after the edge and was also read as 1.

   The internal nodes of a rerun of the same deck show why. On the rising input at Q the data stood 500
   to 600 mV below the tap when the tail turned on, so the NMOS input device was cut off. pa stayed at
   1.15 to 1.21 V while pb alone fell (0.76 V at 200 ps), the latch nodes moved by less than 60 mV, and
   the mean of xa and xb fell below 1.0 V only 271 ps after the edge. The latch took its last turn at
   287 ps, when the input was already about 300 mV above the tap. On the falling input at QB the data
   stood 690 mV above the tap, pa fell to 0.17 V within 150 ps, the latch nodes passed 1.0 V at 140 ps
   and the decision was fixed at 148 ps, with the input still 440 mV above. The comparator therefore
   decides on the input at the moment its latch engages, which comes about 130 ps later when the input
   starts below the tap. Where the input crosses during integration the engagement is later still (a
   falling input at IB, 48.38 ns, was fixed only at 399 ps), so the instant of one direction is an
   interval rather than a constant. No decision was wrong against its input at its own instant. Four hi
   decisions read the same way engaged at 162 to 169 ps on falling and 189 to 190 ps on rising inputs.

   The three slow runs, read offline with the lane's own sampling-instant search for each direction,
   give the intervals below. Counted at these per-direction instants, no decision contradicts its input
   in any of the three runs, and every decision agrees with its input by at least 23 mV somewhere in
   its aperture.

   ===========  ===========  ===========  ===========  ================
   Comparator   CI phase     72 ps early  250 ps late  characterised
   ===========  ===========  ===========  ===========  ================
   lo rising    146 to 236   174 to 218   63 to 174    160.1
   lo falling   41 to 166    112 to 242   87 to 172    143.0
   mid rising   194 to 284   222 to 266   223 to 259   239.8
   mid falling  133 to 196   159 to 209   135 to 258   125.7
   hi rising    154 to 156   142 to 178   136 to 212   104.3
   hi falling   141 to 212   156 to 221   81 to 205    103.5
   ===========  ===========  ===========  ===========  ================

   The figures are ps after the phase edge's 50 % crossing, from the CI run of f6ef421 and the two runs
   above, and from the comparator block runs of the same corner. In the lane only the mid comparator
   differs by more than 10 ps between directions, by at least 13 ps in the run with the earlier clock
   and 27 ps with the three runs taken together. The characterisation puts the mid directions 114 ps
   apart and the lo directions 17 ps apart. The model and its comparison pass use the mean of 182.7 ps
   for mid (151.6 ps for lo) in both directions. The lane bench takes one instant for each tap for its
   margin and its contradiction check, so it fails wherever the clock phase puts both kinds of bound
   close together. This stays open until the lane's checks and the model take the instant for each
   direction.

   A model that samples each direction at its own delay needs no direction detector. Where a comparator
   takes falling inputs earlier than rising ones, it reads 1 exactly when the higher of the input's
   values at its two delays lies above the threshold (the lower of them where falling inputs are taken
   later), provided the input is monotonic between the two instants. Tried outside the model on the
   three raw files with the characterised delays, this left the CI phase and the later clock as they
   were (25 and 2 of 1,152 decisions differing from the lane's on its own edges) and raised the earlier
   clock's from 1 to 34, 33 of them mid. The characterised falling delay of mid (125.7 ps) lies 33 ps
   before the falling interval of the run with the earlier clock and 7 to 9 ps before those of the
   other two, so the characterisation's falling probe must agree with the lane before the model takes
   both delays.

   The 14 contradictions that the slow lane once counted were counted at the characterised decision
   delay, hi comparators reading 0 on large falling edges. The characterised hi delay lies about 50 ps
   before the hi decisions' own instant in the lane, and at those delays the CI run of f6ef421 at slow
   counts 26 contradictions, 25 of them hi decisions on rising edges that crossed the tap 130 to 153 ps
   after the phase edge. The earlier run's raw file was not at hand, so its cause is inferred from this
   and not read from its waveforms. Moving the clock moved the crossings out of the gap between the two
   instants, and the present check counts at the lane's own instants.

Double-tail comparator for the mid tap
   The resolve decks print the stage timeline of each comparator's slowest 10 mV change. At slow the
   mid comparator (commit 38eca78) reached its clock input 60 ps after the phase edge, its tail 84 ps,
   pa and pb 250 and 261 ps, the winning latch node's midpoint 367 ps and its 90 % point 490 ps, the
   output buffer and driver 445 and 485 ps, and q 558 ps. The lo comparator read 60 ps at its clock
   inverter, 95 ps at its tail, 192 and 195 ps at pa and pb, 328 and 497 ps at the latch node, 439 and
   481 ps at the buffer and driver, and 537 ps at q. In mid about a third of the time is integration
   and a fifth is a latch that discharges through the integration node, the input device and the tail
   in series. In lo integration takes a fifth and the latch a quarter. The latch node takes 123 ps in
   mid and 169 ps in lo from 50 to 90 %, and about 200 ps pass in both from its midpoint to q, because
   the buffer trips only once the slow node is well down and q's pull-up then overcomes its keeper.
   The clock and tail take 84 to 95 ps.

   rx_comparator_mid_dt tries another topology with the ports, trim array, reset and output load of
   rx_comparator_mid. Its first stage is an NMOS pair (12 um) on a 20 um tail, integrating onto da and
   db, which rest at vdd and carry the trim array. The second stage is a latch with its own PMOS tail
   (10 um), opened by clkb from an inverter inside the cell while the first stage integrates. Its
   nodes oa and ob rest low, held by 1.5 um NMOS devices gated by da and db, and are let go as those
   fall, so the input pair is not in the regeneration path. q is set through one inverter from oa and
   cleared by ob directly, and each hold device is cut by the node that drives the opposite edge, so no
   keeper fights an edge. Two variants came first at slow. A second stage whose tail devices were gated
   by da and db themselves, with no clock, read 536 ps (485 ps with a wider pair, tail and output),
   because it started only once da and db had fallen by a PMOS threshold. The clocked tail behind a
   1 um clock inverter read 494 ps, because clkb fell only 170 ps after the edge.

   The copy of the mid resolve deck (`comparator_resolve_mid_dt.sp`) was run on commit 23f62f1 with
   signoff's header for each corner (schematic, outside the lane and CI). The current cell's resolve
   and memory figures are those of the pending list, with slow rerun on 38eca78. Its other figures
   come from the mid resolve deck on 38eca78 with the charge measure of the copy added and the memory
   search left out.

   ====================================================  =====================  =====================
   Figure (typical / slow / fast)                        rx_comparator_mid      rx_comparator_mid_dt
   ====================================================  =====================  =====================
   phase edge to q at 10 mV, ps                          407 / 558 / 288        291 / 410 / 205
   wrong decisions and glitches                          0                      0
   threshold after a 1 against after a 0, mV             1.1 / 1.25 / 0.75      0.625 / 0.875 / 1.0
   trim code found at the tap                            1 / 1 / 1              1 / 1 / 1
   data input capacitance, clock low, fF                 15.1 / 14.6 / 15.5     14.3 / 14.0 / 14.6
   charge drawn through the input in one evaluation, fC  15.5 / 14.3 / 16.6     18.4 / 16.9 / 20.1
   mid tap shift from the running flashes, mV            -0.18 / -0.27 / -0.11  -0.28 / -0.38 / -0.21
   clock input capacitance, fF                           44.0 / 41.7 / 46.0     63.4 / 60.0 / 66.6
   energy per decision, fJ                               188 / 173 / 210        313 / 286 / 351
   transistors                                           51                     49
   ====================================================  =====================  =====================

   ====================================  ========  ========  ========
   Stage, ps from the phase edge         typical   slow      fast
   ====================================  ========  ========  ========
   clock input at 50 %                   53        75        38
   tail at 50 %                          63        87        43
   clkb at 50 %                          109       149       77
   da and db at 50 %                     180, 187  244, 253  127, 132
   winning latch node at 50 % and 90 %   210, 312  293, 441  148, 223
   inverter output at 50 %               253       354       178
   q at 50 %                             291       410       205
   ====================================  ========  ========  ========

   The cell beats rx_comparator_mid at every corner by 83 to 148 ps and meets 300 ps at typical and
   fast, but not at slow. There the waveforms show where the time goes. oa and ob rise together to
   about 0.5 V once clkb opens the tail, and at ss, 125 C and 1.14 V both latch devices have little
   overdrive there, so their difference grows from 36 to 124 mV in 60 ps, a time constant of about
   50 ps. The clock input is reached 15 ps later than in rx_comparator_mid at slow, because the cell
   adds about 20 fF to the lo cell's matched clock line, which also clocks the hi comparator.
   Both cells were also driven at typical with a staircase of 5 mV a period from 100 mV below to
   100 mV above the tap, nominal devices, in a deck run by hand on the cells of 23f62f1 and not kept.
   Each first decided 1 at +75 mV at code 31 and at -60 mV at code -32, so the trim array reaches
   as far on the double-tail cell. Mismatch samples of the new cell were not run, so its untrimmed
   sigma is not known.
   The cell is not placed in rx_flash or the lane. Adopting it would move the matched clock of mid and
   hi, so the input path, hi resolve, offset, ladder and lane rows must be rerun, and the four mid
   comparators would draw about 0.25 pJ a bit more at typical.

Comparator memory through the data node
   The lo comparator's threshold moved by 3.0, 2.4 and 4.0 mV at typical, slow and fast between a
   rail-to-rail 0 and 1 before it, but by no more than 0.125 mV between 10 mV histories. Fifty ps
   before the test edge every internal node of the comparator under test (tail, pa, pb, xa, xb, ya,
   yb, za and zb) stood within 0.24 mV of its level after the other history, and the input within
   0.45 mV of its source. Only q differed, and q differs in the same way after the 10 mV histories,
   so neither the comparator nor its output keeper holds the decision. Fed through a pad and node of
   its own with the same levels, the comparator's input and latch nodes followed the same path after
   every history to within 0.2 mV, so the history comes through the shared data node.

   A meter on each flash's input found the source at fast. During the first 160 ps of the I decision
   the IB flash returned 6.0 fC to the node after a rail-high history and 1.4 to 1.6 fC after the
   others. IB took its input 1 ns before I and enters its reset at the I edge. Its mid and hi
   comparators leave pa at vdd when the input lies below their NMOS pair's threshold and at 0 when it
   lies above, and pa rising back to vdd couples through the input pair into the node while the lo
   comparator integrates. After a 1 the node stood 3 to 5 mV higher through the first 100 ps of the
   decision. These figures come from copies of the lo resolve deck with a meter on each flash input,
   run by hand outside CI on the cells of 38eca78 (schematic).

   Two mends were tried and neither was kept. The first pulled pa and pb to the rail through a device
   gated by the opposite y node after each decision, joined them and widened the reset equalisers, in
   all three cells. The second delayed the reset of the mid and hi cells by two inverters, feeding
   every reset device through a 10 um header switched by clk_late. The resolve decks read (schematic,
   outside CI):

   ==========================  ==============================  =================================
   Attempt                     Memory                          Resolve
   ==========================  ==============================  =================================
   settle pa and pb (0eeca64)  lo 1.375 mV at fast             lo 307 ps at fast and 435 ps at
                                                               typical (273 and 388 ps before)
   delayed reset (aa39b3e)     lo 1.5 and 1.375 mV at typical  lo 391 and 271 ps at typical and
                               and fast, mid 4.375 mV and hi   fast, mid 547 ps and hi 448 ps at
                               2.25 mV at slow                 slow
   ==========================  ==============================  =================================

   The devices of the first act during regeneration and slow every decision. The delayed reset moves
   the IB kick behind the lo comparator's integration, but at typical the Q flash's delayed reset still
   lifted pa back to vdd while I integrated (2.3 against 5.8 fC in the hand-run deck), and mid and hi
   read 4.375 and 2.25 mV at slow (1.25 and 0.875 mV before), which has not been traced. A faster reset
   without a delay concentrates the kick (the node 5 mV higher after a 1 at typical with 3 um reset
   devices, hand-run deck). The memory needs a reset that is both delayed and short, or an input pair
   that leaves pa at one level whatever the input, and the cells stay as before.

Solver options lost at a reset
   In an ngspice control script, ``reset`` after ``alterparam`` rebuilds the circuit from the netlist,
   and the next run used the sparse solver at the default reltol (the log says "Using SPARSE 1.3").
   Every deck that resets repeats ``option klu reltol=3e-3`` after it.

Clock receiver reference preset
   The clock decks spent about 100 ns letting rx_clkrx's reference settle after hold fell. They now
   start with hold low and the reference where it settles. Where a bench source drives the clock pad,
   the input rests at half of vdd_tx until the first edge, so the operating point is the settled one,
   and the first high pulse is half as wide, so the ripple on the reference starts centred. A full
   first pulse left the reference 7 mV high. Through the transmitter and channel the pad rests for up
   to a nanosecond before the first edge arrives, which left ref about 10 mV low over 1 to 3 ns in the
   first run at typical. The quadrature and characterisation decks therefore preset ref and refc (the
   comparator's copy behind R4 and R5), because refc settles with its own time constant, and correct
   both from two short runs.

   The preset aims at 0.8 of the received mean plus 0.1 of vdd, the resistive value. At typical the
   reference settles about 0.75 mV below it and refc 0.15 mV below a third of ref plus two thirds of
   vdd (characterisation deck of commit 38eca78 at 110 to 126 ns). The characterisation deck
   therefore reads the phases from 24 ns, where Q lies within 0.05 ps of a read from 48 ns at typical
   and 0.015 ps at slow. Read from 8 ns, Q lay 0.17 ps early at typical. The old deck's 100 ns after
   the tie were not enough at slow, where its Q phase still fell by 0.45 ps across the quiet window and
   lay 0.76 ps late against the read from 48 ns. The model's worst margin at slow follows those
   phases, 93.0 ps on the old ones and 89.4 ps on the settled ones. The link model rerun outside
   the bench on the new slow parameters with the old phases and clock-to-data delay put back gives
   93.07 ps.

   In the quadrature deck at slow both nodes move by less than 0.07 mV over the measured window. Its
   error read 12.0 and 15.7 ps at vdd_tx 1.14 and 1.26 V after 100 ns of settling, and reads 12.3
   and 14.6 ps with the preset. At 1.26 V the old deck's ref was still rising by 0.66 mV between 110
   and 128 ns, after the tie's step of about 47 mV at 20 ns. The received swing fell by 20 mV because
   its 2 ns window now covers other neighbour bits, and the old deck reads the same swing (1.127 and
   1.263 V) over the matching window at 120 ns.

Step at the sign boundary across corners
   With pa and pb shorted through the reset (cells of 38eca78) the offset bench at slow read the step
   from code -1 to 0 at 0.59 to 1.16 median steps in lo, 1.02 to 1.36 in mid and 0.91 to 1.40 in hi.
   Three causes were found. The capacitance on the two nodes followed the value of bits 0 to 2, so
   codes -1 and 0 differed by 7 units and the comparator's own offset moved with that load (lo sample
   8, 20.5 mV untrimmed, stepped 0.61 median steps). The devices that switch at the boundary carry
   their own mismatch, and with it switched off in a copy of the split array of bcb3c8e the steps at
   slow fell to 0.92 to 1.05 in lo and 1.07 to 1.23 in hi, against 0.79 to 1.24 and 0.56 to 1.28 with
   it. The narrow units also hold more capacitance per unit than the wide ones, and the difference
   depends on the corner. The sign bit then weighs less than the 31 units below it at fast, where the
   split array of bcb3c8e read steps at the boundary of 0.46 to 0.90, 0.43 to 0.94 and 0.24 to 0.82
   median steps. Thresholds at 15 codes in two of its fast samples showed the transfer smooth
   everywhere except at the boundary, for example 6.36, 4.42 and 6.22 mV for the steps into, across and
   out of it in lo.

   The kit's MOS capacitance changes with the node's voltage, but the ratio of on to off holds over
   the swing. A 0.63 by 0.6 um NMOS device at slow reads 4.76 fF on and 0.74 fF off at 1.1 V, and
   4.23 fF on and 0.70 fF off at 0.6 V. The difference between on and off for each unit is given
   below for single devices of hi's 0.5 um length (transient C-V outside the bench).

   ======= ====== ================= ====================== ======================
   Corner  Gate   1 unit, 0.15 um   16 units, one 2.55 um  16 fingers of 0.15 um
   ======= ====== ================= ====================== ======================
   slow    0.6 V  0.722 fF          0.716 fF               0.722 fF
   typical 0.8 V  0.834 fF          0.823 fF
   fast    0.6 V  0.858 fF          0.833 fF               0.858 fF
   fast    1.0 V  0.937 fF          0.918 fF               0.943 fF
   ======= ====== ================= ====================== ======================

   Bits 1 and 2 are now split like bits 3 to 5, so every code loads pa and pb within one unit, and
   every trim device is built from fingers of the unit width, so the narrow-width shift scales with
   the weight. The results of each array in the offset bench are given below as the smallest,
   median and largest step at the boundary in median steps. Mid units 0.4 um long were tried
   because the mid excess was first taken for a curvature of the transfer, but the excess stayed
   at about 0.3 mV at either length and so grew against the smaller step. That array was not kept.

   ============================ ======= ======= ================ ================ ================
   Array                        Commit  Corner  lo               mid              hi
   ============================ ======= ======= ================ ================ ================
   bits 0 to 2 on pb            38eca78 slow    0.59 0.87 1.16   1.02 1.21 1.36   0.91 1.15 1.40
   bits 1 and 2 split           bcb3c8e slow    0.79 0.93 1.24   0.81 1.08 1.34   0.56 1.06 1.28
   bits 1 and 2 split           bcb3c8e fast    0.46 0.67 0.90   0.43 0.74 0.94   0.24 0.64 0.82
   as above, mid 0.4 um long    none    slow    0.79 0.93 1.24   0.79 1.21 1.49   0.56 1.06 1.28
   unit fingers                 4ce36ea slow    0.61 0.92 1.04   0.72 0.99 1.32   0.62 0.87 1.22
   unit fingers                 4ce36ea fast    0.56 0.80 0.98   0.76 0.96 1.18   0.60 0.85 1.25
   unit fingers, 1 Gohm shunt   880d405 typical 0.45 0.78 1.04   0.55 0.95 1.26   0.58 0.87 1.18
   ============================ ======= ======= ================ ================ ================

   Slow and fast have 10 samples and typical 30. Fast sample 10 stopped at 24 and 298 ns on a time step
   too small in the transmit pad's vdd diode on bcb3c8e and 4ce36ea, so those rows hold nine samples.
   Typical sample 28 stopped the same way at 26 ns with the former 10 Gohm node shunt, and with the 1
   Gohm shunt that the bench now carries all 30 typical samples finished. Mid keeps most of
   its spread with the trim devices' mismatch off (1.13 to 1.36 at slow), so its rest comes from the
   core or the one-decision sweep, and it has not been traced. The mean untrimmed mid offset reads +5
   mV at slow and fast on the new arrays against +1 mV before, and it has not been traced either.

Hi resolve deck at slow and cold
   At the crossed case slow_cold the hi resolve deck's first operating point fails (transient
   operating point, time step too small), so the input capacitance and the first step of the trim
   search read nothing, the search walks to code -9 and six decisions read wrong. The lo and mid
   decks converge there, and the hi deck converges at every other case. With the cells of 38eca78,
   before the finger arrays, it fails the same way (code -5), so the arrays did not cause it. Not
   mended: where the operating point loses its way in the hi cell has not been read, and the case is
   listed with memory_crossed.

Offset bench time step in the transmit pad's diode
   The offset bench loses its time step in the vdd diode of the transmit pad, whose node is held by
   nothing but an off driver, in one mismatch sample or another. The node shunt moves which one:
   typical sample 14 with 1 Tohm, typical sample 28 and fast sample 10 with 10 Gohm, fast sample 9
   with 1 Gohm. The 30 typical samples that CI runs finish with 1 Gohm (CI run of 5ec2c78). Not
   mended, since a shunt only moves the failure; the diode's solution at the failing step has not
   been read, and the bench is listed as offset_time_step.

Quadrature divider layout
   rx_qdiv is drawn by layout/rx_qdiv.tcl as a gate matrix: a PMOS row under the vdd rail with its
   n-well tap, an NMOS row over the vss rail with its substrate tap, and a channel of metal2 tracks
   between them. Each device has its drain on its column line, its sources 0.51 um to either side
   and its gate contact 0.95 um to one side on a poly bar, so drain, sources and gate leave on their
   own metal1 lines into the channel, where each net has one track. Latch B with the Q and QB buffers
   is the mirror image of latch A with I and IB about the centre line. The choices that hold the
   quadrature and the phase high time are: the clocked stacks of the two latches in the two columns
   next to the centre line, so that ck and ckb are 3 um of metal2 each and equal; empty tracks
   between the four latch nodes; the reset tracks run equally far on both sides; and the I and IB
   buffers built alike, interleaved, each chain on a track with one reset track beside it. Cell
   1,108 um2 (60.7 by 18.25 um) and 104 fF of wiring in all: 2.3 to 2.4 fF on each phase output,
   12.2 to 12.8 fF on each latch node, 2.7 fF on ck and 2.9 fF on ckb (signoff run of
   signoff/qdiv.toml on commit 1196f2d, Magic extraction, capacitance only).

First divider floorplan on the spine
   The first floorplan put each latch's clocked stack in the middle of its half, 34 um from the
   other's, so ck and ckb carried 10 to 11 fF of wiring in each divider, and the port's sixteen
   dividers put about 170 fF more on each spine line. At slow the spine tap's duty error read
   30.5 ps against 8 and its start 56 ps against 25, the phase high time error 42.7 ps, and the
   quadrature error through the channel 30.9 and 35.4 ps against 25 (clock and quadrature benches,
   extracted). The clocked stacks now face each other across the centre line.

Latch nodes coupled within and across the latches
   With the four latch tracks next to each other (ab, a, b, bb), a and ab coupled 6.2 fF while they
   switch in opposite directions, and each latch node carried 16 to 23 fF of wiring. The phases
   stayed high 1,034 to 1,055 ps at slow against 1,007 ps on the schematic, because the PMOS write
   path slows more than the NMOS one under the added load. Read from the node waveforms at slow:
   latch A's nodes fell 172 to 173 ps after ck and latch B's 159 to 164 ps after ckb with a and b
   (ab and bb) on neighbouring tracks. B copies A inverted, so when A writes, its edges push B's
   nodes toward their next transition, and when B writes, its edges push A's away from theirs. With
   an empty track between each pair the two latches write within 4 ps of each other (161.6 to
   163.3 ps) and the high times read 1,024 to 1,034 ps.

Reset tracks beside one buffer chain
   The reset inverter stands at the left end of the cell, so the reset tracks ran over the IB
   buffer's chain but not over QB's, and the IB chain nets carried 0.75 fF more than QB's. The IB
   and QB buffers then took 315 to 316 ps against 302 to 305 ps for I and Q at slow. The reset
   tracks now run equally far on both sides of the centre line, and each buffer chain has one of
   them beside it (304 to 308 ps for all four).

Buffer chains on one track
   In the first script the I buffer's chain nets i1 and i2 overlapped on the one chain track, and
   lvs found them shorted. The two chains now have a track each.

Layout script painting over its last run
   Magic's load opens the cell that the previous run saved, so a rerun after the columns had moved
   painted the new devices over the old ones, and the KLayout deck found 476 contact-to-gate errors.
   The script deletes the saved cell before it loads.

Clock receiver duty with the drawn dividers on the spine
   The extracted dividers put about 2.8 fF more on ck and ckb each, 45 fF on each spine line for
   the port. The settled duty error of ck at fs rose from 5.4 to 7.2 ps against 8 ps, and at
   fast_high_passives from 5.6 to 6.1 ps (clock bench at the crossed cases, schematic against
   extracted divider). The output drivers M30 and M32 were retrimmed from 15 to 15.24 um: 17 um
   moved ck's high time by about 11 ps at fs and 13 ps at slow_cold, so the width that leaves
   slow_cold and fs equally far from the limit was taken. The settled duty now reads at most 5.8
   ps at every crossed case. The start duty at slow_low_passives rose from 21.4 to 23.1 ps against
   25 ps, so no width of the output drivers keeps every crossed case 2 ps from its limit.

One sampling instant for both directions of the input
   With the extracted divider the slow lane stopped before its figures: the mid comparators'
   decisions near a crossing agreed with the input from 200 to 282 ps after their phase edge for a
   rising input and from 120 to 191 ps for a falling one (read from the lane's raw file at slow), so
   no single delay left fewer than one of 98 decisions disagreeing, and the best delays formed two
   intervals. A comparator resolves a rising input at the mid tap later than a falling one (222 and
   123 ps in the characterisation at slow, CI run of 100660c), which the lane had treated as one
   instant. The lane now
   measures an instant for each direction and takes a rising crossing at the rising one and a falling
   crossing at the falling one, in its margin and in its contradiction check. The model's flash
   takes a rising input at the comparator's characterised rising delay and a falling one at its
   falling delay, the direction read from the input between the two instants, and its margins see
   each mid crossing where picks at the mean delay meet it.

Trim search of the lo resolve deck at a looser tolerance
   With its five trim trials run at a relative tolerance of 3e-3 instead of the default 1e-3, the lo
   resolve deck at typical ends its search at code -1 instead of 1 (trials alone, deck of commit
   4372a81, schematic). The first trial at code 0 reads 1, 1 and 0 at the default tolerance and 0, 0
   and 0 at 3e-3, so at code 0 the lo comparator sits within the solver's error of its threshold and
   that first split majority chooses the half of the range that is searched. The trials keep the
   default tolerance. Not mended, since the search itself was left as the calibration makes it.

Glitch count of the resolve decks
   With the resolve run at a 15 ps maximum step, the hi deck at typical read 2000 ps with every
   decision right, because its glitch count came to 3.6e-15 (resolve part alone, deck of commit
   d584a47, schematic). The crossings of q and qb were counted as a mean times the number of points,
   which need not be a whole number in floating point. The counts are now rounded before the check
   (commit 5952c23). The decks keep the 10 ps step, at which the count had read exactly 0.

Drawn divider's delay and the lane's sampling place
   The extracted divider delays its phases by 78.5 ps at slow and 40 ps at fast against the
   schematic (clock-to-data delay 1,543.6 against 1,465.0 ps at slow and 989.7 against 949.9 ps at
   fast, lane bench on d3285ec). At slow the data crossings then fall about midway between the two
   samples of a UI, so each pick stands about 250 ps from a crossing before the jitter, and the
   lane's margin reads 157.2 ps against 277.5 ps with the schematic divider. At fast the crossings
   fall 45 ps before one sample, and the recovery takes that sample in some words and the other in
   the rest, the worst 156.2 ps from a crossing against 351.3 ps with the schematic divider. With
   the forwarded clock 72 ps earlier the slow lane on the extracted divider reads 280.1 ps, and the
   model 280.2 ps. Not mended: a blind 2x sampler must work at any clock-to-data delay, and the model's
   phase sweep puts its worst margin at 87 to 180 ps, so the lane's margin at one delay moves with
   any change in the clock path.

Mid comparator at slow and -40 C
   At slow transistors and passives, -40 C and both dies at 1.14 V, the lane stopped after its deck
   (signoff sim of the lane on 5fc6939, schematic cells, divider extracted). The capture dividers
   rose 452 ps after their phase edge, so the Q and QB demuxes took their flash 922 to 933 ps after
   its edge, while the Q and QB mid comparators settled up to 1,110 ps after it. Those demuxes held
   the decision before whenever the mid comparator was late. The characterisation at that crossing
   took a rising input at the mid tap 497 ps after the edge and a falling one 146 ps after it (lo 160
   and 155 ps, hi 114 and 112 ps). At 0.57 V the NMOS pair sits near its threshold, so with the input
   below the tap the reference device discharges pb slowly, and an input that rises later still
   overturns the race. The recovery estimates each crossing from lo and hi and takes its bit from mid,
   so even with every decision captured (below) the picked samples stood 0.4 ps from the next
   crossing as the mid comparator saw it, and the model's phase sweep on the parameters of that run
   (``python3 -m pecrel.model --params``) fell to 0.04 ps.

   Three changes were tried:

   ===================================  =========================================================
   Change                               Result
   ===================================  =========================================================
   capture dividers on Q and QB         cold crossing: capture setup 348 ps, 0 errors of 128 bits,
   (eb7dc57)                            margin 0.4 ps. At slow (125 C) the I capture edge rose 15
                                        ps after the next I edge, so the lane read two captures on
                                        one edge. Reverted
   mid pair 16, 20, 24 and 30 um        rising input taken 352, 323, 300 and 282 ps after the edge
                                        at the cold crossing; with 20 um the lane there read 0
                                        errors and 193.4 ps, but the hi comparator's memory read
                                        1.25, 1.5 and 1.0 mV (0.625, 0.625 and 0.875 before), since
                                        the larger pair returns more charge to the data node at
                                        reset. Dropped
   pa and pb bled to ground through     228 and 119 ps at the cold crossing; hi memory 0.5, 0.5 and
   the decision, 0.6/0.3 um (e147cc6)   0.875 mV, mid memory 1.25, 1.0 and 0.875 mV, mid resolve
                                        365, 504 and 259 ps. Kept
   ===================================  =========================================================

   The bleeders also leave pa and pb at 0 at the end of every decision, so the reset lifts both by
   the same step whatever the input, which is where the hi comparator's memory came from. With them
   the lane at the cold crossing reads 0 errors of 128 bits, a margin of 193.8 ps, capture setup
   343 ps (the mid comparators settle at most 607 ps after their edge) and hold 894 ps (signoff sim
   on e147cc6).
   The decision-delay search of the characterisation and the lane's sampling instant were widened
   to 0.9 ns while the first runs were read. At fast the lane's best instant then fell at the end of
   that span and the bench stopped (20 um pair, dividers on Q and QB), which was not traced further.
   Both keep 0.4 ns.
