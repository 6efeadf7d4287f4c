import argparse
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .calibrate import calibrate
from .characterise import LANE_ORDER, Corner, characterise, periodic_offset, phase_spacing
from .link import EDGE_CORRECTION, Lane, comparison_pass, own_edges
from .prbs import align, prbs7
from .recovery import PhaseRecovery, SAMPLES_PER_WORD, signed_levels
from .rx_qdiv import PERIOD
from .stimulus import UI, EdgeJitter, clock_edges, data_edges, neighbour_stimulus, pwl_from_edges, serialiser_lanes

ROOT = Path(__file__).resolve().parent.parent
PHASES = ("i", "q", "ib", "qb")
LEVELS = ("lo", "mid", "hi")
# I and Q are captured on the divider clocked by IB, IB and QB on the one clocked by I
CAPTURE = {"i": "capture_ib", "q": "capture_ib", "ib": "capture_i", "qb": "capture_i"}
OUTPUTS = [f"{phase}_{level}{half}" for phase in PHASES for level in LEVELS for half in (0, 1)]
PARENTS = ["tx_mux4", "rx_flash", "tx_slice", "rx_clock", "rx_slice", "lane"]
COMPARATORS = [f"{phase}_{level}" for phase in PHASES for level in LEVELS]
TRIM_BITS = 6

CLOCK_START = 4e-9
PRESET_CYCLE = (0.2e-9, 0.7e-9)
RESET_RELEASE = 2e-9
HOLD_RELEASE = 12e-9
LAUNCH = 0.25e-9
EDGE_JITTER = 2e-12
SKIP_WORDS = 2
DATA_NODE = "v(xlane.xrx.data)"
SUPPLIES = ("tx", "tx_clock", "rx", "rx_clock")
CONTRADICTION = 20e-3
APERTURE = 20e-12
SLIDE_WORDS = 2
SLIDE = UI / 2
SAMPLING_SPAN = (-0.1e-9, 0.4e-9)
SAMPLING_STEP = 1e-12
SAMPLING_DECISIONS = 8
SAMPLING_DISAGREEING = 0.05


class LaneSetup:
    def __init__(self, vdd, vdd_tx, seed, words, gain_shift, codes=None, clock_delay=0.0):
        self.codes = codes or {comparator: 0 for comparator in COMPARATORS}
        self.vdd = vdd
        self.vdd_tx = vdd_tx
        self.seed = seed
        self.words = words
        self.gain_shift = gain_shift
        self.clock_delay = clock_delay
        self.slide_start = CLOCK_START + (words + 1) * SAMPLES_PER_WORD / 2 * UI
        self.stop = self.slide_start + SLIDE_WORDS * SAMPLES_PER_WORD / 2 * UI
        bits = int(self.stop / UI) + 8
        self.pattern = prbs7(127)
        self.sent = np.resize(self.pattern, bits)
        self.jitter = EdgeJitter(EDGE_JITTER, self.stop, seed)
        self.neighbours = neighbour_stimulus(bits, seed, self.jitter)


def slide(setup, times):
    """Delay of the forwarded clock's edges in the last words, rising evenly to SLIDE.

    The compared words end before it. In them every crossing keeps its place between two samples,
    so no decision is taken near a crossing of its tap and the comparators' sampling instant cannot
    be read; the slide carries the crossings past every sample.
    """
    return SLIDE * np.clip((np.asarray(times) - setup.slide_start) / (setup.stop - setup.slide_start), 0, 1)


def sources(setup):
    lines = []

    # transmit bench clocks, coherent, with seeded edge jitter
    for name, period, start in (("clk250", 4 * UI, 0.0), ("clk500", 2 * UI, 0.0), ("clk1g", UI, CLOCK_START)):
        times, levels = clock_edges(period, start, setup.stop, setup.jitter)
        if name == "clk1g":
            # the forwarded clock moves as a whole, each edge keeping its own jitter, and one whole
            # cycle while the divider is held in reset sets the replica's latches
            times = np.concatenate(([0.0], PRESET_CYCLE, times[1:] + setup.clock_delay + slide(setup, times[1:])))
            levels = np.concatenate(([0, 1, 0], levels[1:]))
        lines.append(pwl_from_edges(name, name, times, levels, setup.vdd_tx))
        lines.append(pwl_from_edges(name + "b", name + "b", times, 1 - levels, setup.vdd_tx))

    # serialiser outputs, launched after each 250 MHz edge
    for index, stream in enumerate(serialiser_lanes(setup.sent)):
        times, levels = data_edges(stream, LAUNCH, 4 * UI, setup.jitter)
        lines.append(pwl_from_edges(f"b{index}", f"b{index}", times, levels, setup.vdd_tx))

    # neighbours of the data and clock lines at their drivers' inputs
    for name, (bits, instants) in setup.neighbours.items():
        times, levels = np.concatenate(([0.0], instants)), np.concatenate(([0], bits))
        lines.append(pwl_from_edges(f"{name}_in", f"{name}_in", times, levels, setup.vdd_tx))

    # receive controls: divider reset released while the clock is stopped, then the reference tie
    for name, release in (("rst", RESET_RELEASE), ("hold", HOLD_RELEASE)):
        lines.append(pwl_from_edges(name, name, [0.0, release], [1, 0], setup.vdd))
    return "".join(lines)


def deck(setup, header, netlist):
    includes = [header, netlist, ROOT / "benches/channel/channel.spice"]
    includes += [ROOT / f"cells/parents/{parent}.spice" for parent in PARENTS]
    saves = ["v(rx_data)", DATA_NODE] + [f"v(xlane.xrx.{level})" for level in LEVELS]
    saves += [f"v(xlane.xrx.phase_{phase})" for phase in PHASES]
    saves += [f"v(xlane.xrx.{clock}{half})" for clock in ("capture_i", "capture_ib") for half in (0, 1)]
    saves += [f"v(xlane.xrx.{output})" for output in OUTPUTS]
    saves += [f"v(xlane.xrx.flash_{comparator})" for comparator in COMPARATORS]
    saves += [f"i(v{supply})" for supply in ("tx", "tx_clock", "rx", "rx_clock")]
    text = ["* pecrel lane, PRBS7 through pads and channel"]
    text += [f".include {path}" for path in includes]
    text += [
        "Vtx vdd_tx 0 {vdd_tx}",
        "Vtx_clock vdd_tx_clock 0 {vdd_tx}",
        "Vrx vdd 0 {vdd}",
        "Vrx_clock vdd_clock 0 {vdd}",
        "Vneighbours vdd_neighbours 0 {vdd_tx}",
        sources(setup),
        "* neighbours of the data and the clock lines, each on its own pattern through its own driver and pad",
        "Xdrive_a neighbour_a_in vdd_neighbours neighbour_a_core vdd_neighbours 0 tx_driver",
        "Xpad_a neighbour_a neighbour_a_core vdd_neighbours 0 pad_esd",
        "Xdrive_b neighbour_b_in vdd_neighbours neighbour_b_core vdd_neighbours 0 tx_driver",
        "Xpad_b neighbour_b neighbour_b_core vdd_neighbours 0 pad_esd",
        "Xdrive_ca clock_neighbour_a_in vdd_neighbours clock_neighbour_a_core vdd_neighbours 0 tx_driver",
        "Xpad_ca clock_neighbour_a clock_neighbour_a_core vdd_neighbours 0 pad_esd",
        "Xdrive_cb clock_neighbour_b_in vdd_neighbours clock_neighbour_b_core vdd_neighbours 0 tx_driver",
        "Xpad_cb clock_neighbour_b clock_neighbour_b_core vdd_neighbours 0 pad_esd",
        "* data driver on and calibration switch open, as in mission mode, trims at the calibrated codes",
        "Xlane b0 b1 b2 b3 clk250 clk250b clk500 clk500b clk1g clk1gb vdd_tx",
        "+ neighbour_a neighbour_b clock_neighbour_a clock_neighbour_b hold rst 0 0 0",
        f"+ {trim_levels(setup.codes)}",
        "+ vdd_tx vdd_tx_clock vdd vdd_clock 0 lane",
        ".control",
        "set filetype=binary",
        "option klu reltol=3e-3 rshunt=1e10",
        "save " + " ".join(saves),
        f"tran 2p {setup.stop:.4e} 0 10p",
        "write lane.raw",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


def trim_levels(codes):
    """Trim bit nets of the twelve comparators, most significant first, tied to vdd or ground."""
    nets = []
    for comparator in COMPARATORS:
        code = int(codes[comparator])
        if not -(1 << TRIM_BITS - 1) <= code < 1 << TRIM_BITS - 1:
            raise ValueError(f"trim code {code} of {comparator} is outside the signed {TRIM_BITS}-bit range")
        word = code & ((1 << TRIM_BITS) - 1)
        nets += ["vdd" if word >> bit & 1 else "0" for bit in range(TRIM_BITS - 1, -1, -1)]
    return " ".join(nets)


def rising(raw, name, level):
    return spice.crossing_times(raw["time"], raw[name], level, rising=True)


def phase_edges(raw, vdd):
    edges = {phase: rising(raw, f"v(xlane.xrx.phase_{phase})", vdd / 2) for phase in PHASES}
    for phase, sampling in edges.items():
        if len(sampling) < 4:
            raise spice.SimulationError(f"phase {phase} has {len(sampling)} edges")
    return edges


def read_flash(raw, vdd):
    """Flash decisions (lo, mid, hi) read from the demux outputs, with the time of the edge that
    sampled each and its phase (0 to 3 for I Q IB QB)."""
    time = raw["time"]
    half = vdd / 2
    records = []
    edges = phase_edges(raw, vdd)
    # the stream starts once every phase runs, so that an edge at the reset release is left out
    running = max(sampling[0] for sampling in edges.values())
    for index, phase in enumerate(PHASES):
        sampling = edges[phase][edges[phase] >= running]
        for word_half in (0, 1):
            captures = rising(raw, f"v(xlane.xrx.{CAPTURE[phase]}{word_half})", half)
            for capture in captures:
                earlier = sampling[sampling < capture]
                if not len(earlier) or capture + 1.5e-9 > time[-1]:
                    continue
                read = [spice.value_at(time, raw[f"v(xlane.xrx.{phase}_{level}{word_half})"], capture + 1.5e-9) > half
                        for level in LEVELS]
                records.append((earlier[-1], index, *read))
    records.sort()
    table = np.array(records, dtype=float)
    spacing = np.diff(table[:, 0])
    if len(table) < 2 * SAMPLES_PER_WORD or spacing.min() < 0.3 * UI or spacing.max() > 0.7 * UI:
        raise spice.SimulationError(
            f"sample stream is not 2x: {len(table)} samples, spacing {spacing.min():.3e} to {spacing.max():.3e} s")
    phases = table[:, 1].astype(int)
    if np.any((np.diff(phases) - 1) % len(PHASES)):
        raise spice.SimulationError("the samples do not take the phases in turn")
    return table[:, 0], table[:, 2:].astype(bool), phases


def samples(raw, vdd):
    times, decisions, _ = read_flash(raw, vdd)
    return times, signed_levels(decisions[:, 0], decisions[:, 1], decisions[:, 2])


def contradictions(raw, times, decisions, delays=None, threshold=CONTRADICTION, window=APERTURE):
    """Flash decisions that disagree with the input by more than threshold all through their aperture.

    Each comparator samples its decision delay after the phase clock's 50 % crossing, and the
    aperture spans window around that instant, so that a decision taken on a fast edge near its tap
    is not counted against the input a few ps away. A level's delay may be a pair, rising and
    falling: the comparator then samples a rising input at the first and a falling one at the second,
    the direction read from the input between the two instants.
    """
    delays = delays or {level: 0.0 for level in LEVELS}
    time, data = raw["time"], raw[DATA_NODE]
    times = np.asarray(times, dtype=float)
    count = 0
    for column, level in enumerate(LEVELS):
        wave = data - raw[f"v(xlane.xrx.{level})"]
        rise, fall = np.broadcast_to(np.asarray(delays[level], dtype=float), 2)
        early, late = min(rise, fall), max(rise, fall)
        rising = np.interp(times + late, time, wave) > np.interp(times + early, time, wave)
        delay = np.where(rising, rise, fall)
        instants = times[:, None] + delay[:, None] + np.linspace(-window / 2, window / 2, 5)[None, :]
        above = np.interp(instants, time, wave)
        sign = np.where(np.asarray(decisions)[:, column], 1.0, -1.0)[:, None]
        count += int(np.count_nonzero(np.all(sign * above < -threshold, axis=1)))
    return count


@dataclass
class CaptureTiming:
    settle: float
    capture: float
    setup: float
    hold: float
    decisions: int


def capture_timing(raw, vdd, comparator, start, stop):
    """Each decision of one comparator against the capture edge of its demux.

    For every edge of the comparator's phase from start to stop: the time from the edge to the
    output's last transition before the next edge (settle), the first capture edge after it
    (capture), and the worst of the capture edge less the last transition (setup) and of the first
    transition after the next edge less the capture edge (hold). Decisions that leave the output
    where it was count for capture and hold only through their neighbours.
    """
    phase = comparator.split("_")[0]
    time = raw["time"]
    half = vdd / 2
    edges = rising(raw, f"v(xlane.xrx.phase_{phase})", half)
    captures = np.sort(np.concatenate([rising(raw, f"v(xlane.xrx.{CAPTURE[phase]}{word_half})", half)
                                       for word_half in (0, 1)]))
    transitions = spice.all_crossings(time, raw[f"v(xlane.xrx.flash_{comparator})"], half)
    settle, capture, setup, hold, decisions = 0.0, np.inf, np.inf, np.inf, 0
    for edge, following in zip(edges[:-1], edges[1:]):
        if edge < start or following > stop:
            continue
        after = captures[captures > edge]
        if not len(after) or after[0] >= following + (following - edge):
            raise spice.SimulationError(f"no capture edge of {CAPTURE[phase]} within a period after the "
                                        f"{phase} edge at {edge:.4e} s")
        taken = after[0]
        capture = min(capture, taken - edge)
        own = transitions[(transitions > edge) & (transitions <= following)]
        if len(own):
            decisions += 1
            settle = max(settle, own[-1] - edge)
            setup = min(setup, taken - own[-1])
        later = transitions[transitions > following]
        beyond = edges[edges > following]
        if len(later) and (not len(beyond) or later[0] <= beyond[0]):
            hold = min(hold, later[0] - taken)
    if not decisions:
        raise spice.SimulationError(f"the output of comparator {comparator} never changes from {start:.4e} "
                                    f"to {stop:.4e} s")
    return CaptureTiming(settle, capture, setup, hold, decisions)


def capture_figures(raw, vdd):
    """Settling of every comparator against its demux's capture edge, over the whole run once every
    phase runs, in ps."""
    edges = phase_edges(raw, vdd)
    start = max(sampling[0] for sampling in edges.values())
    stop = raw["time"][-1] - PERIOD
    figures = {}
    timings = {comparator: capture_timing(raw, vdd, comparator, start, stop) for comparator in COMPARATORS}
    for comparator, timing in timings.items():
        figures[f"settle_{comparator}_ps"] = timing.settle * 1e12
        figures[f"capture_setup_{comparator}_ps"] = timing.setup * 1e12
    for phase in PHASES:
        figures[f"capture_{phase}_ps"] = min(timings[f"{phase}_{level}"].capture for level in LEVELS) * 1e12
    figures["capture_setup_ps"] = min(timing.setup for timing in timings.values()) * 1e12
    figures["capture_hold_ps"] = min(timing.hold for timing in timings.values()) * 1e12
    return figures


def static_currents(raw):
    """Supply currents at the first point, the operating point with every clock stopped."""
    return {supply: -float(raw[f"i(v{supply})"][0]) for supply in SUPPLIES}


def seen_crossings(time, wave, rise_delay, fall_delay):
    """Zero crossings of wave as a comparator with these rising and falling delays sees them against
    the mean of the two: each crossing moved back by its direction's delay less the mean."""
    mean = (rise_delay + fall_delay) / 2
    edges = spice.all_crossings(time, wave, 0.0)
    rising = np.interp(edges + 1e-12, time, wave) > np.interp(edges - 1e-12, time, wave)
    return np.sort(edges - np.where(rising, rise_delay, fall_delay) + mean), mean


def margin(times, raw, taken, rise_delay=0.0, fall_delay=None):
    """Worst time from a picked sample's sampling instant to the nearer crossing of the data at the
    mid threshold, a rising crossing seen rise_delay and a falling one fall_delay after the phase edge."""
    fall_delay = rise_delay if fall_delay is None else fall_delay
    level = float(np.mean(raw["v(xlane.xrx.mid)"]))
    edges, delay = seen_crossings(raw["time"], raw["v(xlane.xrx.data)"] - level, rise_delay, fall_delay)
    if not len(edges):
        raise spice.SimulationError("the received data never crosses the mid threshold")
    picked = times[taken] + delay
    position = np.clip(np.searchsorted(edges, picked), 1, len(edges) - 1)
    nearest = np.minimum(np.abs(picked - edges[position - 1]), np.abs(edges[position] - picked))
    return float(nearest.min())


@dataclass
class SamplingInstant:
    delay: float
    low: float
    high: float
    decisions: int
    disagreeing: int


def sampling_instant(times, decisions, time, inputs, span=SAMPLING_SPAN, step=SAMPLING_STEP, direction=0):
    """Delay after each sample's phase edge at which the decisions agree best with the input.

    inputs holds, for each column of decisions, the input less that comparator's tap over time.
    Only decisions whose agreement changes within span count, those taken near a crossing of their
    tap, and with direction +1 or -1 only those near a rising or a falling one. The delays at which
    the fewest of them disagree must form one interval inside span, and its middle is returned with
    its ends.
    """
    times = np.asarray(times, dtype=float)
    decisions = np.asarray(decisions, dtype=bool).reshape(len(times), -1)
    if decisions.shape[1] != len(inputs):
        raise spice.SimulationError(f"{decisions.shape[1]} decision columns for {len(inputs)} inputs")
    delays = np.arange(span[0], span[1] + step / 2, step)
    disagreeing = np.zeros(len(delays), dtype=int)
    counted = 0
    for column, wave in enumerate(inputs):
        above = np.interp(times[:, None] + delays[None, :], time, wave) > 0
        agree = above == decisions[:, column][:, None]
        changing = agree.any(axis=1) & ~agree.all(axis=1)
        if direction:
            changing &= (above[:, -1] & ~above[:, 0]) if direction > 0 else (above[:, 0] & ~above[:, -1])
        counted += int(np.count_nonzero(changing))
        disagreeing += np.count_nonzero(~agree[changing], axis=0)
    if counted < SAMPLING_DECISIONS:
        raise spice.SimulationError(f"only {counted} decisions near a crossing of their tap")
    fewest = int(disagreeing.min())
    if fewest > SAMPLING_DISAGREEING * counted:
        raise spice.SimulationError(f"{fewest} of {counted} decisions near a crossing disagree with the input "
                                    "at every delay")
    best = np.flatnonzero(disagreeing == fewest)
    if np.any(np.diff(best) != 1):
        raise spice.SimulationError("the decisions agree best at delays that form no single interval")
    if best[0] == 0 or best[-1] == len(delays) - 1:
        raise spice.SimulationError(f"the decisions agree best at the end of {span[0]:.3e} to {span[1]:.3e} s")
    low, high = float(delays[best[0]]), float(delays[best[-1]])
    return SamplingInstant((low + high) / 2, low, high, counted, fewest)


def phase_sweep(raw, vdd, tap, correction, gain_shift=3, step=25e-12, start=30e-9):
    """Worst margin over one UI of sampling delay, flash thresholds at tap and 1 - tap of vdd.

    The received data of a lane run is sampled again at 2x from each delay, so that the estimate and
    the pick see every position of the crossings between two samples.
    """
    time, data = raw["time"], raw["v(xlane.xrx.data)"]
    level = float(np.mean(raw["v(xlane.xrx.mid)"]))
    edges = spice.all_crossings(time, data, level)
    worst = []
    for delay in np.arange(0.0, UI, step):
        sampled = np.arange(start + delay, time[-1] - UI, UI / 2)
        wave = np.interp(sampled, time, data)
        levels = signed_levels(wave > tap * vdd, wave > level, wave > (1 - tap) * vdd)
        bits, taken = PhaseRecovery(gain_shift, correction=correction).run(levels)
        keep = taken >= SKIP_WORDS * SAMPLES_PER_WORD
        picked = sampled[taken[keep]]
        position = np.clip(np.searchsorted(edges, picked), 1, len(edges) - 1)
        worst.append(np.minimum(np.abs(picked - edges[position - 1]), np.abs(edges[position] - picked)).min())
    return np.array(worst)


def energy(raw, start, stop, vdd, vdd_tx):
    """Supply energy of the lane's own blocks and a sixteenth of the clock path, start to stop."""
    time = raw["time"]
    window = (time >= start) & (time <= stop)

    def charge(name):
        return -np.trapezoid(raw[name][window], time[window])

    own = charge("i(vtx)") * vdd_tx + charge("i(vrx)") * vdd
    shared = charge("i(vtx_clock)") * vdd_tx + charge("i(vrx_clock)") * vdd
    return own + shared / 16


def analyse(raw, setup):
    every_time, every_decision, every_phase = read_flash(raw, setup.vdd)
    compared = every_time < setup.slide_start
    times, decisions, phases = every_time[compared], every_decision[compared], every_phase[compared]
    levels = signed_levels(decisions[:, 0], decisions[:, 1], decisions[:, 2])
    recovery = PhaseRecovery(setup.gain_shift, correction=EDGE_CORRECTION)
    bits, taken = recovery.run(levels)
    first_word = SKIP_WORDS
    keep = taken >= first_word * SAMPLES_PER_WORD
    bits, taken = bits[keep], taken[keep]
    if len(bits) < 127:
        raise spice.SimulationError(f"only {len(bits)} bits recovered after the preamble")
    shift, errors = align(bits, setup.pattern)
    time, data = raw["time"], raw[DATA_NODE]
    # a comparator resolves a rising input later than a falling one, so each direction has its instant
    instants = {level: [sampling_instant(every_time, every_decision[:, column], time,
                                         [data - raw[f"v(xlane.xrx.{level})"]], direction=direction)
                        for direction in (1, -1)]
                for column, level in enumerate(LEVELS)}
    rise, fall = instants["mid"]
    worst = margin(times, raw, taken, rise.delay, fall.delay)
    start, stop = times[taken[0]], times[taken[-1]]
    joules = energy(raw, start, stop, setup.vdd, setup.vdd_tx)
    figures = {
        "errors": errors,
        "bits": len(bits),
        "margin_ps": worst * 1e12,
        "energy_pj_per_bit": joules / len(bits) * 1e12,
        "contradictions": contradictions(raw, every_time, every_decision,
                                         {level: (rise.delay, fall.delay) for level, (rise, fall) in instants.items()}),
    }
    for level, (rise, fall) in instants.items():
        figures[f"sampling_delay_{level}_ps"] = (rise.delay + fall.delay) / 2 * 1e12
        figures[f"sampling_decisions_{level}"] = rise.decisions + fall.decisions
        figures[f"sampling_disagreeing_{level}"] = rise.disagreeing + fall.disagreeing
        for name, alone in (("rise", rise), ("fall", fall)):
            figures[f"sampling_delay_{level}_{name}_ps"] = alone.delay * 1e12
            figures[f"sampling_window_{level}_{name}_ps"] = (alone.high - alone.low) * 1e12
    # the receive slice's latches hold at the operating point whatever state the solver leaves them
    # in, so its current there is not printed
    for supply, current in static_currents(raw).items():
        if supply != "rx":
            figures[f"static_{supply}_ua"] = current * 1e6
    return figures, Analysis(times, decisions, phases, levels, bits, taken, recovery)


@dataclass
class Analysis:
    times: np.ndarray
    decisions: np.ndarray
    phases: np.ndarray
    levels: np.ndarray
    bits: np.ndarray
    taken: np.ndarray
    recovery: PhaseRecovery


def clock_figures(raw, setup, times, skip=SKIP_WORDS * SAMPLES_PER_WORD):
    """Phase spacing from I and the I edges' place within a period, less the bench's clock delay,
    over the compared samples of the lane run."""
    edges = phase_edges(raw, setup.vdd)
    start, stop = times[skip], times[-1]
    spacing = phase_spacing(edges, start, stop)
    place = edges["i"][(edges["i"] >= start) & (edges["i"] < stop)]
    return spacing, (periodic_offset(place) - setup.clock_delay) % PERIOD


def sent_lanes(params, setup):
    """The victim and its data neighbours as the model's lanes, on the bench's jittered clock edges.

    The neighbours' drivers take their input straight from the bench, so their launches are moved
    back by the mux delay to the clock edge that the coupled response is taken from.
    """
    latency = params["mux_latency_bits"]
    count = len(setup.sent)
    victim = Lane(setup.sent, setup.jitter(np.arange(latency, latency + count) * UI))
    data = [Lane(setup.neighbours[name][0], setup.neighbours[name][1] - params["mux_delay_s"])
            for name in ("neighbour_a", "neighbour_b")]
    return victim, data


def clock_neighbour_bits(params, setup, start, count):
    """Bits of the clock lane's two neighbours on the model's sample grid from the I edge at start.

    Bit k is the level after the neighbour's edge nearest to the launch that moves the I edge k UI
    after start, which the characterisation places the clock crosstalk lag before it.
    """
    slots = start + np.arange(count // 2 + 2) * UI - params["clock_crosstalk_lag_s"]
    bits = []
    for name in ("clock_neighbour_a", "clock_neighbour_b"):
        line, instants = setup.neighbours[name]
        launched = np.searchsorted(instants - params["mux_delay_s"], slots + UI / 2, side="right") - 1
        bits.append(np.where(launched >= 0, line[np.maximum(launched, 0)], 0).astype(np.uint8))
    return bits


def model_clock(params, setup, times, phases):
    """The model's own phase edges for the lane's samples: characterised phases with their offsets
    while the clock path settles after the clock's start, clock-to-data delay and clock crosstalk
    from the clock lane's neighbours, moved by the bench's clock delay.

    Only the period of the first sample is taken from the lane run.
    """
    first = int(phases[0])
    place = params["clock_to_data_s"] + setup.clock_delay + params["phase_s"][first] - params["phase_s"][0]
    period_index = int(np.round((times[0] - place) / PERIOD))
    start = params["clock_to_data_s"] + setup.clock_delay + period_index * PERIOD
    clock_bits = clock_neighbour_bits(params, setup, start, len(times) + first)
    return own_edges(params, len(times), first, period_index, clock_bits, setup.clock_delay, CLOCK_START)


def comparison(params, setup, codes, times, phases, edges=None):
    """The model's comparison pass over the lane's bits and neighbours, on the model's own clock
    or on the given phase edges."""
    victim, data = sent_lanes(params, setup)
    if edges is None:
        edges = model_clock(params, setup, times, phases)
    return comparison_pass(params, victim, edges, codes, neighbours=data, first_phase=int(phases[0]),
                           gain_shift=setup.gain_shift, correction=EDGE_CORRECTION, skip_words=SKIP_WORDS)


def differing(modelled, decisions, skip=SKIP_WORDS * SAMPLES_PER_WORD):
    """Flash decisions of the compared samples that differ between the model's pass and the lane."""
    count = len(modelled)
    return int(np.count_nonzero(np.asarray(modelled)[skip:] != np.asarray(decisions)[skip:count]))


def run_lane(setup, header, netlist, folder):
    """The transistor lane's deck written and simulated in folder."""
    deck_path = folder / "lane.spice"
    deck_path.write_text(deck(setup, header, netlist))
    spice.run(deck_path.name, folder)
    return setup


def comparator_offsets(params):
    """Systematic offset of each of the twelve comparators, the same at every phase of one tap."""
    return {comparator: params["comparator_offset_v"][comparator.split("_")[1]] for comparator in COMPARATORS}


def write_streams(path, times, decisions, corner="typical"):
    """Flash decisions in time order, a line a sample: time in seconds, then lo mid hi as 0 or 1."""
    lines = [f"# flash decisions of the transistor lane at {corner}, written by python3 -m pecrel.lane "
             "(bench lane): time lo mid hi"]
    lines += [f"{time:.6e} {int(lo)} {int(mid)} {int(hi)}" for time, (lo, mid, hi) in zip(times, decisions)]
    Path(path).write_text("\n".join(lines) + "\n")


def eye_plot(raw, setup, times, taken, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    time, data = raw["time"], raw["v(xlane.xrx.data)"]
    start = times[taken[0]]
    reference = times[taken[0]] - UI / 2
    window = time >= start
    folded = ((time[window] - reference) % (2 * UI)) - 0.5 * UI
    figure, axes = plot.subplots(figsize=(6, 3.6), dpi=100)
    order = np.argsort(time[window])
    axes.plot(folded[order] * 1e12, data[window][order], ",", color="tab:blue", alpha=0.6)
    picked = ((times[taken] - reference) % UI)
    for offset in (0, UI):
        axes.axvline((np.median(picked) + offset - 0.5 * UI) * 1e12, color="tab:red", lw=0.8)
    axes.axhline(float(np.mean(raw["v(xlane.xrx.mid)"])), color="grey", lw=0.6)
    axes.set_xlim(-500, 1500)
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("comparator input (V)")
    axes.set_title("received data at the flash input, picked samples in red", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(part.ru_utime + part.ru_stime for part in usage)


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor lane: PRBS7 through pads and channel")
    parser.add_argument("--behavioural", action="store_true", help="behavioural views of the cells")
    parser.add_argument("--words", type=int, default=10, help="words of 32 samples simulated, the first two to lock the phase")
    parser.add_argument("--gain-shift", type=int, default=3)
    parser.add_argument("--clock-delay", type=float, default=float(os.environ.get("SIGNOFF_CLOCK_DELAY_PS") or 0),
                        metavar="PS", help="start the forwarded clock this much later (negative: earlier), ps; "
                        "under signoff, --at clock_delay_ps=PS")
    parser.add_argument("--eye", help="write the eye plot here")
    parser.add_argument("--streams", help="write the flash decisions here, one sample a line")
    parser.add_argument("--sweep", metavar="RAW", help="phase sweep of the data in a lane raw file, then stop")
    options = parser.parse_args(argv)

    if options.sweep:
        raw = spice.read_raw(options.sweep)
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        for tap in (0.1, 0.15, 0.2, 0.25):
            for correction in (0.0, 0.02, 0.04, 0.06, 0.08, 0.1):
                worst = phase_sweep(raw, vdd, tap, correction, options.gain_shift)
                print(f"tap {tap:.2f} correction {correction:.2f} UI: worst margin {worst.min() * 1e12:.0f} ps")
        return 0

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/lane"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vdd_tx = float(os.environ.get("SIGNOFF_VDD_TX", "1.2"))
    seed = int(os.environ.get("SIGNOFF_SEED") or "1")
    clock_delay = options.clock_delay * 1e-12
    params, codes = None, None

    if options.behavioural:
        header = folder / "behavioural_header.spice"
        header.write_text(f".param vdd={vdd} vdd_tx={vdd_tx}\n.temp 27\n")
        netlist = ROOT / "benches/lane/behavioural.spice"
    else:
        try:
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        except KeyError:
            parser.error("run under signoff (SIGNOFF_HEADER and SIGNOFF_NETLIST), or with --behavioural")

        # the block runs that the comparison needs; once the comparators are measured, the logic's
        # calibration on the model's comparators and the lane run beside the clock path's block run
        def calibrated_lane(measured):
            found, failed = calibrate(comparator_offsets(measured), measured["trim_step_v"], seed)
            if any(failed.values()):
                raise spice.SimulationError(f"calibration on the model failed for "
                                            f"{sorted(k for k, v in failed.items() if v)}")
            return found, run_lane(LaneSetup(vdd, vdd_tx, seed, options.words, options.gain_shift, found,
                                             clock_delay), header, netlist, folder)

        params, (codes, setup) = characterise(folder / "blocks", header, netlist, Corner.from_environment(),
                                              after_comparators=calibrated_lane, clock_start=LANE_ORDER)
        for comparator in COMPARATORS:
            print(f"code_{comparator} = {codes[comparator]}")
    if params is None:
        setup = run_lane(LaneSetup(vdd, vdd_tx, seed, options.words, options.gain_shift, codes, clock_delay),
                         header, netlist, folder)
    raw = spice.read_raw(folder / "lane.raw")
    # printed ahead of the analysis, which needs every demux to have captured its comparator's decision
    captured = capture_figures(raw, setup.vdd)
    for name, value in captured.items():
        print(f"{name} = {value:.6g}", flush=True)
    figures, analysis = analyse(raw, setup)
    if params is not None:
        figures.update(comparison_figures(params, setup, codes, raw, analysis, figures["margin_ps"]))
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    write_streams(options.streams or folder / "streams.txt", analysis.times, analysis.decisions,
                  os.environ.get("SIGNOFF_CORNER", "typical"))
    eye_plot(raw, setup, analysis.times, analysis.taken, options.eye or folder / "eye.png")
    return 0


def comparison_figures(params, setup, codes, raw, analysis, margin_ps):
    """The judged pass on the model's own clock path, and beside it the pass on the lane's own
    phase edges with the clock figures of both."""
    figures = {}
    passes = {"model": comparison(params, setup, codes, analysis.times, analysis.phases),
              "lane_edges": comparison(params, setup, codes, analysis.times, analysis.phases, analysis.times)}
    for name, result in passes.items():
        prefix = "model" if name == "model" else "model_on_lane_edges"
        figures[f"{prefix}_margin_ps"] = result.margin * 1e12
        error = abs(result.margin * 1e12 - margin_ps) / margin_ps * 100
        figures["margin_error_pct" if name == "model" else "margin_error_on_lane_edges_pct"] = error
        figures[f"{prefix}_differing_decisions"] = differing(result.received.decisions, analysis.decisions)
    for level in LEVELS:
        figures[f"decision_delay_{level}_ps"] = params["decision_delay_s"][level] * 1e12
        for name, value in zip(("rise", "fall"), params["decision_delay_rise_fall_s"][level]):
            figures[f"decision_delay_{level}_{name}_ps"] = value * 1e12
    spacing, place = clock_figures(raw, setup, analysis.times)
    for phase, lane_value, model_value in zip(PHASES[1:], spacing[1:], params["phase_s"][1:]):
        figures[f"phase_{phase}_ps"] = lane_value * 1e12
        figures[f"phase_{phase}_model_ps"] = (model_value - params["phase_s"][0]) * 1e12
    figures["clock_to_data_ps"] = place * 1e12
    figures["clock_to_data_model_ps"] = params["clock_to_data_s"] * 1e12
    return figures


if __name__ == "__main__":
    sys.exit(main())
