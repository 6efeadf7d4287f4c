import numpy as np
import pytest

from pecrel import lane, spice
from pecrel.recovery import SAMPLES_PER_WORD

UI = 1e-9


def square(time, edges, first=0.0, high=1.2, rise=20e-12):
    """A wave that toggles at each of edges, starting at first."""
    value = np.full_like(time, first)
    level = first
    for edge in edges:
        target = high - level
        value += (target - level) * np.clip((time - edge) / rise + 0.5, 0, 1)
        level = target
    return value


def test_margin_is_distance_to_nearer_crossing():
    time = np.linspace(0, 10e-9, 100001)
    edges = np.array([1.0, 3.0, 4.0, 7.0]) * UI
    raw = {"time": time, "v(xlane.xrx.data)": square(time, edges), "v(xlane.xrx.mid)": np.full_like(time, 0.6)}
    times = np.array([1.3, 2.0, 3.6, 5.5]) * UI
    # picks 300 ps after the first edge, and 400 ps before the third
    assert lane.margin(times, raw, np.array([0, 1])) == pytest.approx(300e-12, abs=1e-13)
    assert lane.margin(times, raw, np.array([1, 0])) == pytest.approx(300e-12, abs=1e-13)
    assert lane.margin(times, raw, np.array([2])) == pytest.approx(400e-12, abs=1e-13)
    assert lane.margin(times, raw, np.array([3, 1])) == pytest.approx(1000e-12, abs=1e-13)


def test_margin_is_taken_at_the_mid_sampling_instant():
    time = np.linspace(0, 10e-9, 100001)
    edges = np.array([1.0, 3.0, 4.0, 7.0]) * UI
    raw = {"time": time, "v(xlane.xrx.data)": square(time, edges), "v(xlane.xrx.mid)": np.full_like(time, 0.6)}
    times = np.array([1.3, 2.0, 3.6, 5.5]) * UI
    # 100 ps late moves the first pick away from its edge and the third toward the next
    assert lane.margin(times, raw, np.array([0]), 100e-12) == pytest.approx(400e-12, abs=1e-13)
    assert lane.margin(times, raw, np.array([2]), 100e-12) == pytest.approx(300e-12, abs=1e-13)
    assert lane.margin(times, raw, np.array([0]), -100e-12) == pytest.approx(200e-12, abs=1e-13)


def test_margin_takes_rising_and_falling_crossings_at_their_own_delays():
    time = np.linspace(0, 10e-9, 100001)
    edges = np.array([1.0, 3.0, 4.0, 7.0]) * UI
    raw = {"time": time, "v(xlane.xrx.data)": square(time, edges), "v(xlane.xrx.mid)": np.full_like(time, 0.6)}
    times = np.array([1.3, 2.0, 3.6, 5.5]) * UI
    # edges at 1 and 4 ns rise, at 3 and 7 ns fall; the pick at 3.6 ns sees the fall at 3 ns from 3.6 ns
    # plus 100 ps and the rise at 4 ns from 3.6 ns plus 300 ps
    assert lane.margin(times, raw, np.array([2]), 300e-12, 100e-12) == pytest.approx(100e-12, abs=1e-13)
    assert lane.margin(times, raw, np.array([2]), 100e-12, 300e-12) == pytest.approx(300e-12, abs=1e-13)
    # the pick at 1.3 ns: the rise at 1 ns behind it, the fall at 3 ns ahead
    assert lane.margin(times, raw, np.array([0]), 300e-12, 100e-12) == pytest.approx(600e-12, abs=1e-13)
    assert lane.margin(times, raw, np.array([0]), 100e-12, 300e-12) == pytest.approx(400e-12, abs=1e-13)


def test_margin_without_crossings_fails():
    time = np.linspace(0, 10e-9, 1001)
    raw = {"time": time, "v(xlane.xrx.data)": np.zeros_like(time), "v(xlane.xrx.mid)": np.full_like(time, 0.6)}
    with pytest.raises(spice.SimulationError):
        lane.margin(np.array([1e-9]), raw, np.array([0]))


def test_energy_counts_own_blocks_and_a_sixteenth_of_the_clock():
    time = np.linspace(0, 100e-9, 1001)
    raw = {"time": time,
           "i(vtx)": np.full_like(time, -1e-3), "i(vrx)": np.full_like(time, -2e-3),
           "i(vtx_clock)": np.full_like(time, -16e-3), "i(vrx_clock)": np.full_like(time, -48e-3)}
    joules = lane.energy(raw, 0.0, 100e-9, vdd=1.0, vdd_tx=1.2)
    # 1 mA at 1.2 V, 2 mA at 1 V, 16 mA at 1.2 V and 48 mA at 1 V shared by 16 lanes, for 100 ns
    assert joules == pytest.approx((1.2e-3 + 2e-3 + 1.2e-3 + 3e-3) * 100e-9, rel=1e-9)
    assert lane.energy(raw, 0.0, 50e-9, 1.0, 1.2) == pytest.approx(joules / 2, rel=1e-9)


def synthetic_lane(bits, origin=0.25 * UI):
    """Phase clocks, capture clocks and demux outputs of an ideal receiver; sample k is taken at origin + k/2 UI."""
    periods = len(bits) // 4 + 2
    time = np.arange(0, (periods + 1) * 2 * UI, 5e-12)
    raw = {"time": time}
    sampling = {}
    for index, phase in enumerate(lane.PHASES):
        rises = origin + (index * 0.5 + np.arange(periods) * 2.0) * UI
        sampling[phase] = rises
        raw[f"v(xlane.xrx.phase_{phase})"] = square(time, np.sort(np.r_[rises, rises + UI]))
    for clock, delay in (("capture_ib", 1.2), ("capture_i", 2.2)):
        rises = origin + (delay + np.arange(periods // 2) * 4.0) * UI
        toggles = np.sort(np.r_[rises, rises + 2 * UI])
        raw[f"v(xlane.xrx.{clock}0)"] = square(time, toggles)
        raw[f"v(xlane.xrx.{clock}1)"] = square(time, toggles, first=1.2)
    for phase in lane.PHASES:
        clock = lane.CAPTURE[phase]
        for half in (0, 1):
            held = np.zeros_like(time)
            for capture in spice.crossing_times(time, raw[f"v(xlane.xrx.{clock}{half})"], 0.6):
                taken = sampling[phase][sampling[phase] < capture][-1]
                sample = int(round((taken - origin) / (0.5 * UI)))
                held[time >= capture + 100e-12] = 1.2 * bits[sample % len(bits)]
            for level in lane.LEVELS:
                raw[f"v(xlane.xrx.{phase}_{level}{half})"] = held
    return raw


def test_samples_follow_the_capture_plan():
    bits = np.resize([1, 1, 0, 1, 0, 0, 0, 1, 1, 0], 4 * SAMPLES_PER_WORD)
    raw = synthetic_lane(bits)
    times, levels = lane.samples(raw, 1.2)
    order = np.round((times - 0.25 * UI) / (0.5 * UI)).astype(int)
    assert np.all(np.diff(order) == 1)
    assert np.array_equal(levels > 0, bits[order % len(bits)] == 1)
    _, _, phases = lane.read_flash(raw, 1.2)
    assert np.array_equal(phases, order % 4)


def test_samples_with_a_missing_phase_fail():
    bits = np.resize([1, 0], 4 * SAMPLES_PER_WORD)
    raw = synthetic_lane(bits)
    raw["v(xlane.xrx.phase_q)"] = np.zeros_like(raw["time"])
    with pytest.raises(spice.SimulationError):
        lane.samples(raw, 1.2)


def test_phase_sweep_of_a_symmetric_edge():
    # a 1010 pattern with 1 UI ramps and taps at a quarter: the sample nearer a crossing reads
    # magnitude 1 and the farther one 3, so every delay keeps at least 250 ps
    time = np.arange(0, 200e-9, 5e-12)
    edges = np.arange(1, 199) * UI + 0.37 * UI
    wave = square(time, edges, rise=UI)
    raw = {"time": time, "v(xlane.xrx.data)": wave, "v(xlane.xrx.mid)": np.full_like(time, 0.6)}
    worst = lane.phase_sweep(raw, 1.2, 0.25, 0.0, step=50e-12)
    assert len(worst) == 20
    assert worst.min() >= 250e-12 - 1e-12
    assert worst.max() <= 500e-12 + 1e-12


def test_phase_sweep_sees_a_late_estimate():
    # a slow tail after a sharp onset puts the plain estimate late; a correction pulls it back
    time = np.arange(0, 200e-9, 5e-12)
    bits = np.resize([1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1], 198)
    wave = np.zeros_like(time)
    for index in range(1, len(bits)):
        step = (bits[index] - bits[index - 1]) * 1.2
        if step:
            after = np.clip(time - index * UI, 0, None)
            wave += step * np.where(time >= index * UI, 1 - 0.9 * np.exp(-after / 150e-12), 0)
    wave += bits[0] * 1.2
    raw = {"time": time, "v(xlane.xrx.data)": wave, "v(xlane.xrx.mid)": np.full_like(time, 0.6)}
    plain = lane.phase_sweep(raw, 1.2, 0.15, 0.0, step=50e-12).min()
    corrected = lane.phase_sweep(raw, 1.2, 0.15, 0.1, step=50e-12).min()
    assert corrected > plain


def test_samples_leave_out_an_edge_before_every_phase_runs():
    bits = np.resize([1, 1, 0, 1, 0, 0, 0, 1, 1, 0], 4 * SAMPLES_PER_WORD)
    raw = synthetic_lane(bits, origin=2.25 * UI)
    time = raw["time"]
    # a lone pulse on I at the reset release, 2 ns before the clock starts
    raw["v(xlane.xrx.phase_i)"] = np.maximum(raw["v(xlane.xrx.phase_i)"],
                                             1.2 * ((time > 0.2 * UI) & (time < 0.7 * UI)))
    times, levels = lane.samples(raw, 1.2)
    order = np.round((times - 2.25 * UI) / (0.5 * UI)).astype(int)
    assert times[0] > 2.0 * UI
    assert np.all(np.diff(order) == 1)
    assert np.array_equal(levels > 0, bits[order % len(bits)] == 1)


def flat_lane(data, taps=(0.2, 0.6, 1.0), length=20e-9):
    time = np.linspace(0, length, 4001)
    raw = {"time": time, lane.DATA_NODE: np.interp(time, *data)}
    for level, tap in zip(lane.LEVELS, taps):
        raw[f"v(xlane.xrx.{level})"] = np.full_like(time, tap)
    return raw


def test_contradictions_count_decisions_against_the_input():
    # input 0.65 V: lo and mid must read 1 and hi 0
    raw = flat_lane(([0, 20e-9], [0.65, 0.65]))
    times = np.array([2e-9, 4e-9, 6e-9])
    right = np.array([[1, 1, 0]] * 3, dtype=bool)
    assert lane.contradictions(raw, times, right) == 0
    wrong = right.copy()
    wrong[0, 2] = True
    wrong[2, 0] = False
    wrong[2, 1] = False
    assert lane.contradictions(raw, times, wrong) == 3


def test_contradictions_spare_a_decision_near_its_tap():
    # 15 mV above mid is within the 20 mV band, so a 0 there is not counted
    raw = flat_lane(([0, 20e-9], [0.615, 0.615]))
    assert lane.contradictions(raw, np.array([5e-9]), np.array([[1, 0, 0]], dtype=bool)) == 0
    raw = flat_lane(([0, 20e-9], [0.63, 0.63]))
    assert lane.contradictions(raw, np.array([5e-9]), np.array([[1, 0, 0]], dtype=bool)) == 1


def test_contradictions_look_through_the_aperture_only():
    # the input steps from 0 to 1.2 V at 5.005 ns, inside the aperture of a sample at 5 ns: neither a 1
    # nor a 0 taken there is counted
    raw = flat_lane(([0, 5.005e-9, 5.0051e-9, 20e-9], [0.0, 0.0, 1.2, 1.2]))
    assert lane.contradictions(raw, np.array([5e-9]), np.array([[1, 1, 1]], dtype=bool)) == 0
    assert lane.contradictions(raw, np.array([5e-9]), np.array([[0, 0, 0]], dtype=bool)) == 0
    # well after the step a 0 is wrong on all three
    assert lane.contradictions(raw, np.array([8e-9]), np.array([[0, 0, 0]], dtype=bool)) == 3


def test_contradictions_sample_each_comparator_at_its_own_delay():
    # the step at 5.05 ns is before the mid comparator's instant (5 ns + 80 ps) and after the others'
    raw = flat_lane(([0, 5.05e-9, 5.0501e-9, 20e-9], [0.0, 0.0, 1.2, 1.2]))
    delays = {"lo": 20e-12, "mid": 80e-12, "hi": 20e-12}
    assert lane.contradictions(raw, np.array([5e-9]), np.array([[0, 1, 0]], dtype=bool), delays) == 0
    assert lane.contradictions(raw, np.array([5e-9]), np.array([[1, 0, 1]], dtype=bool), delays) == 3
    # the same decisions against instants with no delay: lo and hi now agree, mid does not
    assert lane.contradictions(raw, np.array([5e-9]), np.array([[0, 1, 0]], dtype=bool)) == 1


def test_contradictions_take_a_rising_input_at_the_rising_delay():
    # a rise through every tap at 5.05 ns and a fall at 7.05 ns; rising delay 80 ps, falling 20 ps
    raw = flat_lane(([0, 5.05e-9, 5.0501e-9, 7.05e-9, 7.0501e-9, 20e-9], [0.0, 0.0, 1.2, 1.2, 0.0, 0.0]))
    delays = {level: (80e-12, 20e-12) for level in ("lo", "mid", "hi")}
    ones, zeros = np.ones((1, 3), dtype=bool), np.zeros((1, 3), dtype=bool)
    assert lane.contradictions(raw, np.array([5e-9]), ones, delays) == 0
    assert lane.contradictions(raw, np.array([5e-9]), zeros, delays) == 3
    assert lane.contradictions(raw, np.array([7e-9]), ones, delays) == 0
    assert lane.contradictions(raw, np.array([7e-9]), zeros, delays) == 3
    # swapped, the rise at 5.05 ns comes after the 20 ps instant and the fall before the 80 ps one
    swapped = {level: (20e-12, 80e-12) for level in ("lo", "mid", "hi")}
    assert lane.contradictions(raw, np.array([5e-9]), zeros, swapped) == 0
    assert lane.contradictions(raw, np.array([5e-9]), ones, swapped) == 3
    assert lane.contradictions(raw, np.array([7e-9]), zeros, swapped) == 0
    assert lane.contradictions(raw, np.array([7e-9]), ones, swapped) == 3


def test_contradictions_need_the_taps():
    raw = flat_lane(([0, 20e-9], [0.65, 0.65]))
    del raw["v(xlane.xrx.hi)"]
    with pytest.raises(KeyError):
        lane.contradictions(raw, np.array([5e-9]), np.array([[1, 1, 0]], dtype=bool))


def test_static_currents_from_the_first_point():
    time = np.linspace(0, 10e-9, 11)
    raw = {"time": time}
    for index, supply in enumerate(lane.SUPPLIES):
        current = np.full_like(time, -1e-3)
        current[0] = -(index + 1) * 1e-5
        raw[f"i(v{supply})"] = current
    currents = lane.static_currents(raw)
    assert currents == pytest.approx({"tx": 1e-5, "tx_clock": 2e-5, "rx": 3e-5, "rx_clock": 4e-5})
    del raw["i(vrx)"]
    with pytest.raises(KeyError):
        lane.static_currents(raw)


def test_streams_hold_one_sample_a_line(tmp_path):
    path = tmp_path / "stream.txt"
    lane.write_streams(path, np.array([1e-9, 1.5e-9]), np.array([[1, 0, 0], [1, 1, 1]], dtype=bool), "slow")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# flash decisions of the transistor lane at slow")
    assert lines[1:] == ["1.000000e-09 1 0 0", "1.500000e-09 1 1 1"]
    table = np.loadtxt(path, ndmin=2)
    assert table.shape == (2, 4)


def test_trim_levels_are_twos_complement_most_significant_first():
    codes = {comparator: 0 for comparator in lane.COMPARATORS}
    codes["i_lo"] = -1
    codes["i_mid"] = 5
    codes["qb_hi"] = -32
    nets = lane.trim_levels(codes).split()
    assert len(nets) == 72
    assert nets[:6] == ["vdd"] * 6
    assert nets[6:12] == ["0", "0", "0", "vdd", "0", "vdd"]
    assert nets[-6:] == ["vdd", "0", "0", "0", "0", "0"]
    assert set(nets[12:66]) == {"0"}


def test_trim_levels_refuse_a_code_out_of_range():
    codes = {comparator: 0 for comparator in lane.COMPARATORS}
    codes["q_mid"] = 32
    with pytest.raises(ValueError):
        lane.trim_levels(codes)
    del codes["q_mid"]
    with pytest.raises(KeyError):
        lane.trim_levels(codes)


def prbs7_bits():
    from pecrel.prbs import prbs7
    return prbs7(127)


# the comparator's sampling instant, measured from the run's own decisions

def wandering_data(count=600, seed=3, rise=150e-12):
    """Random bits whose edges wander over a whole UI, so that crossings fall everywhere between samples."""
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, count)
    launches = np.arange(count) * UI + rng.uniform(0, UI, count) * 0.9
    time = np.arange(0, count * UI, 2e-12)
    edges = launches[1:][np.diff(bits) != 0]
    first = 1.2 * bits[0]
    return time, square(time, edges, first=first, rise=rise)


def comparator(time, data, tap, delay, times):
    return np.interp(times + delay, time, data) > tap


def test_sampling_instant_finds_a_known_delay():
    time, data = wandering_data()
    times = 3e-9 + np.arange(1100) * UI / 2
    for delay in (70e-12, -30e-12, 180e-12):
        decisions = comparator(time, data, 0.6, delay, times)
        found = lane.sampling_instant(times, decisions, time, [data - 0.6])
        assert found.low - 1e-12 <= delay <= found.high + 1e-12
        assert found.delay == pytest.approx(delay, abs=3e-12)
        assert found.high - found.low < 8e-12 and found.disagreeing == 0
    # three comparators at their own taps, sampled alike, tie the instant down together
    decisions = np.stack([comparator(time, data, tap, 70e-12, times) for tap in (0.18, 0.6, 1.02)], axis=1)
    found = lane.sampling_instant(times, decisions, time, [data - tap for tap in (0.18, 0.6, 1.02)])
    assert found.delay == pytest.approx(70e-12, abs=3e-12)


def test_sampling_instant_of_each_direction_alone():
    # a comparator that takes rising inputs 150 ps and falling ones 60 ps after its clock
    time, data = wandering_data()
    times = 3e-9 + np.arange(1100) * UI / 2
    early, late = comparator(time, data, 0.6, 60e-12, times), comparator(time, data, 0.6, 150e-12, times)
    rising_next = np.interp(times + 150e-12, time, data) > 0.6
    decisions = np.where(rising_next & ~(np.interp(times - 100e-12, time, data) > 0.6), late, early)
    rise = lane.sampling_instant(times, decisions, time, [data - 0.6], direction=1)
    fall = lane.sampling_instant(times, decisions, time, [data - 0.6], direction=-1)
    assert rise.delay == pytest.approx(150e-12, abs=3e-12) and rise.disagreeing == 0
    assert fall.delay == pytest.approx(60e-12, abs=3e-12) and fall.disagreeing == 0
    with pytest.raises(spice.SimulationError):
        lane.sampling_instant(times, decisions, time, [data - 0.6])


def test_sampling_instant_tolerates_a_few_stray_decisions():
    time, data = wandering_data()
    times = 3e-9 + np.arange(1100) * UI / 2
    decisions = comparator(time, data, 0.6, 70e-12, times)
    near = np.flatnonzero(decisions != comparator(time, data, 0.6, 90e-12, times))
    decisions[near[:1]] = ~decisions[near[:1]]
    found = lane.sampling_instant(times, decisions, time, [data - 0.6])
    assert found.disagreeing == 1 and found.delay == pytest.approx(70e-12, abs=10e-12)


def test_sampling_instant_fails_on_garbled_or_missing_decisions():
    time, data = wandering_data()
    times = 3e-9 + np.arange(1100) * UI / 2
    garbled = np.random.default_rng(5).integers(0, 2, len(times)).astype(bool)
    with pytest.raises(spice.SimulationError):
        lane.sampling_instant(times, garbled, time, [data - 0.6])
    # inverted decisions agree nowhere
    with pytest.raises(spice.SimulationError):
        lane.sampling_instant(times, ~comparator(time, data, 0.6, 70e-12, times), time, [data - 0.6])
    # a flat input gives no decision near a crossing
    flat = np.full_like(time, 0.9)
    with pytest.raises(spice.SimulationError):
        lane.sampling_instant(times, np.ones(len(times), dtype=bool), time, [flat - 0.6])
    # a delay outside the span meets its end
    with pytest.raises(spice.SimulationError):
        lane.sampling_instant(times, comparator(time, data, 0.6, lane.SAMPLING_SPAN[1] + 50e-12, times), time,
                              [data - 0.6])
    with pytest.raises(spice.SimulationError):
        lane.sampling_instant(times, comparator(time, data, 0.6, 70e-12, times), time, [])


def capture_lane(settles, capture_after=1.7 * UI, origin=0.25 * UI, glitch=None):
    """Phase I, its demux's capture clocks and the I mid comparator's output, which toggles at
    each phase edge plus that edge's settle time (glitch: an extra pulse before one settle)."""
    edges = origin + np.arange(len(settles) + 1) * 2 * UI
    time = np.arange(0, edges[-1] + 4 * UI, 1e-12)
    raw = {"time": time, "v(xlane.xrx.phase_i)": square(time, np.sort(np.r_[edges, edges + UI]))}
    rises = origin + capture_after + np.arange(0, len(settles) + 2, 2) * 2 * UI
    clock = lane.CAPTURE["i"]
    raw[f"v(xlane.xrx.{clock}0)"] = square(time, np.sort(np.r_[rises, rises + 2 * UI]))
    raw[f"v(xlane.xrx.{clock}1)"] = square(time, np.sort(np.r_[rises + 2 * UI, rises + 4 * UI]))
    toggles = list(edges[:-1] + np.asarray(settles))
    if glitch is not None:
        index, width = glitch
        toggles += [edges[index] + 50e-12, edges[index] + 50e-12 + width]
    raw["v(xlane.xrx.flash_i_mid)"] = square(time, np.sort(toggles), rise=5e-12)
    return raw, edges


def test_capture_timing_of_known_settles():
    raw, edges = capture_lane([300e-12, 500e-12, 400e-12, 350e-12])
    timing = lane.capture_timing(raw, 1.2, "i_mid", edges[0], raw["time"][-1])
    assert timing.decisions == 4
    assert timing.settle == pytest.approx(500e-12, abs=2e-12)
    assert timing.capture == pytest.approx(1.7 * UI, abs=2e-12)
    assert timing.setup == pytest.approx(1.2 * UI, abs=2e-12)
    # the next decision's transition less the capture, 2 ns + 350 ps - 1.7 ns at the earliest
    assert timing.hold == pytest.approx(0.65 * UI, abs=2e-12)


def test_capture_timing_takes_the_worst_in_either_order():
    forward = lane.capture_timing(*capture_lane([300e-12, 700e-12, 300e-12])[:1], 1.2, "i_mid", 0.0, 8e-9)
    backward = lane.capture_timing(*capture_lane([700e-12, 300e-12, 300e-12])[:1], 1.2, "i_mid", 0.0, 8e-9)
    assert forward.settle == pytest.approx(backward.settle, abs=2e-12)
    assert forward.settle == pytest.approx(700e-12, abs=2e-12)
    assert forward.setup == pytest.approx(backward.setup, abs=2e-12)


def test_capture_timing_counts_the_last_transition_of_a_glitch():
    raw, edges = capture_lane([300e-12, 300e-12, 300e-12], glitch=(1, 100e-12))
    # the second decision crosses at 50, 150 and 300 ps, and only its last crossing counts
    assert lane.capture_timing(raw, 1.2, "i_mid", edges[0], 7e-9).settle == pytest.approx(300e-12, abs=2e-12)
    raw, edges = capture_lane([300e-12, 300e-12, 300e-12], glitch=(1, 400e-12))
    assert lane.capture_timing(raw, 1.2, "i_mid", edges[0], 7e-9).settle == pytest.approx(450e-12, abs=2e-12)


def test_capture_before_the_decision_reads_negative():
    raw, edges = capture_lane([300e-12, 900e-12, 300e-12], capture_after=0.7 * UI)
    timing = lane.capture_timing(raw, 1.2, "i_mid", edges[0], 7e-9)
    assert timing.setup == pytest.approx(-0.2 * UI, abs=2e-12)
    # a capture edge after the next phase edge sees the next decision land first
    raw, edges = capture_lane([300e-12, 300e-12, 300e-12, 300e-12], capture_after=2.4 * UI)
    assert lane.capture_timing(raw, 1.2, "i_mid", edges[0], 9e-9).hold < 0


def test_capture_timing_fails_without_decisions_or_captures():
    raw, edges = capture_lane([300e-12, 300e-12, 300e-12])
    flat = dict(raw, **{"v(xlane.xrx.flash_i_mid)": np.zeros_like(raw["time"])})
    with pytest.raises(spice.SimulationError):
        lane.capture_timing(flat, 1.2, "i_mid", edges[0], 7e-9)
    clock = lane.CAPTURE["i"]
    stopped = dict(raw, **{f"v(xlane.xrx.{clock}{half})": np.zeros_like(raw["time"]) for half in (0, 1)})
    with pytest.raises(spice.SimulationError):
        lane.capture_timing(stopped, 1.2, "i_mid", edges[0], 7e-9)
    missing = {key: value for key, value in raw.items() if key != "v(xlane.xrx.flash_i_mid)"}
    with pytest.raises(KeyError):
        lane.capture_timing(missing, 1.2, "i_mid", edges[0], 7e-9)


# the model's comparison pass on the lane's stimulus

STEP = 1e-12


def ramp(start, width, low, high, length=1200):
    time = np.arange(length) * STEP
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def comparison_parameters():
    """Straight 300 ps edges and a broad coupled bump, with the clock placed so that Q and QB are picked."""
    bump = 0.05 * np.clip(1 - np.abs(np.arange(1200) * STEP - 500e-12) / 400e-12, 0, 1)
    return {
        "corner": "typical", "vdd": 1.2, "vdd_tx": 1.2, "temp": 27, "step_s": STEP, "low_v": 0.0, "high_v": 1.2,
        "rise_response_v": ramp(200e-12, 300e-12, 0.0, 1.2).tolist(),
        "fall_response_v": ramp(200e-12, 300e-12, 1.2, 0.0).tolist(),
        "neighbour_rise_v": bump.tolist(), "neighbour_fall_v": (-bump).tolist(),
        "thresholds_v": {"lo": 0.18, "mid": 0.6, "hi": 1.02},
        "comparator_offset_v": {"lo": 0.0, "mid": 0.0, "hi": 0.0},
        "trim_step_v": {"lo": 2e-3, "mid": 2e-3, "hi": 2e-3},
        "decision_delay_s": {"lo": 30e-12, "mid": 30e-12, "hi": 30e-12},
        "decision_delay_rise_fall_s": {"lo": [30e-12, 30e-12], "mid": [30e-12, 30e-12], "hi": [30e-12, 30e-12]},
        "phase_s": [0.0, 0.5e-9, 1.0e-9, 1.5e-9], "clock_to_data_s": 0.3e-9, "clock_crosstalk_pp_s": 40e-12,
        "mux_latency_bits": 3, "mux_delay_s": 80e-12, "clock_crosstalk_lag_s": 1.65e-9,
        "phase_crosstalk_shift_s": [10e-12] * 4,
    }


def comparison_lane(first=1, count=340):
    """A lane run's phase edges from Q, as square phase clocks, and its samples."""
    params = comparison_parameters()
    times = lane.own_edges(params, count, first, 3)
    phases = (np.arange(count) + first) % 4
    time = np.arange(0, times[-1] + 3e-9, 5e-12)
    raw = {"time": time}
    for index, phase in enumerate(lane.PHASES):
        rises = times[phases == index]
        raw[f"v(xlane.xrx.phase_{phase})"] = square(time, np.sort(np.r_[rises, rises + UI]))
    decisions = np.zeros((count, 3), dtype=bool)
    return lane.Analysis(times, decisions, phases, None, None, None, None), raw


def judged(params, margin_ps=450.0):
    analysis, raw = comparison_lane()
    setup = lane.LaneSetup(1.2, 1.2, 1, 10, 3)
    codes = {comparator: 0 for comparator in lane.COMPARATORS}
    return lane.comparison_figures(params, setup, codes, raw, analysis, margin_ps)


def test_judged_pass_follows_the_models_clock_path():
    base = judged(comparison_parameters())
    assert base["model_margin_ps"] == pytest.approx(450.6, abs=0.5)
    assert base["margin_error_pct"] == pytest.approx(abs(base["model_margin_ps"] - 450.0) / 4.5, rel=1e-9)
    assert base["phase_q_ps"] == pytest.approx(500.0, abs=0.5) and base["phase_q_model_ps"] == pytest.approx(500.0)
    assert base["clock_to_data_ps"] == pytest.approx(300.0, abs=0.5)

    # Q late by 60 ps, no clock crosstalk, and Q late by 60 ps through the clock path's start: the
    # pass on the lane's own edges cannot see any of them
    for change in ("q", "crosstalk", "start"):
        params = comparison_parameters()
        if change == "q":
            params["phase_s"][1] += 60e-12
        elif change == "crosstalk":
            params["phase_crosstalk_shift_s"] = [0.0] * 4
        else:
            params["phase_start_s"] = [[[0.0, 0.0]], [[0.0, 60e-12], [400e-9, 60e-12]], [[0.0, 0.0]], [[0.0, 0.0]]]
        moved = judged(params)
        assert abs(moved["model_margin_ps"] - base["model_margin_ps"]) > 10, change
        assert abs(moved["margin_error_pct"] - base["margin_error_pct"]) > 2, change
        assert moved["model_on_lane_edges_margin_ps"] == base["model_on_lane_edges_margin_ps"], change

    # the mid comparator's delay moved in the model's parameters only, and no coupling: both passes move
    params = comparison_parameters()
    params["decision_delay_s"]["mid"] += 100e-12
    later = judged(params)
    assert later["model_margin_ps"] == pytest.approx(base["model_margin_ps"] - 65.2, abs=1)
    assert later["margin_error_pct"] > base["margin_error_pct"] + 10
    params = comparison_parameters()
    params["neighbour_rise_v"] = params["neighbour_fall_v"] = [0.0] * 1200
    uncoupled = judged(params)
    assert abs(uncoupled["model_margin_ps"] - base["model_margin_ps"]) > 5
    assert abs(uncoupled["margin_error_pct"] - base["margin_error_pct"]) > 1


def test_pass_and_deck_take_the_same_neighbours():
    setup = lane.LaneSetup(1.2, 1.2, 7, 4, 3)
    text = lane.sources(setup)
    params = comparison_parameters()
    victim, data = lane.sent_lanes(params, setup)
    for name, line in zip(("neighbour_a", "neighbour_b"), data):
        bits, instants = setup.neighbours[name]
        source = next(row for row in text.splitlines() if row.startswith(f"V{name}_in "))
        values = np.array([float(value) for value in source.split("PWL(")[1].rstrip(")").split()])
        ramps = values[0::2][1::2]
        # each PWL ramp of 40 ps starts 20 ps before a change of the neighbour's bits
        changes = instants[np.flatnonzero(np.diff(np.r_[0, bits]))]
        assert ramps + 20e-12 == pytest.approx(changes, abs=1e-13)
        assert np.array_equal(line.bits, bits)
        assert line.launches == pytest.approx(instants - 80e-12)
    assert victim.launches[:3] == pytest.approx(setup.jitter(np.arange(3, 6) * UI))
    # every edge carries the bench's jitter, the same draw as the clock edge it follows
    bits, instants = setup.neighbours["clock_neighbour_a"]
    skew = instants - setup.jitter(np.arange(len(bits)) * UI)
    assert np.ptp(skew) < 1e-18 and 0 < skew[0] < UI
    assert np.std(np.diff(instants)) > 1e-12
    assert not np.array_equal(setup.neighbours["neighbour_a"][0], setup.neighbours["clock_neighbour_a"][0])


def test_clock_neighbours_land_on_the_samples_they_move():
    setup = lane.LaneSetup(1.2, 1.2, 1, 4, 3)
    params = comparison_parameters()
    bits = np.zeros(40, dtype=np.uint8)
    bits[20:] = 1
    # a rising edge at the driver input at 20.3 ns is launched at 20.22 ns and moves the I edge 1.65 ns
    # later, 21.87 ns, which is slot 3 after an I edge at 18.87 ns; the other neighbour falls a UI later
    setup.neighbours["clock_neighbour_a"] = (bits, np.arange(40) * UI + 0.3e-9)
    setup.neighbours["clock_neighbour_b"] = (1 - bits, np.arange(40) * UI + 1.3e-9)
    first, second = lane.clock_neighbour_bits(params, setup, 18.87e-9, 16)
    assert np.flatnonzero(np.diff(first.astype(int))).tolist() == [2]
    assert np.flatnonzero(np.diff(second.astype(int))).tolist() == [3]
    assert first[3] == 1 and second[4] == 0


def pwl_times(text, name):
    source = next(row for row in text.splitlines() if row.startswith(f"V{name} "))
    return np.array([float(value) for value in source.split("PWL(")[1].rstrip(")").split()])[0::2]


def test_forwarded_clock_moves_by_the_delay_and_slides_after_the_compared_words():
    plain = lane.LaneSetup(1.2, 1.2, 1, 4, 3)
    early = lane.LaneSetup(1.2, 1.2, 1, 4, 3, clock_delay=-72e-12)
    first, second = pwl_times(lane.sources(plain), "clk1g"), pwl_times(lane.sources(early), "clk1g")
    moved = second - first
    before = (first > lane.CLOCK_START - 1e-9) & (first < plain.slide_start)
    assert moved[before] == pytest.approx(-72e-12, abs=0.2e-12)
    # the preset cycle stays where it is, while the divider is held in reset
    assert moved[first < 1e-9] == pytest.approx(0.0, abs=1e-15)
    # the slide: none before its start, half a UI at the end
    ramp = lane.slide(plain, first[1:])
    assert ramp[first[1:] < plain.slide_start] == pytest.approx(0.0)
    assert ramp[-1] == pytest.approx(lane.SLIDE, rel=0.05) and np.all(np.diff(ramp) >= 0)
    assert plain.stop - plain.slide_start == pytest.approx(lane.SLIDE_WORDS * 16 * UI)
    assert pwl_times(lane.sources(plain), "clk500") == pytest.approx(pwl_times(lane.sources(early), "clk500"))
