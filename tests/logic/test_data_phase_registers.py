from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from pecrel.link import GAIN_SHIFT
from pecrel.prbs import prbs7
from pecrel.recovery import EDGE_CORRECTION_COUNTS, MAGNITUDE, PhaseRecovery, correction_ui

from drivers import feed_words, mismatches
from streams import link_model_stream, pack, read_lane_stream

TOPLEVEL = "phase_registers"
SOURCES = ["rtl/phy_regs.sv", "rtl/rx_phase.sv", "tests/logic/phase_registers.sv"]

ROOT = Path(__file__).resolve().parents[2]
LANE_STREAMS = ROOT / "tests/cases/lane_streams"
GAIN = 0x07
CORRECTION = 0x08

# the chosen count, ties to even and away from it at g = 2 (counts 8 and 24 past a multiple of 16),
# and a negative count
COUNTS = (EDGE_CORRECTION_COUNTS, 2312, 2328, -1000)


async def start(dut):
    Clock(dut.core_clk, 16.0, unit="ns").start()
    Clock(dut.clk, 16.4, unit="ns").start()
    for name in ("address", "write", "write_data", "valid", "lo", "mid", "hi"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    dut.word_rst_n.value = 0
    await Timer(40, unit="ns")
    dut.rst_n.value = 1
    await FallingEdge(dut.core_clk)


async def write(dut, address, data):
    await FallingEdge(dut.core_clk)
    dut.address.value = address
    dut.write_data.value = data & 0xFFFF
    dut.write.value = 1
    await FallingEdge(dut.core_clk)
    dut.write.value = 0


async def read(dut, address):
    await FallingEdge(dut.core_clk)
    dut.address.value = address
    await FallingEdge(dut.core_clk)
    return int(dut.read_data.value)


async def recover(dut, lo, mid, hi, gain_shift, counts):
    """rx_phase from its reset on the registers' gain and correction, and the model on the same samples."""
    dut.word_rst_n.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk)
    dut.word_rst_n.value = 1
    await FallingEdge(dut.clk)

    run, words = await feed_words(dut, lo, mid, hi)
    used = len(words[0]) * 32
    levels = np.asarray(lo[:used], dtype=int) + np.asarray(mid[:used]) + np.asarray(hi[:used])
    model = PhaseRecovery(gain_shift, correction=correction_ui(counts))
    model_bits, _ = model.run(MAGNITUDE[levels])
    found = mismatches(run, model, model_bits)
    assert not found, f"g = {gain_shift}, {counts} counts: rx_phase differs from the model:\n" + "\n".join(found)
    return len(model_bits)


@cocotb.test()
async def test_written_gain_and_correction_bit_exact(dut):
    await start(dut)
    bits = np.resize(prbs7(127), 4000)
    _, _, lo, mid, hi = link_model_stream(bits, -3e-4, seed=5)
    for gain_shift in range(2, 9):
        for counts in COUNTS:
            await write(dut, GAIN, gain_shift)
            await write(dut, CORRECTION, counts)
            assert await read(dut, GAIN) == gain_shift
            assert await read(dut, CORRECTION) == counts & 0xFFFF
            taken = await recover(dut, lo, mid, hi, gain_shift, counts)
            dut._log.info("g = %d, %d counts: %d bits bit-exact", gain_shift, counts, taken)


@cocotb.test()
async def test_reset_values_run_the_model_recovery(dut):
    await start(dut)
    assert await read(dut, GAIN) == GAIN_SHIFT
    assert await read(dut, CORRECTION) == EDGE_CORRECTION_COUNTS
    for corner in ("typical", "slow", "fast"):
        _, lo, mid, hi = read_lane_stream(LANE_STREAMS / f"{corner}.txt")
        taken = await recover(dut, lo, mid, hi, GAIN_SHIFT, EDGE_CORRECTION_COUNTS)
        dut._log.info("%s lane stream from the reset values: %d bits bit-exact", corner, taken)
