import numpy as np
import pytest

from pecrel.prbs import align, prbs7
from pecrel.recovery import PhaseRecovery, crossings, signed_levels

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
