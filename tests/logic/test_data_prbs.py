import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from drivers import reset, start_clock
from streams import MARKER, sequence_words

TOPLEVEL = "prbs7_chk"
SOURCES = ["rtl/prbs7_chk.sv"]


async def check_words(dut, words):
    for word in words:
        dut.word.value = word
        dut.valid.value = 1
        await FallingEdge(dut.clk)
    dut.valid.value = 0
    await FallingEdge(dut.clk)
    return int(dut.errors.value), int(dut.locked.value), int(dut.words_checked.value)


@cocotb.test()
async def test_injected_errors_counted_exactly(dut):
    await start_clock(dut.clk)
    dut.restart.value = 0
    dut.valid.value = 0
    await reset(dut, dut.clk)
    generator = np.random.default_rng(7)
    words = sequence_words(400, seed=0x35)

    # single errors, a burst, and two errors in one word, after the checker has locked
    flips = sorted(set(int(bit) for bit in generator.integers(16 * 8, 16 * 400, 40)))
    flips += [16 * 200 + 3, 16 * 200 + 4, 16 * 200 + 5, 16 * 300, 16 * 300 + 15]
    flips = sorted(set(flips))
    for bit in flips:
        words[bit // 16] ^= 1 << (bit % 16)

    # idle and marker words between them carry no sequence
    stream = words[:100] + [0, 0, 0] + words[100:250] + [MARKER] + words[250:]
    errors, locked, checked = await check_words(dut, stream)
    dut._log.info("%d errors counted of %d injected over %d words", errors, len(flips), checked)
    assert locked, "the checker lost the sequence"
    assert errors == len(flips), f"{errors} errors counted, {len(flips)} injected"
    assert checked == 400 - 3, f"{checked} words checked"


@cocotb.test()
async def test_error_free_sequence_and_relock(dut):
    await start_clock(dut.clk)
    dut.restart.value = 0
    dut.valid.value = 0
    await reset(dut, dut.clk)
    errors, locked, _ = await check_words(dut, sequence_words(50, seed=0x11))
    assert locked and errors == 0, f"locked {locked}, {errors} errors on a clean sequence"

    # a sequence that jumps counts its wrong bits, then the checker finds the new one
    errors, locked, _ = await check_words(dut, sequence_words(60, seed=0x62)[20:])
    assert locked, "the checker did not lock again after the sequence jumped"
    assert errors > 0, "a jump of the sequence went uncounted"
