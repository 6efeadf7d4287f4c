import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from drivers import reset, start_clock

TOPLEVEL = "rx_elastic"
SOURCES = ["rtl/rx_elastic.sv"]


async def feed(dut, counts, generator):
    """Writes of the given sizes; returns the bits written and the words read with the levels."""
    written, read, levels = [], [], []
    for count in counts:
        bits = generator.integers(0, 2, count)
        written.extend(int(bit) for bit in bits)
        dut.bits.value = sum(int(bit) << index for index, bit in enumerate(bits))
        dut.count.value = count
        dut.bits_valid.value = 1
        await FallingEdge(dut.clk)
        if int(dut.word_valid.value):
            word = int(dut.word.value)
            read.extend((word >> index) & 1 for index in range(16))
        levels.append(int(dut.level.value))
    dut.bits_valid.value = 0
    return np.array(written), np.array(read), levels


async def start(dut):
    await start_clock(dut.clk)
    dut.bits_valid.value = 0
    await reset(dut, dut.clk)


@cocotb.test()
async def test_slips_pass_every_bit(dut):
    await start(dut)
    generator = np.random.default_rng(9)
    # drift one way for 100 UI, then back, which a store of 16 words absorbs
    counts = [16] * 20 + [17, 16, 16, 16] * 100 + [16] * 10 + [15, 16, 16] * 200 + [16] * 20
    written, read, levels = await feed(dut, counts, generator)
    assert int(dut.overlaps.value) == 0, "the store overlapped"
    assert np.array_equal(read, written[:len(read)]), "bits lost or reordered in the store"
    assert max(levels) <= 16 and min(levels[20:]) >= 1
    dut._log.info("levels from %d to %d words", min(levels[20:]), max(levels))


@cocotb.test()
async def test_starts_half_full(dut):
    await start(dut)
    generator = np.random.default_rng(4)
    written, read, levels = await feed(dut, [16] * 30, generator)
    assert levels[12:] == [8] * len(levels[12:]), f"levels {levels}"
    assert np.array_equal(read, written[:len(read)])
    assert len(read) == 16 * (30 - 8), f"{len(read) // 16} words read"


@cocotb.test()
async def test_overlap_recentres(dut):
    await start(dut)
    generator = np.random.default_rng(6)
    # 17-bit writes on every word fill the store until the ports overlap
    _, _, levels = await feed(dut, [16] * 12 + [17] * 160, generator)
    overlaps = int(dut.overlaps.value)
    assert overlaps >= 1, "no overlap counted"
    after = levels.index(8, levels.index(16)) if 16 in levels else None
    assert after is not None, f"the store never reached 16 words: {levels}"
    dut._log.info("%d overlaps, store back at 8 words after reaching 16", overlaps)
