import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from drivers import reset, start_clock
from streams import MARKER, pack, sequence_words, wave_samples, word_bits

TOPLEVEL = "port_rx"
SOURCES = ["rtl/rx_phase.sv", "rtl/rx_elastic.sv", "rtl/rx_deskew.sv", "rtl/rx_deskew_control.sv",
           "rtl/prbs7_chk.sv", "tests/logic/port_rx.sv"]

LANES = 16
TRAIN_WORDS = 160
PAYLOAD_WORDS = 160
MARKER_PERIOD = 32
DESKEW_START = 40


def lane_words(seed):
    """Training words with a marker every 32 words, then PRBS7 payload, as tx_ser sends them."""
    sequence = iter(sequence_words(TRAIN_WORDS + PAYLOAD_WORDS, seed))
    words = [MARKER if index % MARKER_PERIOD == 0 else next(sequence) for index in range(TRAIN_WORDS)]
    return words + [next(sequence) for _ in range(PAYLOAD_WORDS)]


def join(values):
    return sum(value << (32 * lane) for lane, value in enumerate(values))


def split(value, width, count):
    return [(value >> (width * lane)) & ((1 << width) - 1) for lane in range(count)]


def alignment(received, sent):
    """Word offset at which the received words repeat the sent ones, or None."""
    for offset in range(len(sent) - len(received) + 1):
        if sent[offset:offset + len(received)] == received:
            return offset
    return None


@cocotb.test()
async def test_sixteen_lanes_deskew(dut):
    await start_clock(dut.clk)
    generator = np.random.default_rng(5)
    skews = np.concatenate(([0.0, 2.0], generator.uniform(0.0, 2.0, LANES - 2)))
    seeds = [1 + (17 * lane) % 127 for lane in range(LANES)]
    sent = [lane_words(seed) for seed in seeds]
    streams = []
    for lane in range(LANES):
        _, lo, mid, hi = wave_samples(word_bits(sent[lane]), 0.3 + skews[lane], jitter=0.03, seed=lane + 1)
        streams.append((pack(lo), pack(mid), pack(hi)))
    words = min(len(stream[0]) for stream in streams)

    dut.gain_shift.value = 3
    dut.deskew_start.value = 0
    dut.valid.value = 0
    await reset(dut, dut.clk)

    received = [[] for _ in range(LANES)]
    done_at = None
    for index in range(words):
        for level, name in enumerate(("lo", "mid", "hi")):
            getattr(dut, name).value = join(stream[level][index] for stream in streams)
        dut.valid.value = 1
        dut.deskew_start.value = int(index >= DESKEW_START)
        await FallingEdge(dut.clk)
        assert not int(dut.deskew_fail.value), f"deskew failed at word {index}"
        if done_at is None and int(dut.deskew_done.value):
            done_at = index
            delays = split(int(dut.delay.value), 5, LANES)
            dut._log.info("deskew done at word %d, skews %s UI, delays %s", index,
                          " ".join(f"{skew:.2f}" for skew in skews), delays)
        if done_at is not None and index > done_at + 2:
            valid = split(int(dut.out_valid.value), 1, LANES)
            assert all(valid), f"a lane without words at {index}"
            for lane, word in enumerate(split(int(dut.out_word.value), 16, LANES)):
                received[lane].append(word)

    assert done_at is not None, "deskew never finished"
    offsets = [alignment(received[lane], sent[lane]) for lane in range(LANES)]
    dut._log.info("word offsets after deskew %s", offsets)
    assert None not in offsets, f"lanes {[lane for lane, offset in enumerate(offsets) if offset is None]} differ from the sent words"
    assert len(set(offsets)) == 1, f"lanes not aligned to one word: {offsets}"
    errors = split(int(dut.checker_errors.value), 32, LANES)
    locked = split(int(dut.checker_locked.value), 1, LANES)
    assert all(locked) and not any(errors), f"checkers locked {locked}, errors {errors}"
    assert not any(split(int(dut.overlaps.value), 8, LANES)), "a store overlapped"
