import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import pad_channel
from .prbs import prbs7
from .recovery import EDGE_CORRECTION, SAMPLES_PER_WORD, PhaseRecovery, signed_levels
from .rx_deskew import MARKER, find_marker
from .rx_flash import LEVELS, Flash
from .rx_qdiv import PERIOD, PHASES, sampling_edges, starting_offsets
from .tx_driver import UI, Coupling, Driver, launch_times

CORNERS = {
    "typical": {"vdd": 1.2, "vdd_tx": 1.2, "temp": 27},
    "slow": {"vdd": 1.14, "vdd_tx": 1.26, "temp": 125},
    "fast": {"vdd": 1.26, "vdd_tx": 1.14, "temp": -40},
}
RESPONSES = ("rise_response_v", "fall_response_v", "neighbour_rise_v", "neighbour_fall_v")
NUMBERS = ("vdd", "vdd_tx", "temp", "step_s", "low_v", "high_v", "clock_to_data_s", "clock_crosstalk_pp_s")
BY_LEVEL = ("thresholds_v", "comparator_offset_v", "trim_step_v", "decision_delay_s")

GAIN_SHIFT = 3
TRAINING_WORDS = 1024
WORD_BITS = SAMPLES_PER_WORD // 2

# built-in comparators and taps, for runs without block simulations
BUILTIN_TAPS = {"lo": 0.15, "mid": 0.5, "hi": 0.85}
BUILTIN_OFFSET = {"lo": 6e-3, "mid": -4e-3, "hi": 8e-3}
BUILTIN_TRIM_STEP = 2e-3
BUILTIN_DECISION_DELAY = 25e-12


class ParameterError(ValueError):
    pass


def validate(params):
    """The parameter file's keys, types and shapes, checked before any run."""
    if not isinstance(params, dict):
        raise ParameterError("the parameters must be a JSON object")
    missing = [key for key in ("corner", "phase_s", *NUMBERS, *RESPONSES, *BY_LEVEL) if key not in params]
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")
    for key in NUMBERS:
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{key} must be a finite number, got {value!r}")
    for key in BY_LEVEL:
        table = params[key]
        if not isinstance(table, dict) or sorted(table) != sorted(LEVELS):
            raise ParameterError(f"{key} must give lo, mid and hi")
        for level in LEVELS:
            if isinstance(table[level], bool) or not isinstance(table[level], (int, float)) \
                    or not math.isfinite(table[level]):
                raise ParameterError(f"{key}.{level} must be a finite number")
    for key in RESPONSES:
        values = np.asarray(params[key], dtype=float) if isinstance(params[key], list) else None
        if values is None or values.ndim != 1 or len(values) < 100 or not np.all(np.isfinite(values)):
            raise ParameterError(f"{key} must be a list of at least 100 finite voltages")
    phases = params["phase_s"]
    if not isinstance(phases, list) or len(phases) != 4 or not all(isinstance(t, (int, float)) for t in phases):
        raise ParameterError("phase_s must list the four phases I Q IB QB")
    if np.any(np.diff(phases) <= 0) or phases[3] - phases[0] >= PERIOD:
        raise ParameterError(f"phase_s must rise within one period, got {phases}")
    if not 0 < params["step_s"] <= 10e-12:
        raise ParameterError(f"step_s must lie in (0, 10 ps], got {params['step_s']}")
    if not params["high_v"] > params["low_v"]:
        raise ParameterError("high_v must lie above low_v")
    taps = params["thresholds_v"]
    if not taps["lo"] < taps["mid"] < taps["hi"]:
        raise ParameterError(f"thresholds {taps} must rise from lo to hi")
    for level in LEVELS:
        if not params["trim_step_v"][level] > 0:
            raise ParameterError(f"trim_step_v.{level} must be positive")
    if "decision_delay_rise_fall_s" in params:
        split = params["decision_delay_rise_fall_s"]
        if not isinstance(split, dict) or sorted(split) != sorted(LEVELS) or not all(
                isinstance(pair, list) and len(pair) == 2 and all(
                    isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                    for value in pair) for pair in split.values()):
            raise ParameterError("decision_delay_rise_fall_s must give lo, mid and hi a rising and a falling delay")
    if "phase_start_s" in params:
        validate_start(params["phase_start_s"])
    if "phase_crosstalk_shift_s" in params:
        shifts = params["phase_crosstalk_shift_s"]
        if not isinstance(shifts, list) or len(shifts) != len(PHASES) or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                for value in shifts):
            raise ParameterError("phase_crosstalk_shift_s must give a finite move for each of I Q IB QB")
        if max(abs(value) for value in shifts) > PERIOD / 16:
            raise ParameterError(f"phase_crosstalk_shift_s {shifts} moves an edge by more than a sixteenth of a period")
    return params


def validate_start(table):
    """Four lists, I Q IB QB, of pairs of a time after the clock's start and an edge's offset."""
    if not isinstance(table, list) or len(table) != len(PHASES):
        raise ParameterError("phase_start_s must give I, Q, IB and QB")
    for phase, pairs in zip(PHASES, table):
        try:
            values = np.asarray(pairs, dtype=float)
        except (TypeError, ValueError) as error:
            raise ParameterError(f"phase_start_s of {phase} must hold pairs of numbers") from error
        if values.ndim != 2 or values.shape[1] != 2 or not len(values) or not np.all(np.isfinite(values)):
            raise ParameterError(f"phase_start_s of {phase} must hold pairs of finite numbers")
        if np.any(np.diff(values[:, 0]) <= 0):
            raise ParameterError(f"phase_start_s of {phase} must rise in time")
        if np.any(np.abs(values[:, 1]) > PERIOD / 8):
            raise ParameterError(f"phase_start_s of {phase} moves an edge by more than an eighth of a period")


def load_parameters(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise ParameterError(f"no parameter file at {path}") from error
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from error
    return validate(params)


def builtin_parameters(corner="typical", chan=None, launch=pad_channel.LAUNCH_DELAY):
    """A parameter set from a channel alone: a linear 50 ohm driver, ideal phases and the taps' targets.

    Without a channel the project's channel model is swept.
    """
    if corner not in CORNERS:
        raise ParameterError(f"unknown corner {corner}")
    supply = CORNERS[corner]
    if chan is None:
        chan = pad_channel.from_channel_model()
    params = {"corner": corner, **supply, "step_s": pad_channel.STEP}
    params.update(pad_channel.responses(chan, supply["vdd_tx"], launch=launch))
    params["thresholds_v"] = {level: share * supply["vdd"] for level, share in BUILTIN_TAPS.items()}
    params["comparator_offset_v"] = dict(BUILTIN_OFFSET)
    params["trim_step_v"] = {level: BUILTIN_TRIM_STEP for level in LEVELS}
    params["decision_delay_s"] = {level: BUILTIN_DECISION_DELAY for level in LEVELS}
    params["phase_s"] = [0.0, 0.5 * UI, 1.0 * UI, 1.5 * UI]

    # forwarded clock path matched to the data path, so the I edge meets a data crossing
    rise = np.asarray(params["rise_response_v"])
    middle = (params["low_v"] + params["high_v"]) / 2
    crossing = np.argmax(rise > middle) * pad_channel.STEP
    params["clock_to_data_s"] = float(crossing)

    # each clock edge moved by both neighbours' largest coupled voltage over the clock's own slope
    slope = np.max(np.diff(rise)) / pad_channel.STEP
    coupled = max(np.max(np.abs(params["neighbour_rise_v"])), np.max(np.abs(params["neighbour_fall_v"])))
    params["clock_crosstalk_pp_s"] = float(2 * 2 * coupled / slope)
    return validate(params)


@dataclass
class Impairments:
    random_rms: float = 15e-12
    deterministic_pp: float = 50e-12
    noise_rms: float = 5e-3
    sinusoid_pp: float = 0.0
    sinusoid_hz: float = 0.0
    clock_crosstalk: bool = True
    neighbours: bool = True

    def quiet(self):
        return replace(self, random_rms=0.0, deterministic_pp=0.0, noise_rms=0.0, sinusoid_pp=0.0)


@dataclass
class Lane:
    """What one lane sent: its bits and their launch instants."""
    bits: np.ndarray
    launches: np.ndarray


@dataclass
class Received:
    edges: np.ndarray
    levels: np.ndarray
    bits: np.ndarray
    taken: np.ndarray
    recovery: PhaseRecovery
    decisions: np.ndarray = None

    @property
    def written(self):
        return np.array([entry[3] for entry in self.recovery.history], dtype=int)


class Link:
    """One receive lane's comparators, phases and recovery on the responses of a parameter set."""

    def __init__(self, params, impairments=None, gain_shift=GAIN_SHIFT, correction=EDGE_CORRECTION,
                 seed=1, codes=None):
        self.params = validate(params)
        self.impairments = impairments or Impairments()
        self.gain_shift = gain_shift
        self.correction = correction
        self.seed = seed
        step = params["step_s"]
        self.driver = Driver(params["rise_response_v"], params["fall_response_v"], step,
                             params["low_v"], params["high_v"])
        self.coupling = Coupling(params["neighbour_rise_v"], params["neighbour_fall_v"], step)
        self.flash = Flash(params["thresholds_v"], params["comparator_offset_v"], params["trim_step_v"], codes)
        # calibration always sees the input noise, even for a run that leaves it out afterwards
        if codes is None:
            self.flash.calibrate(self.impairments.noise_rms or 5e-3, np.random.default_rng([seed, 1]))
        self.delays = np.array([params["decision_delay_s"][level] for level in LEVELS])
        # rising and falling inputs resolve after different delays; without the split both take the mean
        split = params.get("decision_delay_rise_fall_s")
        self.rise_fall = np.array([split[level] if split else [delay, delay]
                                   for level, delay in zip(LEVELS, self.delays)])
        self.simulated_ui = 0
        self.worker_cpu_s = 0.0
        self.mid = params["thresholds_v"]["mid"]

    def launches(self, count, rng, skew=0.0, drift=0.0, drift_from=0, quiet=False):
        impairments = self.impairments.quiet() if quiet else self.impairments
        return launch_times(count, skew * UI, deterministic_pp=impairments.deterministic_pp,
                            random_rms=impairments.random_rms, sinusoid_pp=impairments.sinusoid_pp,
                            sinusoid_hz=impairments.sinusoid_hz, drift=drift, drift_from=drift_from, rng=rng)

    def edges(self, count, offset=0.0, clock_neighbours=None):
        shifts = crosstalk_shifts(self.params) if self.impairments.clock_crosstalk else None
        return sampling_edges(count, self.params["phase_s"], self.params["clock_to_data_s"] + offset,
                              clock_neighbours, shifts)

    def wave(self, times, lane, neighbours=()):
        voltage = self.driver.wave(times, lane.launches, lane.bits)
        if self.impairments.neighbours:
            for neighbour in neighbours:
                voltage = voltage + self.coupling.wave(times, neighbour.launches, neighbour.bits)
        return voltage

    def receive(self, lane, edges, neighbours=(), rng=None, first_phase=0):
        """Flash samples at each phase edge plus each comparator's decision delay, then the recovery.

        A comparator takes a rising input at its rising delay and a falling one at its falling delay,
        the direction read from the input between the two. The edges run I Q IB QB in time order from
        first_phase."""
        waves = {}
        for delay in np.unique(self.rise_fall):
            waves[delay] = self.wave(edges + delay, lane, neighbours)
        columns = []
        for rise, fall in self.rise_fall:
            early, late = min(rise, fall), max(rise, fall)
            rising = waves[late] > waves[early]
            columns.append(np.where(rising, waves[rise], waves[fall]))
        voltages = np.stack(columns, axis=1)
        phase = (np.arange(len(edges)) + first_phase) % 4
        decisions = self.flash.decide(voltages, phase, self.impairments.noise_rms, rng)
        levels = signed_levels(decisions[:, 0], decisions[:, 1], decisions[:, 2])
        recovery = PhaseRecovery(self.gain_shift, correction=self.correction)
        bits, taken = recovery.run(levels)
        self.simulated_ui += len(edges) // 2
        return Received(edges, levels, bits, taken, recovery, decisions)

    def crossings(self, lane, neighbours=(), level=None, window=150e-12, rounds=9):
        """Times at which the data crosses the mid tap, one per edge that crosses it, found by bisection.

        At the mid tap each crossing is moved by its direction's decision delay less the mean one, so
        that it stands where picks at the mean delay see it."""
        level = self.mid if level is None else level
        step = self.params["step_s"]
        rise = np.asarray(self.params["rise_response_v"])
        fall = np.asarray(self.params["fall_response_v"])
        nominal = {1: np.argmax(rise > level) * step, -1: np.argmax(fall < level) * step}
        bits = np.asarray(lane.bits, dtype=np.int8)
        direction = np.diff(bits)
        index = np.flatnonzero(direction) + 1
        sign = direction[index - 1]
        centre = lane.launches[index] + np.where(sign > 0, nominal[1], nominal[-1])
        early, late = centre - window, centre + window
        low_side = (self.wave(early, lane, neighbours) - level) * sign
        high_side = (self.wave(late, lane, neighbours) - level) * sign
        found = (low_side < 0) & (high_side > 0)
        early, late, sign = early[found], late[found], sign[found]
        low_side, high_side = low_side[found], high_side[found]
        for _ in range(rounds):
            middle = (early + late) / 2
            value = (self.wave(middle, lane, neighbours) - level) * sign
            below = value < 0
            early = np.where(below, middle, early)
            late = np.where(below, late, middle)
            low_side = np.where(below, value, low_side)
            high_side = np.where(below, high_side, value)
        times = early + (late - early) * (-low_side) / (high_side - low_side)
        slopes = (high_side - low_side) / (late - early)
        # at the mid tap, each crossing as the mid comparator sees it against its mean delay
        if level == self.mid:
            rise, fall = self.rise_fall[LEVELS.index("mid")]
            times = times - np.where(sign > 0, rise, fall) + (rise + fall) / 2
        order = np.argsort(times)
        return times[order], slopes[order]

    def picked_times(self, received):
        return received.edges[received.taken] + self.delays[LEVELS.index("mid")]

    def margins(self, received, crossing_times, first_sample=0):
        """Distance from each picked sample (from first_sample on) to the crossing before and after it."""
        keep = received.taken >= first_sample
        picked = self.picked_times(received)[keep]
        position = np.clip(np.searchsorted(crossing_times, picked), 1, len(crossing_times) - 1)
        before = picked - crossing_times[position - 1]
        after = crossing_times[position] - picked
        return before, after, position


def nearest(before, after):
    return np.minimum(np.abs(before), np.abs(after))


def prbs_stream(count, phase):
    return np.resize(np.roll(prbs7(127), -phase), count)


def framed(payload_bits, lane_index, training_words=TRAINING_WORDS):
    """Training pattern, marker and PRBS7 payload of one lane; the payload's first index."""
    training = prbs_stream(training_words * WORD_BITS, 37 * lane_index + 5)
    payload = prbs_stream(payload_bits, 11 * lane_index)
    bits = np.concatenate([training, MARKER, payload]).astype(np.uint8)
    return bits, len(training) + len(MARKER)


def check_payload(received_bits, sent_bits, payload_start, marker_at=None):
    """Errors and bits compared between the bits after the received marker and the sent payload."""
    if marker_at is None:
        marker_at = find_marker(received_bits, start=max(payload_start - len(MARKER) - 64, 0))
    if marker_at < 0:
        return None
    received_payload = received_bits[marker_at + len(MARKER):]
    sent_payload = sent_bits[payload_start:]
    count = min(len(received_payload), len(sent_payload))
    return int(np.count_nonzero(received_payload[:count] != sent_payload[:count])), count


def code_table(codes):
    """Trim codes as phases by levels, from a table or from names such as i_lo and qb_hi."""
    if isinstance(codes, dict):
        missing = [f"{phase}_{level}" for phase in PHASES for level in LEVELS if f"{phase}_{level}" not in codes]
        if missing:
            raise ParameterError(f"trim codes missing for {', '.join(missing)}")
        codes = [[codes[f"{phase}_{level}"] for level in LEVELS] for phase in PHASES]
    table = np.asarray(codes)
    if table.shape != (len(PHASES), len(LEVELS)) or not np.issubdtype(table.dtype, np.integer):
        raise ParameterError(f"trim codes must be integers, four phases by three levels, got {table.shape}")
    if table.min() < -32 or table.max() > 31:
        raise ParameterError("trim codes must lie in -32..31")
    return table.astype(int)


def crosstalk_shifts(params):
    """Move of each phase I Q IB QB for one rising edge of a clock-lane neighbour, as the clock
    path's block run measured it, or a quarter of the I edge's peak-to-peak for every phase."""
    if "phase_crosstalk_shift_s" in params:
        return [float(value) for value in params["phase_crosstalk_shift_s"]]
    return [params["clock_crosstalk_pp_s"] / 4] * len(PHASES)


def own_edges(params, count, first_phase, period_index, clock_neighbours=None, delay=0.0, clock_start=None):
    """The parameter set's phase edges for count samples from first_phase of one period on.

    The period starts with the I edge at the clock-to-data delay plus delay and period_index periods.
    clock_neighbours holds the clock lane's two neighbours' bits on the samples' grid (bit k beside
    samples 2k and 2k + 1 from that I edge), or None for a clock without crosstalk. With clock_start,
    the time of the forwarded clock's first edge before delay, each edge also takes its phase's
    offset while the clock path settles, where the parameters hold one.
    """
    if not 0 <= first_phase < len(PHASES):
        raise ValueError(f"first phase {first_phase} is not one of I Q IB QB")
    shifts = crosstalk_shifts(params) if clock_neighbours is not None else None
    start = params["clock_to_data_s"] + delay + period_index * PERIOD
    edges = sampling_edges(count + first_phase, params["phase_s"], start, clock_neighbours, shifts)
    if clock_start is not None and "phase_start_s" in params:
        settled = sampling_edges(count + first_phase, params["phase_s"], start)
        edges = edges + starting_offsets(settled - clock_start - delay, params["phase_start_s"])
    return edges[first_phase:]


@dataclass
class Comparison:
    margin: float
    received: Received
    picked: np.ndarray


def comparison_pass(params, lane, edges, codes, *, neighbours=(), first_phase=0, gain_shift=GAIN_SHIFT,
                    correction=EDGE_CORRECTION, skip_words=2):
    """The parameter set's flash and recovery on given sampling edges, with random jitter,
    deterministic jitter and noise off, and the worst sampling margin (s) of the bits taken from
    skip_words on.

    lane holds the sent bits and their launch instants with the bench's own edge jitter, and
    neighbours the data neighbours' lanes. edges are the phase clock edges in time order from
    first_phase.
    """
    sent_bits = np.asarray(lane.bits, dtype=np.uint8)
    launches = np.asarray(lane.launches, dtype=float)
    if sent_bits.ndim != 1 or launches.shape != sent_bits.shape or len(sent_bits) < 4 * SAMPLES_PER_WORD:
        raise ValueError("sent bits and their launch instants must be two equal runs of at least 128")
    if np.any(np.diff(launches) <= 0):
        raise ValueError("launch instants must rise")
    edges = np.asarray(edges, dtype=float)
    edges = edges[:len(edges) // SAMPLES_PER_WORD * SAMPLES_PER_WORD]
    if np.any(np.diff(edges) <= 0):
        raise ValueError("sample instants must rise")
    if len(edges) <= skip_words * SAMPLES_PER_WORD:
        raise ValueError(f"{len(edges)} samples leave nothing to compare after {skip_words} words")
    quiet = Impairments(random_rms=0.0, deterministic_pp=0.0, noise_rms=0.0)
    link = Link(params, quiet, gain_shift, correction, codes=code_table(codes))
    lane = Lane(sent_bits, launches)
    received = link.receive(lane, edges, neighbours, first_phase=first_phase)
    crossings, _ = link.crossings(lane, neighbours)
    if len(crossings) < 2:
        raise ValueError("the data never crosses the mid tap")
    before, after, _ = link.margins(received, crossings, first_sample=skip_words * SAMPLES_PER_WORD)
    if not len(before):
        raise ValueError("no bit was taken after the skipped words")
    return Comparison(float(nearest(before, after).min()), received, link.picked_times(received))
