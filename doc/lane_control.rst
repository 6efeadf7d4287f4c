Lane control
============

The lane's control logic brings the link up from reset: it holds the receive dividers in reset, raises
ready, trims the twelve comparators, trains the phase average and finds the deskew marker. It consists
of the receive sequencer (``phy_seq``), the offset calibration (``rx_offset_cal``), the transmit side
sequencer (``tx_seq``) and the register block (``phy_regs``). ``phy_lane`` wires them to the data path
of one lane slice, with a one-lane deskew controller.

Clock domains
-------------

``phy_seq``, ``rx_offset_cal`` and ``phy_regs`` run on the receive die's free-running 62.5 MHz core
clock, so that every time-out counts while the forwarded clock is stopped. The decisions, the phase
average, the deskew search and the PRBS checker run on the receive word clock, which ``rx_deser``
makes from the divided forwarded clock. ``tx_seq`` runs on the transmit word clock.

Every control and status bit crosses between domains through a two-flop synchroniser. Multi-bit values
(the calibration votes and the register block's status snapshot) are written once, held, and taken by
the other domain only after a toggle that went through a synchroniser. The word-clock logic takes its
reset from the divider reset, which is released only while the forwarded clock is stopped, so the
release needs no synchroniser.

Sideband
--------

Two static levels run from the receive die to the transmit die.

.. list-table::
   :header-rows: 1

   * - Signal
     - High while
     - Transmit side
   * - ``ready``
     - the receive dividers are out of reset
     - the forwarded clock runs, starting and stopping on word boundaries (``tx_ser`` aligns the gate
       enable)
   * - ``calibrated``
     - every comparator has its trim and calibration passed
     - the data driver is enabled, and ``tx_seq`` sends ``TX_TRAIN_WORDS`` training words (2048 by
       default) and then PRBS7 or payload

Because the transmitter stops the clock within a few words of ``ready`` falling, a receiver that is
reset on its own releases its divider reset on a stopped clock and starts in the same divider state as
at power-up.

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Outputs
     - Leaves when
   * - 0
     - RESET
     - divider reset and clock hold asserted, ready and calibrated low
     - ``RESET_CLOCKS`` core clocks have passed with CONTROL.reset clear
   * - 1
     - RELEASE
     - divider reset released, ready still low
     - after one core clock
   * - 2
     - WAIT_CLOCK
     - ready high, clock hold asserted
     - the word clock is seen to run (to CALIBRATE), or ``CLOCK_TIMEOUT`` core clocks pass (fault 1)
   * - 3
     - CALIBRATE
     - clock hold released, ``rx_offset_cal`` started
     - calibration ends, passed (to TRAIN) or failed (fault 2)
   * - 4
     - TRAIN
     - calibrated high
     - ``TRAIN_WORDS`` words have been received, or the word clock stops for ``CLOCK_TIMEOUT`` core
       clocks (fault 3)
   * - 5
     - DESKEW
     - deskew search started
     - the marker is found (to ACTIVE), the search fails or ``DESKEW_TIMEOUT`` core clocks pass (fault 4)
   * - 6
     - ACTIVE
     - link up
     - reset only
   * - 7
     - FAULT
     - ready high, calibrated as it was, clock hold asserted again after fault 1, fault code held
     - reset only

Every sequencer output is a flop, so that no decoding glitch reaches the dividers or the other die.
Ready rises one core clock after the divider reset is released. The word clock is detected from a
receive-side bit that toggles every second word.

Offset calibration
------------------

The taps are calibrated in turn (lo, mid, hi). For each tap the calibration switch select
(``sel_lo``, ``sel_mid`` or ``sel_hi``) is asserted while ``calibrated`` is low, so the data driver is
in high impedance, and the node is given ``SETTLE`` core clocks to settle before the first decision.
The four comparators of the tap then step together from code 0. Each step takes 32 decisions of every
comparator. More than 16 ones move the code up by one (a higher threshold), otherwise down by one. A
comparator is done when its direction turns, and keeps its code. A step that would leave -32 to +31
leaves the code at the end and sets the comparator's fail flag. When ``CAL_TIMEOUT`` core clocks pass
before all three taps are done, every comparator still open gets its fail flag. All selects are low
once calibration ends. A start pulse during a search begins again at the lo tap from code 0, so a
sequencer reset in the middle of calibration leads to a fresh search.

The votes are counted on the word clock. After each request the first four words are dropped,
because they were decided before the new codes reached the comparators and are still in the demux
and the deserialiser. A step takes about 18 core clocks, so a calibration that runs to a range end on
every tap takes under 2,000 core clocks, well inside the default time-out.

With 5 mV rms input noise and a 2 mV trim step, the 32-decision majority leaves a comparator two
steps from its ideal code in about 2 % of cases. This was measured on 20 seeded RTL calibrations
(240 comparators, 4 of them two steps off) and on the link model's calibration of 60,000 comparators
(2.2 %), both with the built-in offsets of the link model. The 2 mV step is the link model's built-in
value. The comparators' own steps measure 1.7 to 6.8 mV over the corners (offset bench), and the
lane and model benches take each corner's measured step.

Registers
---------

The register block sits on a synchronous bus on the core clock. A write takes ``address`` and
``write_data`` on the clock edge where ``write`` is high. ``read_data`` shows the register at
``address`` one clock later. Configuration that the word-clock logic uses (GAIN, CORRECTION) must be
written while CONTROL.reset is set, because it is not synchronised.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0x00
     - CONTROL
     - rw
     - [0] reset (holds the receive side in RESET), [1] trim override (the comparators take the
       manual codes of the TRIM registers)
     - 0
   * - 0x01
     - SETTLE
     - rw
     - [7:0] settle wait after each tap change, core clocks
     - 16
   * - 0x02
     - CAL_TIMEOUT
     - rw
     - [15:0] calibration time-out, core clocks
     - 4096
   * - 0x03
     - RESET_CLOCKS
     - rw
     - [7:0] divider reset length, core clocks
     - 32
   * - 0x04
     - CLOCK_TIMEOUT
     - rw
     - [15:0] core clocks allowed for the forwarded clock to start, and for a gap in the word clock
       during training
     - 1024
   * - 0x05
     - TRAIN_WORDS
     - rw
     - [15:0] training words before the deskew search
     - 1024
   * - 0x06
     - DESKEW_TIMEOUT
     - rw
     - [15:0] deskew search time-out, core clocks
     - 1024
   * - 0x07
     - GAIN
     - rw
     - [3:0] gain shift g of the phase average (2 to 8)
     - 3
   * - 0x08
     - CORRECTION
     - rw
     - [15:0] signed edge correction, 2^-16 UI a count
     - 2296 (0.0350 UI)
   * - 0x09
     - STATUS
     - ro
     - [0] ready, [1] calibrated, [2] active, [5:3] sequencer state, [8:6] fault, [9] calibration
       done, [10] calibration timed out, [11] deskew found, [12] PRBS checker locked, [13] phase
       locked
     - 
   * - 0x0A
     - CAL_FAIL
     - ro
     - [11:0] fail flag of comparator n
     - 
   * - 0x0B
     - PHASE
     - ro
     - [15:0] phase average, 6 integer and 10 fraction bits of a UI
     - 
   * - 0x0C
     - DESKEW
     - ro
     - [4:0] deskew delay in bits, [15] found
     - 
   * - 0x0D, 0x0E
     - ERRORS_LOW, ERRORS_HIGH
     - ro
     - PRBS error count, bits 15:0 and 31:16
     - 
   * - 0x10 + n
     - TRIM n
     - rw
     - [5:0] calibrated code (read only), [13:8] manual code, [15] fail flag (read only)
     - 0

Comparator n sits at tap n / 4 (lo, mid, hi) and phase n mod 4 (I, Q, IB, QB). The word-clock status
(bits 11 to 13 of STATUS, PHASE, DESKEW and the error count) is copied every eighth word, so a read
can be up to 8 words old.
