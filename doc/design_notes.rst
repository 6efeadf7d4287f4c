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
   1 ns ahead of the clock and do not show this. The switch sizing has not been revisited yet.

Middle tap pulled down by the clock receiver's tie
   While hold is high, the clock receiver's filter capacitor hangs on the middle tap through the tie
   and pulls it about 80 mV low. After hold is released the tap is still about 13 mV low 22 ns later,
   so the flash thresholds are off by tens of mV for roughly 50 ns after every start or wake. The lane
   bench releases hold at 12 ns and compares bits from about 36 ns on. A buffered or separate tie
   reference has not been built yet.

Comparators at the slow corner
   The first lane run at slow (ss, 125 C, receive supply 1.14 V, transmit supply 1.26 V) made 35
   errors in 143 bits, and the run in CI after the hi comparator was redesigned made 68 in 144. Its lo comparator never read below its tap and its mid comparator disagreed with
   the input at the sampling edge in 40 of 312 decisions, so the flash, not the capture or the recovery,
   loses the bits. The comparators' clk-to-q at 10 mV is above its 300 ps budget already at typical for
   the lo and mid cells. The redesigned hi comparator resolves in 250 ps at typical but takes the
   whole period with wrong decisions at slow. The lane's energy at typical rose from 3.30 to 4.51 pJ a
   bit between the two runs, in which the new hi comparator and the flash's wire estimates were the
   only changes to the lane, and the cause has not been traced yet. The redesign of all three is open.

Divider reset release at fast
   At fast the lane's rx_qdiv made one I edge 210 ps after its reset was released, while the forwarded
   clock was still stopped, and so came up with its phases rotated by one step. The sample stream of the
   lane bench first took that lone edge as a sample and failed its 2x check. The bench now starts the
   stream once every phase runs. The divider's own fault is open, because the logic will count on the
   same state after every reset.
