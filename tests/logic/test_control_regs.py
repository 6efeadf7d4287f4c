import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, Timer

from pecrel.recovery import EDGE_CORRECTION_COUNTS

TOPLEVEL = "phy_regs"
SOURCES = ["rtl/phy_regs.sv"]

# address, reset value, writable bits
CONFIGURATION = [
    (0x00, 0, 0x0003),
    (0x01, 16, 0x00FF),
    (0x02, 4096, 0xFFFF),
    (0x03, 32, 0x00FF),
    (0x04, 1024, 0xFFFF),
    (0x05, 1024, 0xFFFF),
    (0x06, 1024, 0xFFFF),
    (0x07, 3, 0x000F),
    (0x08, EDGE_CORRECTION_COUNTS, 0xFFFF),
]


async def start(dut):
    Clock(dut.clk, 16.0, unit="ns").start()
    Clock(dut.word_clk, 16.4, unit="ns").start()
    for name in ("address", "write", "write_data", "ready", "calibrated", "active", "state_code", "fault",
                 "cal_done", "cal_timed_out", "cal_fail", "trim_found", "phase_locked", "phase",
                 "deskew_found", "deskew_delay", "prbs_locked", "errors"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    dut.word_rst_n.value = 0
    await Timer(40, unit="ns")
    dut.rst_n.value = 1
    dut.word_rst_n.value = 1
    await FallingEdge(dut.clk)


async def write(dut, address, data):
    await FallingEdge(dut.clk)
    dut.address.value = address
    dut.write_data.value = data
    dut.write.value = 1
    await FallingEdge(dut.clk)
    dut.write.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk)
    dut.address.value = address
    await FallingEdge(dut.clk)
    return int(dut.read_data.value)


@cocotb.test()
async def configuration_resets_and_reads_back(dut):
    await start(dut)
    for address, reset, _ in CONFIGURATION:
        assert await read(dut, address) == reset, f"register {address:#04x} after reset"
    for address, _, bits in CONFIGURATION:
        await write(dut, address, 0xA5C3)
        assert await read(dut, address) == 0xA5C3 & bits, f"register {address:#04x} read back"
    assert int(dut.soft_reset.value) == 1 and int(dut.trim_override.value) == 1
    assert int(dut.settle_clocks.value) == 0xC3 and int(dut.gain_shift.value) == 0x3


@cocotb.test()
async def trims_and_status(dut):
    await start(dut)

    # comparator n at tap n / 4 and phase n % 4, codes as two's complement
    found = [(3 * n - 17) & 63 for n in range(12)]
    dut.trim_found.value = sum(code << (6 * n) for n, code in enumerate(found))
    dut.cal_fail.value = 1 << 9
    await write(dut, 0x10 + 7, 0x2A << 8)
    assert (int(dut.trim_manual.value) >> 42) & 63 == 0x2A
    assert int(dut.trim_manual.value) & ~(63 << 42) == 0
    for n in range(12):
        value = await read(dut, 0x10 + n)
        assert value & 63 == found[n], f"trim {n}"
        assert value >> 15 == (n == 9)
        assert (value >> 8) & 63 == (0x2A if n == 7 else 0)
    assert await read(dut, 0x0A) == 1 << 9

    dut.ready.value = 1
    dut.state_code.value = 5
    dut.fault.value = 4
    dut.cal_timed_out.value = 1
    dut.prbs_locked.value = 1
    dut.phase.value = 0xBEEF
    dut.deskew_found.value = 1
    dut.deskew_delay.value = 19
    dut.errors.value = 0x12345678
    await ClockCycles(dut.word_clk, 12)
    assert await read(dut, 0x09) == 1 | 5 << 3 | 4 << 6 | 1 << 10 | 1 << 11 | 1 << 12
    assert await read(dut, 0x0B) == 0xBEEF
    assert await read(dut, 0x0C) == 1 << 15 | 19
    assert await read(dut, 0x0D) == 0x5678
    assert await read(dut, 0x0E) == 0x1234
