import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from pecrel.prbs import prbs7

from streams import MARKER, sequence_words, word_bits

TOPLEVEL = "tx_ser"
SOURCES = ["rtl/prbs7_gen.sv", "rtl/tx_ser.sv"]

IDLE, TRAIN, PRBS, PAYLOAD = range(4)


async def start(dut):
    # both clocks rise together, as the coherent transmit clocks do
    Clock(dut.clk, 4, unit="ns").start()
    Clock(dut.word_clk, 16, unit="ns").start()
    dut.mode.value = IDLE
    dut.payload.value = 0
    dut.clock_enable.value = 0
    dut.rst_n.value = 0
    await Timer(40, unit="ns")
    await FallingEdge(dut.word_clk)
    dut.rst_n.value = 1


async def capture(dut, modes, payloads=None, enables=None):
    """Serial bits and the clock-gate enable of each bit, for one mode a word clock."""
    bits, gate = [], []

    async def watch():
        while True:
            await RisingEdge(dut.clk)
            await Timer(1, unit="ns")
            value = int(dut.b.value)
            bits.extend((value >> index) & 1 for index in range(4))
            gate.extend([int(dut.clock_gate_en.value)] * 4)

    watcher = cocotb.start_soon(watch())
    for index, mode in enumerate(modes):
        dut.mode.value = mode
        dut.payload.value = payloads[index] if payloads else 0
        dut.clock_enable.value = enables[index] if enables else 0
        await FallingEdge(dut.word_clk)
    for _ in range(4):
        await FallingEdge(dut.word_clk)
    watcher.cancel()
    return np.array(bits, dtype=np.uint8), np.array(gate, dtype=np.uint8)


def find(stream, pattern):
    for start in range(len(stream) - len(pattern) + 1):
        if np.array_equal(stream[start:start + len(pattern)], pattern):
            return start
    return None


@cocotb.test()
async def test_payload_leaves_bit_zero_first(dut):
    await start(dut)
    payloads = [0x0001, 0x8000, 0x00F0, 0xA5C3, 0x1234]
    bits, _ = await capture(dut, [PAYLOAD] * len(payloads) + [IDLE] * 2, payloads + [0, 0])
    expected = word_bits(payloads)
    at = find(bits, expected)
    assert at is not None, "the payload words do not leave in order, bit 0 first"
    assert not bits[:at].any() and not bits[at + len(expected):].any(), "bits outside the payload"


@cocotb.test()
async def test_training_then_prbs7(dut):
    await start(dut)
    modes = [TRAIN] * 70 + [PRBS] * 20
    bits, _ = await capture(dut, modes)
    sequence = iter(sequence_words(90))
    words = [MARKER if index % 32 == 0 else next(sequence) for index in range(70)]
    words += [next(sequence) for _ in range(20)]
    expected = word_bits(words)
    assert find(bits, expected) is not None, "training and PRBS7 words differ from x^7 + x^6 + 1"
    assert np.array_equal(word_bits(sequence_words(4)), prbs7(64))


@cocotb.test()
async def test_idle_keeps_state_and_gate_moves_at_word_boundary(dut):
    await start(dut)
    modes = [PRBS] * 6 + [IDLE] * 5 + [PRBS] * 6
    enables = [1] * 3 + [0] * 9 + [1] * 5
    bits, gate = await capture(dut, modes, enables=enables)
    expected = word_bits(sequence_words(6)[:6])
    start_bit = find(bits, expected[:96])
    assert start_bit is not None, "PRBS7 words not found"
    idle = bits[start_bit + 96:start_bit + 96 + 80]
    assert not idle.any(), "idle words are not zeros"
    resumed = bits[start_bit + 176:start_bit + 176 + 96]
    assert np.array_equal(resumed, word_bits(sequence_words(12)[6:12])), "the sequence did not resume after idle"
    changes = np.flatnonzero(np.diff(gate)) + 1
    assert len(changes) >= 2, "the clock-gate enable never moved"
    misplaced = [int(change) for change in changes if (change - start_bit) % 16]
    assert not misplaced, f"clock-gate enable moved inside a word at bits {misplaced}"
