import functools
import re
from pathlib import Path

import numpy as np
import pytest

from pecrel import link
from pecrel.prbs import align, prbs7
from pecrel.recovery import (EDGE_CORRECTION, EDGE_CORRECTION_COUNTS, MAGNITUDE, SAMPLES_PER_WORD, PhaseRecovery,
                             crossings, signed_levels, stream_crossings)

EDGE = 0.2


def received(bits, delay, drift=0.0, thresholds=0.85):
    """Flash samples at 2x of a smooth NRZ wave whose delay moves by drift UI per UI."""
    levels = 2.0 * np.asarray(bits) - 1.0
    time = np.arange(2 * len(bits) - 8) * 0.5
    wave = np.full_like(time, levels[0])
    for index in np.flatnonzero(np.diff(levels)) + 1:
        centre = index + delay + drift * index
        wave += (levels[index] - levels[index - 1]) / 2 * (1 + np.tanh((time - centre) / EDGE))
    samples = signed_levels(wave > -thresholds, wave > 0, wave > thresholds)
    return time, samples


def truth(bits, time, delay, drift=0.0):
    """Bit sent in the UI that holds each sample time; the wave starts at the first bit's level."""
    index = np.maximum(np.floor((time - delay) / (1 + drift)).astype(int), 0)
    return np.asarray(bits)[index]


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert list(bits[:8]) == [1, 1, 1, 1, 1, 1, 1, 0]


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


def test_align_finds_shift_and_counts_errors():
    pattern = prbs7(127)
    received_bits = np.resize(np.roll(pattern, -40), 200)
    received_bits[[5, 77, 150]] ^= 1
    shift, errors = align(received_bits, pattern)
    assert shift == 40
    assert errors == 3


def test_align_needs_a_period():
    with pytest.raises(ValueError):
        align(np.zeros(100, dtype=np.uint8), prbs7(127))


def test_levels_map_to_signed_magnitudes():
    assert list(signed_levels([0, 1, 1, 1], [0, 0, 1, 1], [0, 0, 0, 1])) == [-3, -1, 1, 3]


def test_crossing_estimate_is_nearer_the_smaller_sample():
    fraction = 14
    one = 1 << fraction
    # +1 then -3: the crossing lies a quarter of the half UI past the first sample
    assert crossings(None, np.array([1, -3]), fraction) == [one // 8]
    # +3 then -1: three quarters of the half UI
    assert crossings(None, np.array([3, -1]), fraction) == [3 * one // 8]
    # an odd first sample starts half a UI later
    assert crossings(None, np.array([3, 1, -3, -3]), fraction) == [one // 2 + one // 8]


@pytest.mark.parametrize("delay", [0.0, 0.1, 0.3, 0.45, 0.6, 0.8, 0.95])
def test_recovery_error_free_and_picks_inside_the_eye(delay):
    bits = np.resize(prbs7(127), 400)
    time, samples = received(bits, delay)
    recovered, taken = PhaseRecovery(3).run(samples)
    assert len(recovered) > 350
    assert np.array_equal(recovered, truth(bits, time[taken], delay))
    phase = (time[taken] - delay) % 1
    assert phase.min() >= 0.25 - 1e-9 and phase.max() <= 0.75 + 1e-9


@pytest.mark.parametrize("drift, written", [(1e-3, 15), (-1e-3, 17)])
def test_drift_writes_short_and_long_words(drift, written):
    bits = np.resize(prbs7(127), 2400)
    time, samples = received(bits, 0.2, drift)
    recovery = PhaseRecovery(3)
    recovered, taken = recovery.run(samples)
    counts = [entry[3] for entry in recovery.history[2:]]
    assert written in counts
    assert (17 if written == 15 else 15) not in counts
    assert np.array_equal(recovered[40:], truth(bits, time[taken], 0.2, drift)[40:])


def test_gain_shift_out_of_range():
    with pytest.raises(ValueError):
        PhaseRecovery(9)


def test_cold_start_never_settles_on_the_crossings():
    bits = np.resize(prbs7(127), 160)
    worst = 1.0
    for delay in np.arange(0.0, 1.0, 0.005):
        time, samples = received(bits, delay)
        recovered, taken = PhaseRecovery(6).run(samples)
        assert np.array_equal(recovered, truth(bits, time[taken], delay)), f"errors at delay {delay:.3f} UI"
        phase = (time[taken] - delay) % 1
        worst = min(worst, phase.min(), 1 - phase.max())
    assert worst >= 0.25 - 1e-9


def test_edge_correction_moves_the_estimate_earlier():
    plain, corrected = PhaseRecovery(4), PhaseRecovery(4, correction=0.125)
    samples = np.array([3, 3, 1, -3] * 8)
    plain.run(samples)
    corrected.run(samples)
    assert plain.history[0][1] - corrected.history[0][1] == plain.one // 8


def test_edge_correction_out_of_range():
    with pytest.raises(ValueError):
        PhaseRecovery(4, correction=0.3)


def phase_error(recovery, delay, drift):
    """Mean of true crossing phase less the phase average over the second half of a run, in UI."""
    errors = []
    for word, average, _, _ in recovery.history[len(recovery.history) // 2:]:
        middle = SAMPLES_PER_WORD // 2 * word + 8
        true = delay + drift * middle / (1 + drift)
        errors.append((true - average / recovery.one + 0.5) % 1 - 0.5)
    return float(np.mean(errors))


@pytest.mark.parametrize("drift", [1e-3, -1e-3])
def test_drift_lag_of_the_first_integrator_alone(drift):
    # a first-order loop lags a ramp of 16 r UI a word by 16 r 2^g (1 - 2^-g) UI
    bits = np.resize(prbs7(127), 4000)
    _, samples = received(bits, 0.2, drift)
    recovery = PhaseRecovery(3, second_integrator=False)
    recovery.run(samples)
    expected = 16 * drift * 2 ** 3 * (1 - 2 ** -3)
    assert phase_error(recovery, 0.2, drift) == pytest.approx(expected, rel=0.25)


@pytest.mark.parametrize("drift", [1e-3, -1e-3])
def test_second_integrator_removes_the_drift_lag(drift):
    bits = np.resize(prbs7(127), 4000)
    _, samples = received(bits, 0.2, drift)
    recovery = PhaseRecovery(3)
    recovery.run(samples)
    # what remains is the bias of the three-level estimate, well under the 0.11 UI of the first-order loop
    assert abs(phase_error(recovery, 0.2, drift)) < 0.035


@functools.lru_cache
def step_response(gain_shift, before=0.2, after=0.45, step_word=40, words=400):
    """Words from a step of the delay until the average has moved 1 - 1/e of it, and the overshoot."""
    bits = np.resize(prbs7(127), SAMPLES_PER_WORD // 2 * words + 16)
    _, early = received(bits, before)
    _, late = received(bits, after)
    cut = SAMPLES_PER_WORD * step_word
    samples = np.concatenate([early[:cut], late[cut:SAMPLES_PER_WORD * words]])
    recovery = PhaseRecovery(gain_shift)
    recovery.run(samples)
    word = np.array([entry[0] for entry in recovery.history])
    average = np.array([entry[1] for entry in recovery.history]) / recovery.one
    start = average[(word > 10) & (word < step_word)].mean()
    moved = (average[word >= step_word] - start) / (average[-60:].mean() - start)
    return int(np.argmax(moved > 1 - np.exp(-1))), float(moved.max() - 1)


@pytest.mark.parametrize("gain_shift", [4, 5])
def test_step_settles_in_about_two_to_the_g_words(gain_shift):
    # 0.81 2^g words at K = 2^-g with K^2/4 on the integrator; half the gain takes 1.25 2^g, twice the gain 0.44 2^g
    settle, _ = step_response(gain_shift)
    assert 0.65 * 2 ** gain_shift <= settle <= 1.0 * 2 ** gain_shift


@pytest.mark.parametrize("gain_shift", [4, 5])
def test_step_overshoot_follows_the_integrator_gain(gain_shift):
    # 14 % at K^2/4; four times the integrator gain gives 31 %, none gives none, half the first gain 31 %
    _, overshoot = step_response(gain_shift)
    assert 0.07 <= overshoot <= 0.22


@pytest.mark.parametrize("delay", [0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9])
def test_first_bit_taken_is_the_first_sample_of_the_pick_parity(delay):
    # two quiet words, so that the first estimate arrives in word 2
    bits = np.concatenate([np.zeros(40, dtype=np.uint8), np.resize(prbs7(127), 400)])
    time, samples = received(bits, delay)
    recovery = PhaseRecovery(3)
    recovered, taken = recovery.run(samples)
    word, _, pick, _ = recovery.history[0]
    first = word * SAMPLES_PER_WORD
    assert word == 2
    assert taken[0] == first + (pick - first) % 2
    assert np.array_equal(recovered, truth(bits, time[taken], delay))


def reference_run(samples, gain_shift, second_integrator, correction):
    """The per-sample recovery that the numpy estimate replaced, kept to hold it bit-exact."""
    recovery = PhaseRecovery(gain_shift, second_integrator, correction)
    one = recovery.one
    bits, taken, previous = [], [], None
    for word in range(len(samples) // SAMPLES_PER_WORD):
        first = word * SAMPLES_PER_WORD
        chunk = samples[first:first + SAMPLES_PER_WORD]
        joined = [previous, *chunk] if previous is not None else list(chunk)
        start = -1 if previous is not None else 0
        estimates = []
        for index in range(len(joined) - 1):
            a, b = int(joined[index]), int(joined[index + 1])
            if (a > 0) != (b > 0):
                offset = ((start + index) * one) // 2 + (abs(a) * one) // (2 * (abs(a) + abs(b)))
                estimates.append(first // 2 * one + offset % one - recovery.correction)
        recovery.update(estimates)
        previous = chunk[-1]
        if recovery.average is None:
            continue
        pick = recovery.pick()
        if recovery.next_bit is None:
            recovery.next_bit = -((first - pick) // -2)
        written = 0
        while 2 * recovery.next_bit + pick < first + SAMPLES_PER_WORD:
            index = 2 * recovery.next_bit + pick
            if index >= max(first - 2, 0):
                bits.append(1 if samples[index] > 0 else 0)
                taken.append(index)
                written += 1
            recovery.next_bit += 1
        recovery.history.append((word, recovery.average, pick, written))
    return np.array(bits, dtype=np.uint8), np.array(taken, dtype=int), recovery


@pytest.mark.parametrize("seed", range(6))
def test_numpy_recovery_is_bit_exact_with_the_reference(seed):
    rng = np.random.default_rng(seed)
    runs = rng.integers(1, 5, 30000)
    samples = MAGNITUDE[np.repeat(rng.integers(0, 4, len(runs)), runs)][:int(rng.integers(20000, 60000))]
    gain_shift = int(rng.integers(2, 9))
    second = bool(seed % 2)
    correction = float(rng.uniform(-0.25, 0.25))
    bits, taken, reference = reference_run(samples, gain_shift, second, correction)
    recovery = PhaseRecovery(gain_shift, second, correction)
    fast_bits, fast_taken = recovery.run(samples)
    assert np.array_equal(fast_bits, bits)
    assert np.array_equal(fast_taken, taken)
    assert recovery.history == reference.history
    assert (recovery.average, recovery.integral, recovery.next_bit) == (
        reference.average, reference.integral, reference.next_bit)


def test_numpy_recovery_is_bit_exact_under_drift():
    bits = np.resize(prbs7(127), 6000)
    _, samples = received(bits, 0.35, -2e-3)
    reference_bits, reference_taken, reference = reference_run(samples, 2, True, 0.06)
    recovery = PhaseRecovery(2, correction=0.06)
    recovered, taken = recovery.run(samples)
    assert 17 in [entry[3] for entry in recovery.history]
    assert np.array_equal(recovered, reference_bits) and np.array_equal(taken, reference_taken)
    assert recovery.history == reference.history


def test_stream_crossings_agree_with_the_word_estimate():
    rng = np.random.default_rng(3)
    samples = MAGNITUDE[rng.integers(0, 4, 5 * SAMPLES_PER_WORD)]
    word, estimate = stream_crossings(samples, 12)
    previous = None
    for index in range(5):
        chunk = samples[index * SAMPLES_PER_WORD:(index + 1) * SAMPLES_PER_WORD]
        assert crossings(previous, chunk, 12) == list(estimate[word == index])
        previous = chunk[-1]


def register_reset(text, name):
    """The reset value of a register of phy_regs, from the reset branch of its write process."""
    writes = text.index("end else if (write) begin")
    branch = text[text.rindex("if (!rst_n) begin", 0, writes):writes]
    found = re.findall(rf"^\s*{name}\s*<=\s*16'([dh])([0-9a-fA-F_]+)\s*;", branch, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one 16-bit reset value of {name}, found {len(found)}")
    base, digits = found[0]
    return int(digits.replace("_", ""), 10 if base == "d" else 16)


def test_phy_regs_resets_to_the_model_correction():
    text = (Path(__file__).resolve().parent.parent / "rtl/phy_regs.sv").read_text()
    assert register_reset(text, "correction") == EDGE_CORRECTION_COUNTS
    assert EDGE_CORRECTION == EDGE_CORRECTION_COUNTS / 65536
    assert link.EDGE_CORRECTION == EDGE_CORRECTION


def test_register_reset_reader_known_answer_and_garbled():
    text = ("if (!rst_n) begin\n  gain <= 4'd3;\n  correction <= 16'h08_F6;\nend else if (write) begin\n"
            "  correction <= write_data;\n")
    assert register_reset(text, "correction") == 0x8F6
    for garbled in (text.replace("16'h08_F6", "write_data"), text.replace("correction <= 16'h08_F6;", "")):
        with pytest.raises(ValueError):
            register_reset(garbled, "correction")
