import cocotb
import numpy as np
from cocotb.triggers import Edge, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from pecrel.calibrate import COMPARATORS, CalibrationNode, read_codes

TOPLEVEL = "control_lane_bench"
SOURCES = [
    "tests/logic/test_control_lane.sv",
    "rtl/phy_lane.sv", "rtl/phy_seq.sv", "rtl/tx_seq.sv", "rtl/phy_regs.sv", "rtl/rx_offset_cal.sv",
    "rtl/tx_ser.sv", "rtl/prbs7_gen.sv", "rtl/prbs7_chk.sv", "rtl/rx_deser.sv", "rtl/rx_phase.sv",
    "rtl/rx_elastic.sv", "rtl/rx_deskew.sv", "rtl/rx_deskew_control.sv",
]

WORD_NS = 16
TRIM_STEP_V = 3e-3
TRAIN_WORDS = 256
STATUS = 0x09
TRAIN_WORDS_REGISTER = 0x05
ERRORS_LOW = 0x0D
TRIM = 0x10
ACTIVE_STATE = 6
FAULT_STATE = 7
FAULT_CALIBRATION = 2
SIGNALS = ("ready", "calibrated", "tx_driver_en", "gate_open", "divider_reset", "sel_lo", "sel_mid", "sel_hi")


def now():
    return get_sim_time(unit="ns")


def spread(block):
    """Four bits, each taken by two samples, as an 8-sample mask."""
    mask = 0
    for bit in range(4):
        if block >> bit & 1:
            mask |= 0b11 << (2 * bit)
    return mask


class Lane:
    def __init__(self, dut, offsets=None):
        self.dut = dut
        if offsets is None:
            rng = np.random.default_rng(21)
            offsets = {name: float(rng.normal(0.0, 10e-3)) for name in COMPARATORS}
        self.offsets = offsets
        self.node = CalibrationNode(offsets, TRIM_STEP_V, seed=22)
        self.events = []
        self.first_edges = []
        self.first_words = []
        self.overlaps = 0

    async def drive_flash(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.rx_clk)
            select = (int(dut.sel_lo.value), int(dut.sel_mid.value), int(dut.sel_hi.value))
            if int(dut.block_driven.value):
                if any(select):
                    self.overlaps += 1
                lo = mid = hi = spread(int(dut.block.value))
            else:
                lo, mid, hi = self.node.samples(select, read_codes(dut), 8)
            dut.demux_lo.value = lo
            dut.demux_mid.value = mid
            dut.demux_hi.value = hi

    async def watch(self, name):
        handle = getattr(self.dut, name)
        while True:
            await Edge(handle)
            self.events.append((now(), name, int(handle.value), int(self.dut.tx_phase.value)))

    async def watch_release(self):
        # the transmit word phase at the first forwarded edge and the first word after each release
        dut = self.dut
        while True:
            await FallingEdge(dut.divider_reset)
            await RisingEdge(dut.received_clock)
            self.first_edges.append(int(dut.tx_phase.value))
            await RisingEdge(dut.rx_word_clk)
            self.first_words.append(int(dut.tx_phase.value))

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.core_clk)
        dut.reg_address.value = address
        dut.reg_write_data.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.core_clk)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.core_clk)
        dut.reg_address.value = address
        await FallingEdge(dut.core_clk)
        await FallingEdge(dut.core_clk)
        return int(dut.reg_read_data.value)

    async def wait_state(self, wanted, limit_words):
        start = now()
        while now() - start < limit_words * WORD_NS:
            status = await self.read(STATUS)
            state = status >> 3 & 7
            if state == wanted:
                return status
            assert state != FAULT_STATE, f"sequencer fault {status >> 6 & 7}"
            await Timer(8 * WORD_NS, unit="ns")
        raise AssertionError(f"state {wanted} not reached within {limit_words} words")

    def times(self, name, value, after=0.0):
        return [time for time, signal, level, _ in self.events if signal == name and level == value and time >= after]

    def level_at(self, name, time, initial=0):
        level = initial
        for when, signal, value, _ in self.events:
            if signal == name and when <= time:
                level = value
        return level

    async def start(self):
        dut = self.dut
        dut.tx_rst_n.value = 0
        dut.rst_n.value = 0
        dut.tx_payload_select.value = 0
        dut.demux_lo.value = 0
        dut.demux_mid.value = 0
        dut.demux_hi.value = 0
        dut.reg_address.value = 0
        dut.reg_write.value = 0
        dut.reg_write_data.value = 0
        for name in SIGNALS:
            cocotb.start_soon(self.watch(name))
        cocotb.start_soon(self.watch_release())
        await Timer(100, unit="ns")
        cocotb.start_soon(self.drive_flash())
        dut.tx_rst_n.value = 1
        dut.rst_n.value = 1
        await self.write(TRAIN_WORDS_REGISTER, TRAIN_WORDS)

    async def check_traffic(self):
        """PRBS checker locked, and no error over a hundred further words."""
        await Timer(64 * WORD_NS, unit="ns")
        status = await self.read(STATUS)
        assert status >> 12 & 1, f"PRBS checker not locked, status {status:#06x}"
        before = await self.read(ERRORS_LOW)
        await Timer(100 * WORD_NS, unit="ns")
        after = await self.read(ERRORS_LOW)
        assert before == 0 and after == 0, f"PRBS errors {before} then {after}"


def check_start(lane, since):
    """The clock starts only after ready, on a word boundary, and the driver only after calibrated."""
    ready_up = lane.times("ready", 1, since)[0]
    calibrated_up = lane.times("calibrated", 1, since)[0]
    opened = lane.times("gate_open", 1, since)
    driver_up = lane.times("tx_driver_en", 1, since)
    release = lane.times("divider_reset", 0, since)[0]
    assert opened and driver_up, "the clock or the data driver never started"
    assert release < ready_up < opened[0], (release, ready_up, opened[0])
    assert calibrated_up < driver_up[0], (calibrated_up, driver_up[0])
    assert lane.level_at("gate_open", release) == 0
    for name in ("sel_lo", "sel_mid", "sel_hi"):
        assert all(time < calibrated_up for time in lane.times(name, 1, since)), name
    return opened[0]


@cocotb.test()
async def tx_held_until_ready_and_driver_until_calibrated(dut):
    lane = Lane(dut)
    await lane.start()
    await lane.wait_state(ACTIVE_STATE, 3000)
    await lane.check_traffic()

    opened = check_start(lane, 0.0)
    assert len(lane.times("gate_open", 1)) == 1 and not lane.times("gate_open", 0, opened)

    # codes read back through the registers, each against its own comparator's offset
    for index, name in enumerate(COMPARATORS):
        code = (await lane.read(TRIM + index)) & 63
        code = code - 64 if code & 32 else code
        ideal = round(-lane.offsets[name] / TRIM_STEP_V)
        assert abs(code - ideal) <= 2, f"{name}: code {code} against ideal {ideal}"
    assert lane.overlaps == 0, "the data driver was on while a calibration switch was closed"
    phases = {phase for _, signal, level, phase in lane.events if signal == "gate_open" and level == 1}
    dut._log.info(f"clock opened at transmit word phase {phases}, first edge {lane.first_edges}")


@cocotb.test()
async def rx_reset_alone_while_tx_runs(dut):
    lane = Lane(dut)
    await lane.start()
    await lane.wait_state(ACTIVE_STATE, 3000)
    await lane.check_traffic()

    # receive die reset only
    reset_at = now()
    await FallingEdge(dut.core_clk)
    dut.rst_n.value = 0
    await FallingEdge(dut.core_clk)
    dut.rst_n.value = 1
    await lane.write(TRAIN_WORDS_REGISTER, TRAIN_WORDS)
    await lane.wait_state(ACTIVE_STATE, 3000)
    await lane.check_traffic()

    ready_down = lane.times("ready", 0, reset_at)[0]
    closed = lane.times("gate_open", 0, reset_at)
    assert closed, "the transmitter never stopped the clock"
    assert closed[0] - ready_down <= 8 * WORD_NS, f"clock stopped {closed[0] - ready_down} ns after ready fell"
    open_phase = [phase for time, signal, level, phase in lane.events
                  if signal == "gate_open" and level == 1]
    close_phase = [phase for time, signal, level, phase in lane.events
                   if signal == "gate_open" and level == 0 and time >= reset_at]
    assert len(set(open_phase + close_phase)) == 1, f"gate moved off a word boundary: {open_phase} {close_phase}"

    check_start(lane, reset_at)
    assert len(lane.first_edges) == 2 and len(lane.first_words) == 2
    assert lane.first_edges[0] == lane.first_edges[1], f"first edge at word phases {lane.first_edges}"
    assert lane.first_words[0] == lane.first_words[1], f"first receive word at phases {lane.first_words}"
    assert lane.overlaps == 0


@cocotb.test()
async def calibration_failure_keeps_driver_off(dut):
    offsets = {name: 0.0 for name in COMPARATORS}
    offsets["ib_mid"] = 40 * TRIM_STEP_V
    lane = Lane(dut, offsets)
    await lane.start()

    status = 0
    start = now()
    while status >> 3 & 7 != FAULT_STATE:
        assert now() - start < 3000 * WORD_NS, "calibration failure never reached the fault state"
        status = await lane.read(STATUS)
        await Timer(8 * WORD_NS, unit="ns")
    assert status >> 6 & 7 == FAULT_CALIBRATION and status & 0b011 == 0b001, f"status {status:#06x}"
    fails = await lane.read(0x0A)
    assert fails == 1 << 6, f"fail flags {fails:#05x}"

    # ready stays high, so the clock runs, but the data driver never starts
    await Timer(64 * WORD_NS, unit="ns")
    assert not lane.times("tx_driver_en", 1) and not lane.times("calibrated", 1)
    assert lane.level_at("gate_open", now()) == 1
    assert int(dut.sel_lo.value) == int(dut.sel_mid.value) == int(dut.sel_hi.value) == 0
