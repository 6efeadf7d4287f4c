import json

import numpy as np
import pytest

from pecrel import link as linkmodel
from pecrel import model
from pecrel.link import LEVELS, Impairments, Lane, Link, ParameterError, comparison_pass, own_edges, validate
from pecrel.rx_deskew import MARKER, deskew, find_marker
from pecrel.rx_elastic import ElasticStore
from pecrel.rx_flash import Flash, calibrate
from pecrel.rx_qdiv import sampling_edges
from pecrel.tx_driver import UI, Coupling, Driver, launch_times

STEP = 1e-12


def ramp(start, width, low, high, length=600):
    time = np.arange(length) * STEP
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def sharp_parameters(rise_width=20e-12, fall_width=20e-12):
    """A parameter set with straight edges launched at t = 0 and no coupling, for known answers."""
    quiet = np.zeros(600)
    return {
        "corner": "typical", "vdd": 1.2, "vdd_tx": 1.2, "temp": 27, "step_s": STEP,
        "low_v": 0.0, "high_v": 1.2,
        "rise_response_v": ramp(0, rise_width, 0.0, 1.2).tolist(),
        "fall_response_v": ramp(0, fall_width, 1.2, 0.0).tolist(),
        "neighbour_rise_v": quiet.tolist(), "neighbour_fall_v": quiet.tolist(),
        "thresholds_v": {"lo": 0.18, "mid": 0.6, "hi": 1.02},
        "comparator_offset_v": {"lo": 0.0, "mid": 0.0, "hi": 0.0},
        "trim_step_v": {"lo": 2e-3, "mid": 2e-3, "hi": 2e-3},
        "decision_delay_s": {"lo": 0.0, "mid": 0.0, "hi": 0.0},
        "phase_s": [0.0, 0.5e-9, 1.0e-9, 1.5e-9],
        "clock_to_data_s": 150e-12,
        "clock_crosstalk_pp_s": 0.0,
    }


@pytest.fixture(scope="module")
def builtin():
    return linkmodel.builtin_parameters("typical")


# driver and coupling superposition

def test_each_edge_takes_its_own_response():
    # rising edges take 100 ps from 50 ps after launch, falling ones 200 ps
    driver = Driver(ramp(50e-12, 100e-12, 0.0, 1.0), ramp(50e-12, 200e-12, 1.0, 0.0), STEP, 0.0, 1.0)
    bits = np.array([0, 1, 1, 0, 0])
    launches = np.arange(5) * UI
    times = np.array([0.5, 1.1, 2.5, 3.1, 3.2]) * UI
    assert driver.wave(times, launches, bits) == pytest.approx([0.0, 0.5, 1.0, 0.75, 0.25], abs=1e-9)


def test_a_short_pulse_is_the_sum_of_its_two_edges():
    rise = ramp(0, 800e-12, 0.2, 1.0, length=1500)
    fall = ramp(0, 800e-12, 1.0, 0.2, length=1500)
    driver = Driver(rise, fall, STEP, 0.2, 1.0)
    bits = np.array([0, 0, 1, 0, 0, 0])
    launches = np.arange(6) * UI
    # 1.2 UI after the rise and 0.2 UI after the fall: 0.2 + 0.8 - 0.2
    assert driver.wave(np.array([3.2 * UI]), launches, bits)[0] == pytest.approx(0.8, abs=1e-9)


def test_neighbour_edges_add_with_their_direction():
    bump = np.concatenate([np.zeros(100), np.full(100, 0.03), np.zeros(400)])
    coupling = Coupling(bump, -0.5 * bump, STEP)
    launches = np.arange(4) * UI
    bits = np.array([0, 1, 0, 0])
    times = np.array([1.15, 1.5, 2.15]) * UI
    assert coupling.wave(times, launches, bits) == pytest.approx([0.03, 0.0, -0.015], abs=1e-12)


def test_launch_jitter_and_drift():
    rng = np.random.default_rng(4)
    dual = launch_times(20000, 0.0, deterministic_pp=50e-12, rng=rng) - np.arange(20000) * UI
    assert sorted(np.unique(np.round(dual * 1e12))) == [-25.0, 25.0]
    random = launch_times(20000, 0.0, random_rms=15e-12, rng=rng) - np.arange(20000) * UI
    assert np.std(random) == pytest.approx(15e-12, rel=0.05)
    drifted = launch_times(11001, 0.0, drift=1e-4, drift_from=1000) - np.arange(11001) * UI
    assert drifted[1000] == 0 and drifted[-1] == pytest.approx(1.0 * UI)
    with pytest.raises(ValueError):
        launch_times(10, 0.0, random_rms=1e-12)


# phases and flash

def test_sampling_edges_follow_the_phases_and_the_clock_crosstalk():
    phases = [0.0, 0.49e-9, 1.02e-9, 1.5e-9]
    edges = sampling_edges(8, phases, 0.3e-9)
    assert edges == pytest.approx(0.3e-9 + np.array([0, 0.49, 1.02, 1.5, 2, 2.49, 3.02, 3.5]) * 1e-9)
    rising = [np.array([0, 1, 1, 1]), np.array([0, 1, 1, 1])]
    falling = [np.array([1, 0, 0, 0]), np.array([1, 0, 0, 0])]
    # each phase moves by its own signed shift for each neighbour edge, I and IB against Q and QB
    shifts = [-8e-12, 2.5e-12, -9e-12, 3e-12]
    up = sampling_edges(8, phases, 0.0, rising, shifts) - sampling_edges(8, phases, 0.0)
    down = sampling_edges(8, phases, 0.0, falling, shifts) - sampling_edges(8, phases, 0.0)
    assert up == pytest.approx([0, 0, -18e-12, 6e-12, 0, 0, 0, 0])
    assert down == pytest.approx([0, 0, 18e-12, -6e-12, 0, 0, 0, 0])
    single = [np.array([0, 1, 1, 1]), np.array([0, 0, 0, 0])]
    assert (sampling_edges(4, phases, 0.0, single, shifts) - sampling_edges(4, phases, 0.0)) == \
        pytest.approx([0, 0, -9e-12, 3e-12])
    with pytest.raises(ValueError):
        sampling_edges(4, phases, 0.0, None, shifts)
    with pytest.raises(ValueError):
        sampling_edges(4, phases, 0.0, rising, shifts[:3])
    with pytest.raises(ValueError):
        sampling_edges(4, phases[:3], 0.0)


def test_calibration_ends_on_the_first_turn_of_either_sign():
    rng = np.random.default_rng(1)
    codes, failed = calibrate(np.array([6e-3, -6e-3]), 2e-3, 0.0, rng)
    # +6 mV walks down to -4 (threshold 2 mV under the tap), -6 mV up to +3 (exactly at it)
    assert codes.tolist() == [-4, 3] and not failed.any()


def test_calibration_fails_at_either_range_end():
    codes, failed = calibrate(np.array([80e-3, -80e-3, 0.0]), 2e-3, 0.0, np.random.default_rng(1))
    assert codes.tolist()[:2] == [-32, 31]
    assert failed.tolist() == [True, True, False]


def test_calibration_with_noise_stays_within_a_step():
    offsets = np.random.default_rng(2).uniform(-40e-3, 40e-3, (4, 3))
    codes, failed = calibrate(offsets, 2e-3, 5e-3, np.random.default_rng(3))
    assert not failed.any()
    assert np.abs(offsets + codes * 2e-3).max() <= 2.5 * 2e-3


def test_flash_decides_against_tap_offset_and_trim():
    flash = Flash({"lo": 0.2, "mid": 0.6, "hi": 1.0}, {"lo": 0.0, "mid": 0.01, "hi": 0.0},
                  {"lo": 2e-3, "mid": 2e-3, "hi": 2e-3})
    flash.codes[:, 1] = -2
    # the mid comparator flips at 0.6 + 0.01 - 0.004
    voltages = np.array([[0.3, 0.605, 0.9], [0.3, 0.607, 0.9]])
    decisions = flash.decide(voltages, np.array([0, 1]))
    assert decisions.tolist() == [[True, False, False], [True, True, False]]


# elastic store and deskew

def test_elastic_store_absorbs_half_its_size_each_way():
    filled = [16] * 9
    store = ElasticStore()
    levels = store.run(filled + [17] * 128)
    assert store.slips == 0 and levels[-1] == 256
    store.run([17])
    assert store.overflows == 1
    store = ElasticStore()
    levels = store.run(filled + [15] * 128)
    assert store.slips == 0 and levels[-1] == 0
    store.run([15])
    assert store.underflows == 1


def test_deskew_aligns_every_marker_to_the_latest():
    streams = []
    for position in (40, 43, 71, 45):
        stream = linkmodel.prbs_stream(200, position)
        stream[position:position + 16] = MARKER
        streams.append(stream)
    assert find_marker(streams[2]) == 71
    delays, aligned = deskew(streams)
    assert delays.tolist() == [31, 28, 0, 26]
    assert {find_marker(stream) for stream in aligned} == {71}
    streams[3][45:61] = 1
    streams[0] = np.concatenate([np.zeros(10, dtype=np.uint8), streams[0]])
    delays, aligned = deskew(streams)
    # a lane beyond 31 bits or without a marker is left out
    assert delays.tolist()[0] == 21 and delays.tolist()[3] == -1 and aligned[3] is None
    streams[0] = np.concatenate([np.zeros(30, dtype=np.uint8), streams[0]])
    assert deskew(streams)[0].tolist() == [0, -1, 9, -1]


# parameter set

def test_parameters_reject_missing_and_garbled_values(tmp_path):
    good = sharp_parameters()
    assert validate(dict(good))["corner"] == "typical"
    for key, value in (("rise_response_v", [0.1, "x"]), ("vdd", float("nan")), ("phase_s", [0, 1e-9, 0.5e-9, 1.5e-9]),
                       ("thresholds_v", {"lo": 0.7, "mid": 0.6, "hi": 1.0}), ("trim_step_v", {"lo": 0, "mid": 1, "hi": 1})):
        broken = dict(good, **{key: value})
        with pytest.raises((ParameterError, ValueError)):
            validate(broken)
    missing = dict(good)
    del missing["clock_to_data_s"]
    with pytest.raises(ParameterError, match="clock_to_data_s"):
        validate(missing)
    path = tmp_path / "params.json"
    path.write_text("{ not json")
    with pytest.raises(ParameterError):
        linkmodel.load_parameters(path)
    with pytest.raises(ParameterError):
        linkmodel.load_parameters(tmp_path / "absent.json")
    path.write_text(json.dumps(good))
    assert linkmodel.load_parameters(path)["vdd"] == 1.2


def test_builtin_set_splits_the_supplies(builtin):
    slow = linkmodel.builtin_parameters("slow")
    for params, vdd, vdd_tx in ((builtin, 1.2, 1.2), (slow, 1.14, 1.26)):
        rise = np.array(params["rise_response_v"])
        assert rise[-1] == pytest.approx(vdd_tx, abs=2e-3)
        assert np.array(params["fall_response_v"])[-1] == pytest.approx(0.0, abs=2e-3)
        assert params["thresholds_v"]["mid"] == pytest.approx(vdd / 2)
        assert params["thresholds_v"]["hi"] == pytest.approx(0.85 * vdd)
    # a coupled edge of the neighbour and its opposite
    coupled = np.array(builtin["neighbour_rise_v"])
    assert np.array(builtin["neighbour_fall_v"]) == pytest.approx(-coupled)
    assert 5e-3 < np.abs(coupled).max() < 0.2 * 1.2


# crossings, margins and the comparison pass

def test_crossings_of_straight_edges_lie_at_their_middle():
    params = sharp_parameters(20e-12, 60e-12)
    link = Link(params, Impairments().quiet(), codes=np.zeros((4, 3), dtype=int))
    bits = np.array([0, 0, 1, 1, 0, 1, 0, 0] * 4, dtype=np.uint8)
    launches = np.arange(len(bits)) * UI
    crossings, slopes = link.crossings(Lane(bits, launches))
    edges = np.flatnonzero(np.diff(bits.astype(int))) + 1
    rising = bits[edges] == 1
    expected = launches[edges] + np.where(rising, 10e-12, 30e-12)
    assert crossings == pytest.approx(expected, abs=0.05e-12)
    assert np.abs(slopes) == pytest.approx(np.where(rising, 1.2 / 20e-12, 1.2 / 60e-12), rel=1e-3)


def comparison_margin(params, bits, launches, edges, codes, **options):
    return comparison_pass(params, Lane(bits, launches), edges, codes, **options).margin


def test_comparison_margin_known_answer():
    # crossings 10 ps after each launch and samples 140 ps and 640 ps after them: mu is always 1/2, so the
    # estimate lies 390 ps past a crossing, a little less after the correction, and the pick takes the
    # sample 140 ps after a crossing; a correction of the other sign takes the one 360 ps before the next
    params = sharp_parameters()
    bits = np.resize(np.array([1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1]), 1200).astype(np.uint8)
    launches = np.arange(len(bits)) * UI
    codes = {f"{phase}_{level}": 0 for phase in ("i", "q", "ib", "qb") for level in ("lo", "mid", "hi")}
    own = own_edges(params, 2304, 0, 0)
    assert own[:5] == pytest.approx(150e-12 + np.arange(5) * 0.5e-9)
    edges = 150e-12 + np.arange(2304) * 0.5e-9
    assert comparison_margin(params, bits, launches, own, codes) == pytest.approx(140e-12, abs=1e-12)
    assert comparison_margin(params, bits, launches, edges, codes) == pytest.approx(140e-12, abs=1e-12)
    assert comparison_margin(params, bits, launches, own, codes, correction=-0.02) == pytest.approx(360e-12, abs=1e-12)
    later = own_edges(params, 2304, 0, 0, delay=100e-12)
    assert comparison_margin(params, bits, launches, later, codes) == pytest.approx(240e-12, abs=1e-12)


def test_own_edges_start_at_their_phase_and_period():
    params = sharp_parameters()
    params["phase_s"] = [0.0, 0.46e-9, 1.0e-9, 1.52e-9]
    # from Q of the third period: Q IB QB I ...
    edges = own_edges(params, 5, 1, 2)
    assert edges == pytest.approx(150e-12 + np.array([4.46, 5.0, 5.52, 6.0, 6.46]) * 1e-9)
    # the clock neighbours' edges move samples 2k and 2k + 1 by a quarter of the crosstalk each
    params["clock_crosstalk_pp_s"] = 40e-12
    rising = [np.array([0, 0, 1, 1, 1]), np.array([0, 0, 1, 1, 1])]
    moved = own_edges(params, 6, 0, 0, rising) - own_edges(params, 6, 0, 0)
    assert moved == pytest.approx([0, 0, 0, 0, 20e-12, 20e-12])
    with pytest.raises(ValueError):
        own_edges(params, 4, 4, 0)


def test_own_edges_take_the_start_of_the_clock_path():
    params = sharp_parameters()
    # I late by 10 ps at 1 ns after the start and settled by 5 ns, QB early by 6 ps throughout the table
    params["phase_start_s"] = [[[1e-9, 10e-12], [5e-9, 0.0]], [[0.5e-9, 0.0]], [[0.5e-9, 0.0]],
                               [[1e-9, -6e-12], [9e-9, -6e-12]]]
    plain = own_edges(params, 16, 0, 0)
    started = own_edges(params, 16, 0, 0, clock_start=-0.85e-9)
    # settled places from 1 ns after the start, every 0.5 ns, I at 1, 3, 5 and 7 ns
    expected = np.zeros(16)
    expected[[0, 4, 8, 12]] = [10e-12, 5e-12, 0.0, 0.0]
    expected[[3, 7, 11, 15]] = -6e-12
    assert started - plain == pytest.approx(expected, abs=1e-16)
    # a later clock takes its start with it
    later = own_edges(params, 16, 0, 0, delay=100e-12, clock_start=-0.85e-9)
    assert later - own_edges(params, 16, 0, 0, delay=100e-12) == pytest.approx(expected, abs=1e-16)
    del params["phase_start_s"]
    assert own_edges(params, 16, 0, 0, clock_start=-0.85e-9) == pytest.approx(plain)


def test_own_edges_take_each_phases_crosstalk():
    params = sharp_parameters()
    params["clock_crosstalk_pp_s"] = 40e-12
    rising = [np.array([0, 0, 1, 1, 1]), np.array([0, 0, 1, 1, 1])]
    params["phase_crosstalk_shift_s"] = [-8e-12, 2.5e-12, -9e-12, 3e-12]
    moved = own_edges(params, 6, 0, 0, rising) - own_edges(params, 6, 0, 0)
    assert moved == pytest.approx([0, 0, 0, 0, -16e-12, 5e-12])
    for shifts in ([1e-12] * 3, [0.0, 0.0, float("inf"), 0.0], [0.0, 0.2e-9, 0.0, 0.0]):
        params["phase_crosstalk_shift_s"] = shifts
        with pytest.raises(ParameterError):
            validate(params)


def test_start_table_is_checked():
    params = sharp_parameters()
    for table in ([[[0.0, 1e-12]]] * 3, [[[0.0, 1e-12]], [[0.0]], [[0.0, 1e-12]], [[0.0, 1e-12]]],
                  [[[1e-9, 0.0], [0.5e-9, 0.0]]] * 4, [[[0.0, 0.3e-9]]] * 4, [[[0.0, float("nan")]]] * 4):
        params["phase_start_s"] = table
        with pytest.raises(ParameterError):
            validate(params)


def test_comparison_margin_times_the_mid_comparator_after_its_clock():
    # a 40 ps aperture moves every sample 40 ps later, from 140 to 180 ps after a crossing
    params = sharp_parameters()
    params["decision_delay_s"] = {"lo": 40e-12, "mid": 40e-12, "hi": 40e-12}
    bits = np.resize(np.array([1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1]), 1200).astype(np.uint8)
    launches = np.arange(len(bits)) * UI
    assert comparison_margin(params, bits, launches, own_edges(params, 2304, 0, 0),
                             np.zeros((4, 3), dtype=int)) == pytest.approx(180e-12, abs=1e-12)


def test_comparison_takes_its_trims_by_the_first_phase():
    # only the Q mid comparator's trim is far off: read from Q it holds every Q decision low
    params = sharp_parameters()
    bits = np.resize(np.array([1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1]), 1200).astype(np.uint8)
    launches = np.arange(len(bits)) * UI
    codes = np.zeros((4, 3), dtype=int)
    codes[1, 1] = 31
    params["trim_step_v"] = {"lo": 2e-3, "mid": 0.03, "hi": 2e-3}
    edges = own_edges(params, 2304, 1, 0)
    from_q = comparison_pass(params, Lane(bits, launches), edges, codes, first_phase=1).received.decisions
    from_i = comparison_pass(params, Lane(bits, launches), edges, codes, first_phase=0).received.decisions
    assert not from_q[0::4, 1].any() and from_q[1::4, 1].any()
    assert from_i[0::4, 1].any() and not from_i[1::4, 1].any()


def test_each_comparator_samples_its_own_delay_after_the_clock():
    # a 400 ps ramp from the launch at 2 ns, sampled by the I edge at the launch: lo sees it 50 ps
    # later at 0.15 V, under its tap, mid 250 ps later at 0.75 V, over its tap, and hi 100 ps later at 0.3 V
    params = sharp_parameters(rise_width=400e-12, fall_width=400e-12)
    params["decision_delay_s"] = {"lo": 50e-12, "mid": 250e-12, "hi": 100e-12}
    params["clock_to_data_s"] = 0.0
    link = Link(params, Impairments().quiet(), codes=np.zeros((4, 3), dtype=int))
    bits = np.array([0, 0, 1, 1, 1, 1, 1, 1], dtype=np.uint8)
    lane = Lane(bits, np.arange(len(bits)) * UI)
    received = link.receive(lane, link.edges(6))
    assert received.levels.tolist() == [-3, -3, -3, -3, -1, 3]


def test_a_rising_input_is_taken_at_the_rising_delay_and_a_falling_one_at_the_falling():
    # 400 ps ramps from the launches at 2 and 6 ns, sampled by the edges at the launches; mid resolves a
    # rising input after 250 ps (0.75 V, over its tap) and a falling one after 50 ps (1.05 V, over it too)
    params = sharp_parameters(rise_width=400e-12, fall_width=400e-12)
    params["decision_delay_s"] = {"lo": 150e-12, "mid": 150e-12, "hi": 150e-12}
    params["decision_delay_rise_fall_s"] = {"lo": [150e-12, 150e-12], "mid": [250e-12, 50e-12],
                                            "hi": [150e-12, 150e-12]}
    params["clock_to_data_s"] = 0.0
    link = Link(params, Impairments().quiet(), codes=np.zeros((4, 3), dtype=int))
    bits = np.array([0, 0, 1, 1, 1, 1, 0, 0, 0, 0], dtype=np.uint8)
    lane = Lane(bits, np.arange(len(bits)) * UI)
    received = link.receive(lane, link.edges(16))
    assert received.decisions[[4, 12], 1].tolist() == [True, True]
    # swapped, the rise is taken after 50 ps (0.15 V) and the fall after 250 ps (0.45 V), both under it
    params["decision_delay_rise_fall_s"]["mid"] = [50e-12, 250e-12]
    link = Link(params, Impairments().quiet(), codes=np.zeros((4, 3), dtype=int))
    received = link.receive(lane, link.edges(16))
    assert received.decisions[[4, 12], 1].tolist() == [False, False]


def test_mid_crossings_move_by_their_direction_delay_against_the_mean():
    params = sharp_parameters()
    bits = np.array([0, 0, 1, 1, 0, 0, 1, 1], dtype=np.uint8)
    lane = Lane(bits, np.arange(len(bits)) * UI)
    plain, _ = Link(params, Impairments().quiet()).crossings(lane)
    params["decision_delay_rise_fall_s"] = {level: [params["decision_delay_s"][level]] * 2 for level in LEVELS}
    params["decision_delay_rise_fall_s"]["mid"] = [params["decision_delay_s"]["mid"] + 60e-12,
                                                   params["decision_delay_s"]["mid"] - 60e-12]
    split, _ = Link(params, Impairments().quiet()).crossings(lane)
    # rises at 2 and 6 ns seen 60 ps earlier against the mean instant, the fall at 4 ns 60 ps later
    assert (split - plain).tolist() == pytest.approx([-60e-12, 60e-12, -60e-12], abs=1e-13)


def test_a_garbled_rising_and_falling_delay_is_refused():
    params = sharp_parameters()
    for garbled in ({"lo": [0.0, 0.0], "mid": [0.0, 0.0]}, {level: [0.0] for level in LEVELS},
                    {level: [0.0, float("nan")] for level in LEVELS}):
        params["decision_delay_rise_fall_s"] = garbled
        with pytest.raises(ParameterError):
            Link(params, Impairments().quiet())


def test_comparison_margin_rejects_a_garbled_stimulus():
    params = sharp_parameters()
    bits = np.resize(np.array([1, 0, 0, 1], dtype=np.uint8), 400)
    launches = np.arange(400) * UI
    codes = np.zeros((4, 3), dtype=int)
    edges = own_edges(params, 768, 0, 0)
    with pytest.raises(ValueError):
        comparison_margin(params, bits, launches[:-1], edges, codes)
    with pytest.raises(ValueError):
        comparison_margin(params, bits, launches[::-1], edges, codes)
    with pytest.raises(ValueError):
        comparison_margin(params, bits, launches, edges[::-1], codes)
    with pytest.raises(ValueError):
        comparison_margin(params, bits, launches, edges[:64], codes)
    with pytest.raises(ParameterError):
        comparison_margin(params, bits, launches, edges, {"i_lo": 0})
    with pytest.raises(ParameterError):
        comparison_margin(params, bits, launches, edges, np.full((4, 3), 40))


def test_margin_is_to_the_nearer_crossing_on_either_side():
    params = sharp_parameters()
    link = Link(params, Impairments().quiet(), codes=np.zeros((4, 3), dtype=int))
    crossings = np.array([1.0, 2.0, 4.0]) * UI
    for edges, expected in (([1.3, 1.3], [0.3, 0.7]), ([3.6, 3.6], [1.6, 0.4])):
        received = linkmodel.Received(np.array(edges) * UI, None, None, np.array([0]), None)
        before, after, _ = link.margins(received, crossings)
        assert [before[0] / UI, after[0] / UI] == pytest.approx(expected)
        assert linkmodel.nearest(before, after)[0] == pytest.approx(min(expected) * UI)


# whole runs on the built-in set

def test_builtin_lane_is_error_free_with_every_impairment(builtin):
    link = Link(builtin, seed=3)
    result = model.lanes_run(link, 2, 20000, 3)
    assert result["errors"] == 0 and result["bits"] >= 20000
    assert result["skew"] == 2.0
    assert 150e-12 < result["margin"] < 500e-12


def test_lanes_and_drift_read_the_same_in_worker_processes(builtin, monkeypatch):
    runs = {}
    for workers in (1, 3):
        monkeypatch.setattr(model, "WORKERS", workers)
        link = Link(builtin, seed=5)
        drift = [lambda direction=direction: model.drift_run(link, direction, 8000, 5, rate=1e-3)
                 for direction in (1, -1)]
        result = model.lanes_run(link, 3, 8000, 5, beside=drift)
        runs[workers] = (result, link.simulated_ui, link.worker_cpu_s)
    (alone, alone_ui, alone_cpu), (spread, spread_ui, spread_cpu) = runs[1], runs[3]
    assert [run["store"] for run in alone["beside"]] == [run["store"] for run in spread["beside"]]
    assert alone["beside"][0]["store"] != alone["beside"][1]["store"]
    assert alone["lane_margins"] == spread["lane_margins"] and alone["errors"] == spread["errors"] == 0
    # five runs of at least 8,000 UI each with their training, counted once whichever process made them
    assert alone_ui == spread_ui and 5 * 8000 < alone_ui < 5 * 30000
    assert alone_cpu > 0 and spread_cpu > 0


def test_spread_keeps_the_order_of_its_work():
    link = type("Counter", (), {"simulated_ui": 0, "worker_cpu_s": 0.0})()

    def work(index):
        link.simulated_ui += index
        return index * 10

    assert model.spread(link, work, 5, workers=2) == [0, 10, 20, 30, 40]
    assert link.simulated_ui == 10


def test_drift_moves_the_store_by_the_slip(builtin):
    link = Link(builtin, seed=4)
    # 1 UI per 1,000 UI over 30,000 UI slips 30 bits, in opposite directions
    late = model.drift_run(link, 1, 30000, 4, rate=1e-3)
    early = model.drift_run(link, -1, 30000, 4, rate=1e-3)
    assert late["errors"] == 0 and early["errors"] == 0
    assert late["store"][0] == pytest.approx(128 - 30, abs=3)
    assert early["store"][1] == pytest.approx(128 + 30, abs=3)


def test_drift_beyond_the_store_is_counted(builtin):
    # 140 UI of slip is more than the 128 that half the store holds
    link = Link(builtin, seed=4)
    for direction in (1, -1):
        result = model.drift_run(link, direction, 70000, 4, rate=2e-3)
        assert result["slips"] > 0 and result["errors"] >= result["slips"]


def test_phase_sweep_finds_the_pick_quantisation(builtin):
    link = Link(builtin, seed=1)
    offsets, worst = model.phase_sweep(link, 1, step=50e-12, bits=1500)
    assert len(offsets) == 20
    # two samples a UI: no pick lies more than a quarter UI past the eye centre, none less than the edge bias allows
    assert worst.max() > 400e-12
    assert 50e-12 < worst.min() < 260e-12


def test_bathtub_falls_towards_the_pick(builtin):
    link = Link(builtin, seed=1)
    tub = model.bathtub(link, 1, 0.0, bits=5000)
    assert tub.at_pick < -12
    assert tub.log_rate[0] > -3 and tub.log_rate[-1] > -3
    assert tub.log_rate[len(tub.log_rate) // 2] == tub.at_pick
    quieter = Link(builtin, Impairments(random_rms=7.5e-12), seed=1)
    assert model.bathtub(quieter, 1, 0.0, bits=5000).at_pick < 2 * tub.at_pick


# bench and command line

def test_bench_fails_when_characterisation_fails(monkeypatch):
    def broken(corner):
        raise RuntimeError("ngspice failed")
    monkeypatch.setattr(model, "characterised", broken)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    with pytest.raises(RuntimeError):
        model.main([])


def test_command_needs_a_channel(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as stop:
        model.main([])
    assert stop.value.code != 0
