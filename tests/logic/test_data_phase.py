from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from pecrel.lane import EDGE_CORRECTION
from pecrel.prbs import align, prbs7

from drivers import mismatches, reset, run_phase, start_clock
from streams import link_model_stream, pack, read_lane_stream, truth, wave_samples

TOPLEVEL = "rx_phase"
SOURCES = ["rtl/rx_phase.sv"]

ROOT = Path(__file__).resolve().parents[2]
LANE_STREAMS = ROOT / "tests/cases/lane_streams"


def check(run, model, model_bits):
    found = mismatches(run, model, model_bits)
    assert not found, "rx_phase differs from the model:\n" + "\n".join(found)


@cocotb.test()
async def test_cold_start_over_one_ui(dut):
    await start_clock(dut.clk)
    bits = np.resize(prbs7(127), 176)
    worst = 1.0
    for delay in np.arange(0.0, 1.0, 0.005):
        time, lo, mid, hi = wave_samples(bits, delay)
        run, model, model_bits, taken = await run_phase(dut, lo, mid, hi, 6)
        check(run, model, model_bits)
        assert np.array_equal(model_bits, truth(bits, time[taken], delay)), f"errors at delay {delay:.3f} UI"
        phase = (time[taken] - delay) % 1
        worst = min(worst, phase.min(), 1 - phase.max())
    dut._log.info("worst pick distance from a crossing over 200 starts: %.3f UI", worst)
    assert worst >= 0.25 - 1e-9, f"a start settled {worst:.3f} UI from a crossing"


async def drift_case(dut, gain_shift, drift, bit_count):
    await start_clock(dut.clk)
    bits = np.resize(prbs7(127), bit_count)
    time, lo, mid, hi = wave_samples(bits, 0.3, drift, jitter=0.02, seed=gain_shift)
    run, model, model_bits, taken = await run_phase(dut, lo, mid, hi, gain_shift)
    check(run, model, model_bits)
    written = [entry[3] for entry in model.history]
    expected = 17 if drift < 0 else 15
    assert expected in written, f"no {expected}-bit write, only {sorted(set(written))}"
    errors = np.count_nonzero(model_bits != truth(bits, time[taken], 0.3, drift))
    dut._log.info("gain shift %d: %d bits bit-exact, %d of them wrong in both, writes %s", gain_shift,
                  len(model_bits), errors, {value: written.count(value) for value in sorted(set(written))})
    return errors


@cocotb.test()
async def test_drift_gain_shift_2(dut):
    errors = await drift_case(dut, 2, -2e-3, 3200)
    assert errors == 0, f"{errors} errors at gain shift 2"


# from a cold start the second integrator needs some thousand words at gain shift 8, so the model
# and the logic both make errors while it settles, and only the agreement is checked here
@cocotb.test()
async def test_drift_gain_shift_8(dut):
    await drift_case(dut, 8, -2e-4, 12000)


@cocotb.test()
async def test_zero_payload_keeps_tracking(dut):
    await start_clock(dut.clk)
    pattern = np.resize(prbs7(127), 16 * 24)
    zeros = np.zeros(16 * 40, dtype=np.uint8)
    bits = np.concatenate([pattern, zeros, pattern, zeros, pattern])
    drift = 5e-4
    time, lo, mid, hi = wave_samples(bits, 0.6, drift, seed=3)
    run, model, model_bits, taken = await run_phase(dut, lo, mid, hi, 4)
    check(run, model, model_bits)
    errors = np.count_nonzero(model_bits[8:] != truth(bits, time[taken], 0.6, drift)[8:])
    assert errors == 0, f"{errors} errors with zero payloads under drift"
    assert any(run.zeros), "32 zero bits never flagged"
    first_zero = run.zeros.index(1)
    resumed = [index for index in range(first_zero, len(run.zeros)) if not run.zeros[index]]
    assert resumed, "the zero flag never cleared once data returned"
    tail = run.averages[resumed[0]:]
    assert len(set(tail)) > 1, "the average stayed frozen after the zero payload"


@cocotb.test()
async def test_hold_freezes_average(dut):
    await start_clock(dut.clk)
    bits = np.resize(prbs7(127), 16 * 40)
    _, lo, mid, hi = wave_samples(bits, 0.4, 2e-3)
    words = list(zip(pack(lo), pack(mid), pack(hi)))
    dut.gain_shift.value = 2
    dut.correction.value = 0
    dut.hold.value = 0
    await reset(dut, dut.clk)
    averages, held = [], []
    for index, (word_lo, word_mid, word_hi) in enumerate(words):
        dut.lo.value, dut.mid.value, dut.hi.value = word_lo, word_mid, word_hi
        dut.valid.value = 1
        dut.hold.value = int(12 <= index < 30)
        await FallingEdge(dut.clk)
        averages.append(int(dut.average.value))
        held.append(int(dut.bits_valid.value))
    frozen = averages[14:30]
    assert len(set(frozen)) == 1, "the average moved while held"
    assert all(held[14:30]), "bits stopped while the average was held"
    assert len(set(averages[32:])) > 1, "the average stayed frozen after the hold"


@cocotb.test()
async def test_random_decisions_bit_exact(dut):
    await start_clock(dut.clk)
    generator = np.random.default_rng(11)
    for gain_shift in range(2, 9):
        decisions = generator.integers(0, 2, (3, 32 * 24)).astype(np.uint8)
        # runs of equal decisions, so that words with few or no crossings occur too
        decisions = np.repeat(decisions[:, ::gain_shift], gain_shift, axis=1)[:, :32 * 24]
        # a whole number of 2^-24 UI, as the register holds it, with ties to even among them
        correction = int(generator.integers(-1 << 22, 1 << 22)) / (1 << 24)
        if gain_shift == 3:
            correction = 0x1A4200 / (1 << 24)
        run, model, model_bits, _ = await run_phase(dut, *decisions, gain_shift, correction)
        check(run, model, model_bits)


@cocotb.test()
async def test_link_model_stream_under_drift(dut):
    await start_clock(dut.clk)
    bits = np.resize(prbs7(127), 4000)
    model, received, lo, mid, hi = link_model_stream(bits, -3e-4, seed=3)
    run, recovery, model_bits, _ = await run_phase(dut, lo, mid, hi, model.gain_shift, model.correction)
    check(run, recovery, model_bits)
    assert np.array_equal(model_bits, received.bits), "the link's own recovery differs from a fresh one"
    _, errors = align(model_bits[200:], prbs7(127))
    written = [entry[3] for entry in recovery.history]
    assert 17 in written, f"no 17-bit write, only {sorted(set(written))}"
    assert errors == 0, f"{errors} errors on the link model's stream"


async def lane_stream_case(dut, corner):
    await start_clock(dut.clk)
    time, lo, mid, hi = read_lane_stream(LANE_STREAMS / f"{corner}.txt")
    run, model, model_bits, _ = await run_phase(dut, lo, mid, hi, 3, EDGE_CORRECTION)
    check(run, model, model_bits)
    dut._log.info("%s: %d bits bit-exact over %d words", corner, len(model_bits), len(run.counts))


@cocotb.test()
async def test_lane_stream_typical(dut):
    await lane_stream_case(dut, "typical")


@cocotb.test()
async def test_lane_stream_slow(dut):
    await lane_stream_case(dut, "slow")


@cocotb.test()
async def test_lane_stream_fast(dut):
    await lane_stream_case(dut, "fast")
