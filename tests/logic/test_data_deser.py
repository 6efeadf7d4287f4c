import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from pecrel.lane import LEVELS, PHASES

TOPLEVEL = "rx_deser"
SOURCES = ["rtl/rx_deser.sv"]


def demux_outputs(samples, cycle):
    """The 24 demux outputs of one 250 MHz cycle, named as the lane bench names them."""
    outputs = {}
    for half in (0, 1):
        for phase_index, phase in enumerate(PHASES):
            sample = samples[8 * cycle + 4 * half + phase_index]
            for level_index, level in enumerate(LEVELS):
                outputs[f"{phase}_{level}{half}"] = int(sample[level_index])
    return outputs


def buses(outputs):
    values = []
    for level in LEVELS:
        values.append(sum(outputs[f"{phase}_{level}{half}"] << (4 * half + index)
                          for half in (0, 1) for index, phase in enumerate(PHASES)))
    return values


@cocotb.test()
async def test_words_hold_samples_in_time_order(dut):
    Clock(dut.clk, 4, unit="ns").start()
    generator = np.random.default_rng(3)
    cycles = 4 * 12
    samples = generator.integers(0, 2, (8 * cycles, 3))
    dut.demux_lo.value = 0
    dut.demux_mid.value = 0
    dut.demux_hi.value = 0
    dut.rst_n.value = 0
    await Timer(10, unit="ns")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    words = []

    async def watch():
        while True:
            await RisingEdge(dut.word_clk)
            if int(dut.word_valid.value):
                words.append(tuple(int(getattr(dut, f"word_{level}").value) for level in LEVELS))

    changes = []

    async def watch_changes():
        previous = None
        while True:
            await RisingEdge(dut.clk)
            await Timer(1, unit="ns")
            current = int(dut.word_mid.value)
            if previous is not None and current != previous:
                changes.append(int(dut.word_clk.value))
            previous = current

    cocotb.start_soon(watch())
    cocotb.start_soon(watch_changes())
    for cycle in range(cycles):
        dut.demux_lo.value, dut.demux_mid.value, dut.demux_hi.value = buses(demux_outputs(samples, cycle))
        await FallingEdge(dut.clk)
    for _ in range(8):
        await FallingEdge(dut.clk)

    assert len(words) >= cycles // 4, f"only {len(words)} words"
    for index, word in enumerate(words[:cycles // 4]):
        expected = tuple(sum(int(samples[32 * index + j, level]) << j for j in range(32)) for level in range(3))
        assert word == expected, f"word {index} holds samples out of order"
    assert changes and not any(changes), "a word changed while word_clk was high"
