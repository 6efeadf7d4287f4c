import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from pecrel.recovery import PhaseRecovery, SAMPLES_PER_WORD

from streams import pack

WORD_PERIOD_NS = 16


async def start_clock(signal, period_ns=WORD_PERIOD_NS):
    Clock(signal, period_ns, unit="ns").start()
    await FallingEdge(signal)


async def reset(dut, clock, cycles=2):
    dut.rst_n.value = 0
    for _ in range(cycles):
        await FallingEdge(clock)
    dut.rst_n.value = 1
    await FallingEdge(clock)


class PhaseRun:
    """rx_phase outputs word by word, as the model's history records them."""

    def __init__(self):
        self.bits = []
        self.counts = []
        self.averages = []
        self.picks = []
        self.zeros = []

    def record(self, dut):
        if not int(dut.bits_valid.value):
            return
        count = int(dut.count.value)
        word = int(dut.bits.value)
        self.bits.extend((word >> index) & 1 for index in range(count))
        self.counts.append(count)
        self.averages.append(int(dut.average.value))
        self.picks.append(int(dut.pick.value))
        self.zeros.append(int(dut.zeros.value))


async def feed_words(dut, lo, mid, hi):
    """Whole words of decisions into rx_phase, each recorded, then two idle words."""
    run = PhaseRun()
    words = (pack(lo), pack(mid), pack(hi))
    for word_lo, word_mid, word_hi in zip(*words):
        dut.lo.value, dut.mid.value, dut.hi.value = word_lo, word_mid, word_hi
        dut.valid.value = 1
        await FallingEdge(dut.clk)
        run.record(dut)
    dut.valid.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk)
        run.record(dut)
    return run, words


async def run_phase(dut, lo, mid, hi, gain_shift, correction_ui=0.0):
    """Feeds whole words of decisions to rx_phase from reset, and returns its run and the model's."""
    model = PhaseRecovery(gain_shift, correction=correction_ui)
    dut.gain_shift.value = gain_shift
    dut.correction.value = round(correction_ui * (1 << 24))
    dut.hold.value = 0
    dut.valid.value = 0
    await reset(dut, dut.clk)

    run, words = await feed_words(dut, lo, mid, hi)
    used = len(words[0]) * SAMPLES_PER_WORD
    levels = np.asarray(lo[:used], dtype=int) + np.asarray(mid[:used]) + np.asarray(hi[:used])
    model_bits, taken = model.run(np.array([-3, -1, 1, 3])[levels])
    return run, model, model_bits, taken


def mismatches(run, model, model_bits):
    """Every difference between rx_phase and the model, as readable lines."""
    found = []
    history = model.history
    if len(history) != len(run.counts):
        found.append(f"{len(run.counts)} words written against {len(history)} in the model")
    scale = 1 << (16 - 2 * model.gain_shift)
    first_word = history[0][0] if history else 0
    offset = (16 * first_word) << 24
    for index, ((word, average, pick, written), count, rtl_average, rtl_pick) in enumerate(
            zip(history, run.counts, run.averages, run.picks)):
        if written != count:
            found.append(f"word {word}: {count} bits written against {written}")
        if (average * scale - offset - rtl_average) % (1 << 30):
            found.append(f"word {word}: average {rtl_average:#x} against {(average * scale - offset) % (1 << 30):#x}")
        if (pick - 32 * first_word - rtl_pick) % 128:
            found.append(f"word {word}: pick {rtl_pick} against {(pick - 32 * first_word) % 128}")
        if len(found) > 8:
            break
    bits = np.array(run.bits, dtype=np.uint8)
    if len(bits) != len(model_bits) or not np.array_equal(bits, model_bits):
        differ = np.flatnonzero(bits[:min(len(bits), len(model_bits))] != model_bits[:min(len(bits), len(model_bits))])
        found.append(f"{len(bits)} bits against {len(model_bits)}, first difference at {differ[:1]}")
    return found
