import os
import sys
from pathlib import Path

import numpy as np
import pytest

from pecrel import characterise as ch

UI = 1e-9
PS = 1e-12


def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


def edge_pair(time, rise_at, fall_at, low=0.1, high=1.1, duration=200 * PS):
    """A line that rises at rise_at and falls at fall_at, each a linear ramp of duration."""
    return ramp(time, rise_at, duration, low, high) - ramp(time, fall_at, duration, 0, high - low)


# edge responses

def test_step_response_levels_and_times():
    time = np.arange(0, 30e-9, 2 * PS)
    # launched at 15 ns, the ramp starts 300 ps later and lasts 200 ps: 50 % at 400 ps, 20-80 in 120 ps
    wave = edge_pair(time, 15.3e-9, 23.3e-9)
    low = ch.settled_level(time, wave, 14e-9, 15e-9, 1.0)
    high = ch.settled_level(time, wave, 22e-9, 23e-9, 1.0)
    assert low == pytest.approx(0.1, abs=1e-9)
    assert high == pytest.approx(1.1, abs=1e-9)

    rise = ch.edge_response(time, wave, 15e-9, low, high)
    assert len(rise) == round(ch.RESPONSE / ch.STEP) + 1
    middle, transition = ch.edge_times(rise, low, high)
    assert middle == pytest.approx(400 * PS, abs=0.5 * PS)
    assert transition == pytest.approx(120 * PS, abs=0.5 * PS)

    fall = ch.edge_response(time, wave, 23e-9, high, low)
    middle, transition = ch.edge_times(fall, low, high)
    assert middle == pytest.approx(400 * PS, abs=0.5 * PS)
    assert transition == pytest.approx(120 * PS, abs=0.5 * PS)


def test_swapped_edge_fails():
    time = np.arange(0, 30e-9, 2 * PS)
    wave = edge_pair(time, 15.3e-9, 23.3e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.edge_response(time, wave, 15e-9, 1.1, 0.1)
    with pytest.raises(ch.CharacteriseError):
        ch.edge_response(time, wave, 23e-9, 0.1, 1.1)


def test_unsettled_response_fails():
    time = np.arange(0, 30e-9, 2 * PS)
    # a second edge inside the response window
    wave = edge_pair(time, 15.3e-9, 17.3e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.edge_response(time, wave, 15e-9, 0.1, 1.1)
    with pytest.raises(ch.CharacteriseError):
        ch.settled_level(time, wave, 15e-9, 16e-9, 1.0)


def test_response_outside_the_run_fails():
    time = np.arange(0, 16e-9, 2 * PS)
    wave = edge_pair(time, 15.3e-9, 40e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.edge_response(time, wave, 15e-9, 0.1, 1.1)


def test_launching_edge_is_the_clock_edge_before_the_mux_output():
    time = np.arange(0, 10e-9, 2 * PS)
    mux = edge_pair(time, 4.08e-9, 7.95e-9, low=0.0, high=1.2, duration=40 * PS)
    assert ch.launching_edge(time, mux, 0.6, True) == pytest.approx(4e-9)
    assert ch.launching_edge(time, mux, 0.6, False) == pytest.approx(7e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.launching_edge(time, np.zeros_like(time), 0.6, True)


def synthetic_data(latency=3, neighbour_latency=3):
    time = np.arange(0, ch.DATA_BITS * UI, 2 * PS)
    victim = edge_pair(time, (ch.VICTIM_HIGH[0] + latency) * UI + 80 * PS,
                       (ch.VICTIM_HIGH[1] + latency) * UI + 80 * PS, 0, 1.2, 40 * PS)
    neighbour = edge_pair(time, (ch.NEIGHBOUR_HIGH[0] + neighbour_latency) * UI + 80 * PS,
                          (ch.NEIGHBOUR_HIGH[1] + neighbour_latency) * UI + 80 * PS, 0, 1.2, 40 * PS)
    data = edge_pair(time, (ch.VICTIM_HIGH[0] + latency) * UI + 300 * PS,
                     (ch.VICTIM_HIGH[1] + latency) * UI + 300 * PS, 0.02, 1.18)
    # a coupled pulse of 30 mV, 100 ps wide, at each neighbour edge
    for bit, sign in ((ch.NEIGHBOUR_HIGH[0], 1), (ch.NEIGHBOUR_HIGH[1], -1)):
        centre = (bit + neighbour_latency) * UI + 400 * PS
        data = data + sign * 0.03 * np.clip(1 - np.abs(time - centre) / (50 * PS), 0, 1)
    return {"time": time, "v(data)": data, "v(mux_v)": victim, "v(mux_a)": neighbour}


def test_data_path_measurement():
    corner = ch.Corner("typical", 1.2, 1.2, 27)
    result = ch.measure_data(synthetic_data(), corner)
    assert result["low_v"] == pytest.approx(0.02, abs=1e-6)
    assert result["high_v"] == pytest.approx(1.18, abs=1e-6)
    assert ch.edge_times(result["rise_response_v"], 0.02, 1.18)[0] == pytest.approx(400 * PS, abs=0.5 * PS)
    rise, fall = result["neighbour_rise_v"], result["neighbour_fall_v"]
    assert rise.max() == pytest.approx(0.03, abs=1e-4) and np.argmax(rise) == 400
    assert fall.min() == pytest.approx(-0.03, abs=1e-4) and np.argmin(fall) == 400
    assert result["latency_bits"] == 3
    # the mux output's ramp starts 80 ps after its clock edge and takes 40 ps
    assert result["mux_delay_s"] == pytest.approx(100 * PS, abs=0.1 * PS)
    assert ch.measure_data(synthetic_data(latency=5, neighbour_latency=5), corner)["latency_bits"] == 5


def test_data_path_with_a_lost_bit_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.measure_data(synthetic_data(neighbour_latency=4), ch.Corner("typical", 1.2, 1.2, 27))


# comparator searches

def comparator(threshold):
    return lambda value: value > threshold


def run_search(deciders, brackets):
    def decide(indices, values):
        return [deciders[index](value) for index, value in zip(indices, values)]
    return ch.search(decide, brackets)


def test_bisection_finds_a_known_threshold():
    found, rounds = run_search([comparator(0.6173), comparator(0.1791)],
                               [ch.Bracket(0.5, 0.7, 0.1e-3, False), ch.Bracket(0.1, 0.3, 0.1e-3, False)])
    assert found[0] == pytest.approx(0.6173, abs=0.1e-3)
    assert found[1] == pytest.approx(0.1791, abs=0.1e-3)
    assert rounds == 11


def test_bisection_follows_either_sense():
    # a step that is seen when it comes before the sampling instant at 532 ps
    found, _ = run_search([lambda when: when < 532 * PS], [ch.Bracket(300 * PS, 800 * PS, 0.5 * PS, True)])
    assert found[0] == pytest.approx(532 * PS, abs=0.5 * PS)


def test_bisection_without_a_change_fails():
    # threshold outside the bracket, a comparator that reads inverted, one stuck, one never deciding
    for decider in (comparator(0.9), comparator(0.3), lambda value: value < 0.6173, lambda value: True,
                    lambda value: None):
        with pytest.raises(ch.CharacteriseError):
            run_search([decider], [ch.Bracket(0.5, 0.7, 0.1e-3, False)])


def test_bisection_with_lost_decisions_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.search(lambda indices, values: [], [ch.Bracket(0.5, 0.7, 0.1e-3, False)])


def test_undecided_probe_near_the_change_stands_at_it():
    # undecided within 0.3 mV of a threshold at 0.6173, and at the first probe for one at 0.6001
    def slow(threshold):
        return lambda value: None if abs(value - threshold) < 0.3e-3 else value > threshold
    found, _ = run_search([slow(0.6173), slow(0.6001)],
                          [ch.Bracket(0.5, 0.7, 0.1e-3, False), ch.Bracket(0.5, 0.7, 0.1e-3, False)])
    assert found[0] == pytest.approx(0.6173, abs=1e-3)
    assert found[1] == pytest.approx(0.6, abs=1e-9)


def test_undecided_probe_far_from_any_change_fails():
    def hung(value):
        return None if abs(value - 0.6) < 5e-3 else True
    with pytest.raises(ch.CharacteriseError):
        run_search([hung], [ch.Bracket(0.5, 0.7, 0.1e-3, False)])


def test_decision_needs_complementary_outputs():
    assert ch.decision(1.2, 0.0, 0.6) is True
    assert ch.decision(0.0, 1.2, 0.6) is False
    assert ch.decision(1.2, 1.2, 0.6) is None
    assert ch.decision(0.6, 0.6, 0.6) is None


def test_trim_bits_are_twos_complement():
    assert [ch.trim_nets(-1)[f"trim{bit}"] for bit in range(5, -1, -1)] == ["vdd"] * 6
    assert [ch.trim_nets(-8)[f"trim{bit}"] for bit in range(5, -1, -1)] == ["vdd", "vdd", "vdd", "0", "0", "0"]
    assert [ch.trim_nets(5)[f"trim{bit}"] for bit in range(5, -1, -1)] == ["0", "0", "0", "vdd", "0", "vdd"]
    with pytest.raises(ch.CharacteriseError):
        ch.trim_nets(32)


# clock path

def phase_edges(offsets, start=100e-9, count=40):
    base = start + np.arange(count) * ch.PERIOD
    return {phase: base + offset for phase, offset in zip(ch.PHASES, offsets)}


def test_phases_from_i():
    offsets = np.array([0.0, 510.0, 1003.0, 1498.0]) * PS + 0.37e-9
    phases = ch.phase_spacing(phase_edges(offsets), 110e-9, 130e-9)
    assert phases == pytest.approx(np.array([0.0, 510.0, 1003.0, 1498.0]) * PS, abs=1e-15)


def test_phases_out_of_order_or_missing_fail():
    swapped = np.array([0.0, 1003.0, 510.0, 1498.0]) * PS
    with pytest.raises(ch.CharacteriseError):
        ch.phase_spacing(phase_edges(swapped), 110e-9, 130e-9)
    edges = phase_edges(np.array([0.0, 500.0, 1000.0, 1500.0]) * PS)
    del edges["ib"]
    with pytest.raises(ch.CharacteriseError):
        ch.phase_spacing(edges, 110e-9, 130e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.phase_spacing(phase_edges(np.array([0.0, 500.0, 1000.0, 1500.0]) * PS), 300e-9, 320e-9)


def test_clock_to_data_is_taken_modulo_two_ui():
    jitter = np.array([3, -3, 2, -2, 0]) * PS
    assert ch.periodic_offset(111.37e-9 + np.arange(5) * ch.PERIOD + jitter) == pytest.approx(1.37e-9, abs=1e-15)
    # edges that straddle the period boundary stay together
    assert ch.periodic_offset(113.998e-9 + np.arange(5) * ch.PERIOD + jitter) == pytest.approx(1.998e-9, abs=1e-15)
    with pytest.raises(ch.CharacteriseError):
        ch.periodic_offset(np.array([1e-9, 3.9e-9, 5e-9]))


def test_edge_movement_against_the_quiet_trend():
    index = np.arange(30)
    edges = 110.3e-9 + index * ch.PERIOD + index * 0.05 * PS
    loud = edges >= 130e-9
    bumps = np.zeros(30)
    bumps[loud] = np.tile([4.0, -3.0, 0.0, 1.0], 5)[:np.count_nonzero(loud)] * PS
    moved, floor = ch.edge_movement(edges + bumps, (110e-9, 130e-9), (130e-9, 170e-9))
    assert moved == pytest.approx(7 * PS, abs=0.01 * PS)
    assert floor == pytest.approx(0.0, abs=0.01 * PS)
    with pytest.raises(ch.CharacteriseError):
        ch.edge_movement(edges, (110e-9, 130e-9), (200e-9, 230e-9))


# netlists

def test_instance_connects_by_port_name(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt tx_driver a en pad\n+ vdd vss\n.ends\n.SUBCKT pad_esd pad core vdd vss w=1\n.ends\n")
    library = ch.subckt_ports(path)
    assert library == {"tx_driver": ["a", "en", "pad", "vdd", "vss"], "pad_esd": ["pad", "core", "vdd", "vss"]}
    nets = {"vss": "0", "vdd": "vdd_tx", "pad": "core", "en": "vdd_tx", "a": "data"}
    assert ch.instance("d", "tx_driver", nets, library) == "Xd data vdd_tx core vdd_tx 0 tx_driver"
    with pytest.raises(ch.CharacteriseError):
        ch.instance("d", "tx_driver", {**nets, "cal": "0"}, library)
    del nets["en"]
    with pytest.raises(ch.CharacteriseError):
        ch.instance("d", "tx_driver", nets, library)
    with pytest.raises(ch.CharacteriseError):
        ch.instance("x", "rx_clock", nets, library)


def test_corner_needs_its_supplies(monkeypatch):
    for key in ("SIGNOFF_VDD", "SIGNOFF_VDD_TX", "SIGNOFF_TEMP"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(ch.CharacteriseError):
        ch.as_corner("slow")
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setenv("SIGNOFF_VDD_TX", "1.26")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert ch.as_corner("slow") == ch.Corner("slow", 1.14, 1.26, 125.0)


def test_mux_inputs_carry_the_serial_bits_in_order():
    serial = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1])
    (times0, d0), (times1, d1) = ch.half_rate_streams(serial)
    # d0 shows in the odd UI, taken at the falling clock edge; d1 in the even UI after it
    assert d0[1:].tolist() == [1, 0, 0, 1]
    assert d1[1:].tolist() == [1, 1, 0, 1]
    assert times0[1:] == pytest.approx([0.25e-9, 2.25e-9, 4.25e-9, 6.25e-9])
    assert times1[1:] == pytest.approx([1.25e-9, 3.25e-9, 5.25e-9, 7.25e-9])


def test_clock_neighbours_are_quiet_then_pair_their_edges():
    bits = ch.aggressor_bits(160, 126e-9)
    assert not bits[:126].any()
    edges = np.diff(bits[126:150])
    assert set(np.flatnonzero(edges[:11]) % 2) == {1} and set(np.flatnonzero(edges[12:23]) % 2) == {0}
    assert (edges == 1).any() and (edges == -1).any()


def square(time, rises, width, high=1.2, edge=20 * PS):
    value = np.zeros_like(time)
    for rise in rises:
        value += high * (np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1))
    return value


def synthetic_clock(busy_from=None, start=ch.PRESET):
    quiet, loud = start.quiet, start.aggressors
    time = np.arange(quiet[0] - 8e-9, loud[1] + 2e-9, 2 * PS)
    rises = quiet[0] - 7.4e-9 + np.arange(32) * ch.PERIOD
    # I and IB move with the neighbours, Q and QB stay
    moved = np.where(rises >= loud[0], np.resize([3.0, -2.0, 0.0], 32) * PS, 0.0)
    raw = {"time": time}
    for phase, offset, share in zip(ch.PHASES, np.array([0.0, 495.0, 1000.0, 1497.0]) * PS, (1, 0, 1, 0)):
        raw[f"v(phase_{phase})"] = square(time, rises + offset + share * moved, UI)
    busy_from = loud[0] + 0.3e-9 if busy_from is None else busy_from
    toggles = np.arange(busy_from, loud[1], UI)
    raw["v(data_a)"] = raw["v(data_b)"] = square(time, toggles[::2], UI)
    return raw


def test_clock_measurement():
    result = ch.measure_clock(synthetic_clock(), ch.Corner("typical", 1.2, 1.2, 27))
    assert result["phase_s"] == pytest.approx(np.array([0.0, 495.0, 1000.0, 1497.0]) * PS, abs=0.01 * PS)
    assert result["clock_to_data_s"] == pytest.approx(0.6e-9, abs=0.01 * PS)
    assert result["clock_crosstalk_pp_s"] == pytest.approx(5 * PS, abs=0.05 * PS)
    assert result["phase_crosstalk_pp_s"] == pytest.approx([5 * PS, 0, 5 * PS, 0], abs=0.05 * PS)


def test_clock_measurement_keeps_the_starting_edges():
    start = ch.LANE_ORDER
    raw = synthetic_clock(start=start)
    first = start.quiet[0] - 7.4e-9
    rises = first + np.arange(32) * ch.PERIOD
    # Q starts 12 ps early and IB 7 ps late, both settling before the quiet window
    settling = np.where(rises < start.quiet[0], np.exp(-(rises - first) / 3e-9), 0.0)
    raw["v(phase_q)"] = square(raw["time"], rises + 495 * PS - 12 * PS * settling, UI)
    raw["v(phase_ib)"] = square(raw["time"], rises + 1000 * PS + 7 * PS * settling, UI)
    corner = ch.Corner("typical", 1.2, 1.2, 27)
    table = ch.measure_clock(raw, corner, start)["phase_start_s"]
    assert [len(pairs) for pairs in table] == [4, 4, 4, 3]
    assert table[0][0] == pytest.approx([first - start.clock_start, 0.0], abs=0.05 * PS)
    assert table[1][0] == pytest.approx([first + 495 * PS - start.clock_start, -12 * PS], abs=0.05 * PS)
    assert table[2][1][1] == pytest.approx(7 * PS * np.exp(-2e-9 / 3e-9), abs=0.05 * PS)
    assert table[3][0][1] == pytest.approx(0.0, abs=0.05 * PS)
    # a preset reference starts settled, and gives no start
    assert "phase_start_s" not in ch.measure_clock(synthetic_clock(), corner)


def test_lane_and_its_clock_block_run_start_alike():
    from pecrel import lane
    assert (lane.RESET_RELEASE, lane.CLOCK_START, lane.HOLD_RELEASE) == (
        ch.LANE_ORDER.reset_release, ch.LANE_ORDER.clock_start, ch.LANE_ORDER.hold_release)


def test_start_offsets_known_answer_and_garbled_edges():
    place = 0.3e-9
    times = place + np.arange(6) * ch.PERIOD + np.array([9, -4, 3, 1, 0, 0]) * PS
    pairs = ch.start_offsets(times, place, place + 4.5 * ch.PERIOD, 4e-9)
    assert np.array(pairs)[:, 1] == pytest.approx(np.array([9, -4, 3, 1, 0]) * PS, abs=1e-15)
    assert np.array(pairs)[:, 0] == pytest.approx(place - 4e-9 + np.arange(5) * ch.PERIOD)
    # a missing edge, an extra edge, an edge a quarter period off, and nothing before the settled window
    for garbled in (np.delete(times, 2), np.sort(np.append(times, times[1] + ch.PERIOD / 2)),
                    times + np.where(np.arange(6) == 1, ch.PERIOD / 4, 0.0)):
        with pytest.raises(ch.CharacteriseError):
            ch.start_offsets(garbled, place, place + 4.5 * ch.PERIOD, 4e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.start_offsets(times, place, place - ch.PERIOD, 4e-9)


def test_crosstalk_timing_finds_the_aggressor_bit_and_the_sign():
    directions = np.diff(ch.aggressor_bits(160, ch.AGGRESSORS[0]), prepend=0)
    trend = np.arange(27) * 0.05 * PS
    for first, lag, shift in ((0.65e-9, 1.65e-9, -3.5 * PS), (0.15e-9, 1.15e-9, 8.2 * PS),
                              (0.65e-9, 2.65e-9, 5.0 * PS)):
        edges = ch.QUIET[0] + first + np.arange(27) * ch.PERIOD
        moved = np.where(edges >= ch.AGGRESSORS[0], shift * directions[np.round((edges - lag) / UI).astype(int)], 0.0)
        found_lag, found_shift = ch.crosstalk_timing(edges + trend + moved, directions, ch.QUIET, ch.AGGRESSORS)
        assert found_lag == pytest.approx(lag, abs=1.5 * PS)
        assert found_shift == pytest.approx(shift, rel=1e-3)


def test_crosstalk_timing_without_aggressor_edges_fails():
    edges = ch.QUIET[0] + 0.65e-9 + np.arange(27) * ch.PERIOD
    with pytest.raises(ch.CharacteriseError, match="no aggressor edge"):
        ch.crosstalk_timing(edges, np.zeros(160), ch.QUIET, ch.AGGRESSORS)
    with pytest.raises(ch.CharacteriseError, match="edges between"):
        ch.crosstalk_timing(edges[:10], np.zeros(160), ch.QUIET, ch.AGGRESSORS)


def test_clock_neighbours_busy_in_the_quiet_window_fail():
    with pytest.raises(ch.CharacteriseError):
        ch.measure_clock(synthetic_clock(busy_from=ch.QUIET[0]), ch.Corner("typical", 1.2, 1.2, 27))


def ramp_points(line):
    values = [float(value) for value in line.split("PWL(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_step_passes_the_tap_at_the_asked_time_in_either_direction():
    step = ch.InputStep(0.1, 1.1, 10e-3 / 1e-12)
    for rising, first in ((True, 0.1), (False, 1.1)):
        times, levels = ramp_points(ch.step_source("in", "node", 0.3, 0.4e-9, rising, step))
        assert levels[0] == pytest.approx(first) and levels[-1] == pytest.approx(1.2 - first)
        assert np.interp(0.3, levels[::1 if rising else -1], times[::1 if rising else -1]) == pytest.approx(0.4e-9, abs=1e-13)
        assert times[-1] - times[-2] == pytest.approx(100e-12, abs=1e-15)


def test_received_step_takes_the_steepest_edge():
    rise = np.clip(np.arange(100) * ch.STEP * 5e-3 / 1e-12, 0, 1.0)
    fall = 1.0 - np.clip(np.arange(100) * ch.STEP * 8e-3 / 1e-12, 0, 1.0)
    step = ch.received_step({"low_v": 0.0, "high_v": 1.0, "rise_response_v": rise, "fall_response_v": fall})
    assert step.slope == pytest.approx(8e-3 / 1e-12, rel=1e-6)
    assert (step.low, step.high) == (0.0, 1.0)


# each characterisation in its own folder

FAKE_NGSPICE = """#!/bin/sh
echo "tap_lo = 0.18"; echo "tap_mid = 0.6"; echo "tap_hi = 1.02"
for state in low high; do for index in 0 1 2 3; do echo "cap_${state}_$index = 2.5e-14"; done; done
echo "clock_cap = 1.1e-13"
"""

WRITES = ("open", "os.mkdir", "os.rename", "os.replace", "os.remove", "os.rmdir", "os.symlink", "os.link",
          "shutil.copyfile", "shutil.move", "subprocess.Popen")
_recording = []


def _audit(event, args):
    if _recording and event in WRITES:
        if event == "open":
            path, mode, flags = args
            writing = any(letter in mode for letter in "wax+") if isinstance(mode, str) \
                else bool(flags & (os.O_WRONLY | os.O_RDWR | os.O_CREAT))
            if not writing or isinstance(path, int):
                return
            _recording[-1].append(("write", Path(os.fsdecode(path)).resolve()))
        elif event == "subprocess.Popen":
            _recording[-1].append(("run in", Path(os.fsdecode(args[2] or os.getcwd())).resolve()))
        else:
            _recording[-1].append((event, Path(os.fsdecode(args[0])).resolve()))


sys.addaudithook(_audit)


def test_two_characterisations_each_simulate_and_write_only_in_their_folders(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "ngspice").write_text(FAKE_NGSPICE)
    (bin_folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text(".subckt rx_ladder vdd vss lo mid hi\n.ends\n")
    runs = []

    # the load runs go through the real runner and ngspice's place; the rest is not simulated here
    def measured(folder, header, netlist, corner, pool, after, clock_start):
        runs.append(folder)
        loads = ch.load_runs(ch.Runner(folder, header, netlist, corner))
        params = {"thresholds_v": loads["thresholds"], "flash_clock_f": loads["flash_clock"]}
        return params, {"rounds": 0}, pool.submit(after, dict(params)) if after else None

    monkeypatch.setattr(ch, "measured", measured)
    monkeypatch.chdir(tmp_path)
    corner = ch.Corner("typical", 1.2, 1.2, 27)
    folders = [tmp_path / "lane" / "blocks", tmp_path / "model" / "characterise"]
    for folder in folders:
        folder.parent.mkdir()
    writes = []
    _recording.append(writes)
    try:
        first = ch.characterise(folders[0], header, netlist, corner, after_comparators=lambda params: sorted(params))
        second = ch.characterise(folders[1], header, netlist, corner)
    finally:
        _recording.pop()

    assert runs == folders
    assert first == (second, ["flash_clock_f", "thresholds_v"])
    assert second["thresholds_v"] == {"lo": 0.18, "mid": 0.6, "hi": 1.02}
    for folder in folders:
        assert (folder / "params.json").is_file() and (folder / "details.json").is_file()
        assert sorted(path.name for path in folder.glob("*/ngspice.log")) == ["ngspice.log"] * 2
    assert writes
    outside = [(kind, path) for kind, path in writes if not any(path.is_relative_to(folder) for folder in folders)]
    assert outside == []
    assert {kind for kind, _ in writes} >= {"write", "run in", "os.mkdir"}


def test_clock_deck_sends_the_lanes_polarity_into_real_phase_loads(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text("\n".join(f".subckt {cell}\n.ends" for cell in (
        "tx_mux2 d0 d1 clk clkb y vdd vss", "tx_driver a en pad vdd vss", "pad_esd pad core vdd vss",
        "rx_clkrx in hold out outb vdd vss", "rx_qdiv ck ckb rst i q ib qb vdd vss", "rx_div2 ck rst p0 p1 vdd vss",
        "rx_ladder vdd vss lo mid hi")) + "\n")
    runner = ch.Runner(tmp_path, header, netlist, ch.Corner("typical", 1.2, 1.2, 27))
    lines = ch.clock_deck(runner, 1e-13)
    # tx_slice ties the replica's d0 low and d1 high, so that the pad rests low with the clock stopped
    assert "Xreplica 0 vdd_tx clk1g clk1gb clock_mux vdd_tx 0 tx_mux2" in lines
    for phase in ch.PHASES:
        assert f"Xwire_{phase} phase_{phase}_out phase_{phase} Rparasitic R=10" in lines
        flash = next(line for line in lines if line.startswith(f"Xflash_{phase} "))
        assert flash.split()[5] == f"phase_{phase}" and flash.split()[-1] == "rx_flash"
        assert f"Xdivider_{phase} phase_{phase} " in "\n".join(lines)
    assert not [line for line in lines if line.startswith("Xc") and line.split()[1].startswith("phase_")
                and "c=1.0000e-13" in line]
    outputs = [net for line in lines if line.startswith("Xflash_") for net in line.split()[-9:-3]]
    assert len(outputs) == len(set(outputs)) == 24


def nets_of(path, cell):
    """Instance names and nets of one subcircuit in a netlist, by lower-case name."""
    lines = Path(path).read_text().lower().splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {cell} ")))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    body = lines[start + 1:end]
    names, nets = set(), set(lines[start].split()[2:])
    for line in body:
        fields = [field for field in line.split() if "=" not in field]
        if fields and fields[0][0] in "xrcmv":
            names.add(fields[0])
            nets.update(fields[1:-1])
    return names, nets


def test_clock_deck_presets_nodes_that_the_receiver_has(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text((ch.ROOT / "cells/rx_clkrx.spice").read_text() + "\n".join(f".subckt {cell}\n.ends" for cell in (
        "tx_mux2 d0 d1 clk clkb y vdd vss", "tx_driver a en pad vdd vss", "pad_esd pad core vdd vss",
        "rx_qdiv ck ckb rst i q ib qb vdd vss", "rx_div2 ck rst p0 p1 vdd vss", "rx_ladder vdd vss lo mid hi")) + "\n")
    runner = ch.Runner(tmp_path, header, netlist, ch.Corner("typical", 1.2, 1.2, 27))
    lines = ch.clock_deck(runner, 1e-13)
    preset = next(line for line in lines if line.startswith(".ic "))
    nodes = [field[2:].split(")")[0] for field in preset.split() if field.startswith("v(")]
    assert len(nodes) == 2 and "Vhold hold 0 0" in lines

    parent_names, parent_nets = nets_of(ch.PARENTS / "rx_clock.spice", "rx_clock")
    _, receiver_nets = nets_of(ch.ROOT / "cells/rx_clkrx.spice", "rx_clkrx")
    for node in nodes:
        receiver, instance, net = node.split(".")
        assert receiver == "xreceiver" and instance in parent_names and net in receiver_nets
    received = [line for line in lines if "received_mean" in line and line.startswith("meas")][0]
    assert received.split("v(xreceiver.")[1].split(")")[0] in parent_nets
