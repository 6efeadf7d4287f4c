import argparse
import json
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .stimulus import UI, EdgeJitter, clock_edges, data_edges, pwl_from_edges, serialiser_lanes

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "benches/channel/channel.spice"
PARENTS = ROOT / "cells/parents"
LEVELS = ("lo", "mid", "hi")
PHASES = ("i", "q", "ib", "qb")
PERIOD = 2 * UI

STEP = 1e-12
RESPONSE = 4e-9
SETTLED = 0.01
LAUNCH = 0.25e-9

# data path pattern, in UI from the start: the victim's lone edges, then one neighbour's
VICTIM_HIGH = (12, 20)
NEIGHBOUR_HIGH = (28, 36)
DATA_BITS = 48

# clock path: reset released before the first edge, and the clock receiver's reference nodes preset
# near where they settle (two short runs find that)
RESET_RELEASE = 0.1e-9
CLOCK_START = 0.0
# The preset aims at the resistive value, about 0.75 mV above where the reference settles at typical.
# Read from 8 ns, what was left of that put the Q phase 0.17 ps early at typical and 0.08 ps at slow
# against a read from 48 ns. From 24 ns on it is 0.05 and 0.015 ps, and the neighbours start after
# the quiet window.
QUIET = (24e-9, 40e-9)
AGGRESSORS = (40e-9, 68e-9)
AGGRESSOR_REPEATS = 3


@dataclass(frozen=True)
class ClockStart:
    """How the clock path's block run starts: reset release, first clock edge, and the release of
    the receiver's reference tie (None: tie held low and the reference preset), then its windows."""
    reset_release: float
    clock_start: float
    hold_release: float | None
    quiet: tuple
    aggressors: tuple


PRESET = ClockStart(RESET_RELEASE, CLOCK_START, None, QUIET, AGGRESSORS)
# The lane's own start-up order: reset released, clock started, reference tie released. The reference
# then settles with a time constant of about 25 ns (30 ns at slow), so the phases are read after 110 ns.
# The lane's comparison pass needs the phases' offsets while it settles.
LANE_ORDER = ClockStart(2e-9, 4e-9, 12e-9, (110e-9, 126e-9), (126e-9, 154e-9))

# comparator searches: one decision a run, the step for the decision delay swinging as the data does
TRIM_CODES = (0, 8)
OFFSET_SPAN = 0.064
OFFSET_RESOLUTION = 0.5e-3
DELAY_SPAN = (-0.1e-9, 0.4e-9)
DELAY_RESOLUTION = 1e-12
SAMPLE_EDGE = 0.42e-9
DECISION_READ = 1.6e-9
COMPARATOR_STOP = 1.7e-9
PHASE_EDGE = 180e-12
COMPARATOR_MAX_STEP = 5e-12
CHECK_STEPS = 8

# estimates: each comparator output drives one demux input, each phase runs 10 ohm and 15 fF of
# wire as in rx_slice, and a divider output drives six demux clocks on 15 fF of wire
OUTPUT_LOAD = 3e-15
PHASE_WIRE = 15e-15
PHASE_WIRE_OHMS = 10
DEMUX_CLOCKS = 24e-15
DIVIDER_WIRE = 15e-15
SPINE_WIRE = 10e-15
CAPACITANCE_LEVELS = (0.2, 0.4, 0.6, 0.8)
FLASH_LEVEL = 0.68
SIMULTANEOUS = 2


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    vdd_tx: float
    temp: float

    @classmethod
    def from_environment(cls, name=None):
        missing = [key for key in ("SIGNOFF_VDD", "SIGNOFF_VDD_TX", "SIGNOFF_TEMP") if key not in os.environ]
        if missing:
            raise CharacteriseError(f"the corner's supplies and temperature are not set: {', '.join(missing)}")
        return cls(name or os.environ.get("SIGNOFF_CORNER", "typical"), float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_VDD_TX"]), float(os.environ["SIGNOFF_TEMP"]))


def as_corner(corner):
    if isinstance(corner, Corner):
        return corner
    if isinstance(corner, str):
        return Corner.from_environment(corner)
    return Corner(**corner)


# netlists

def subckt_ports(*paths):
    """Port names of every subcircuit defined in the files, continuation lines included."""
    ports = {}
    for path in paths:
        lines = Path(path).read_text().splitlines()
        for index, line in enumerate(lines):
            words = line.split()
            if not words or words[0].lower() != ".subckt":
                continue
            names = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                names += following[1:].split()
            ports[words[1].lower()] = [name.lower() for name in names if "=" not in name]
    return ports


def instance(name, cell, nets, library):
    """An X line that connects a cell by port name, so that its port order never matters."""
    if cell not in library:
        raise CharacteriseError(f"{cell} is not defined in the netlists")
    ports = library[cell]
    missing = [port for port in ports if port not in nets]
    unknown = [net for net in nets if net not in ports]
    if missing or unknown:
        raise CharacteriseError(f"{cell} has ports {' '.join(ports)}: no net for {', '.join(missing) or 'none'}, "
                                f"no port for {', '.join(unknown) or 'none'}")
    return f"X{name} {' '.join(str(nets[port]) for port in ports)} {cell}"


def trim_nets(code, high="vdd", low="0", prefix="trim"):
    """Two's-complement trim bits as logic levels, trim5 first."""
    if not -32 <= code <= 31:
        raise CharacteriseError(f"trim code {code} is outside -32 to 31")
    word = code & 0x3F
    return {f"{prefix}{bit}": high if word >> bit & 1 else low for bit in range(6)}


def capacitor(name, node, value):
    return f"Xc{name} {node} 0 cparasitic c={value:.4e}"


def preamble(title, header, netlist, includes=()):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    return lines


# measurements

def settled_level(time, value, start, stop, swing):
    """Mean of value over start to stop, which must stay flat within SETTLED of swing."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise CharacteriseError(f"no samples between {start:.3e} and {stop:.3e} s")
    part = value[window]
    if np.ptp(part) > SETTLED * abs(swing):
        raise CharacteriseError(f"the level moves by {np.ptp(part):.4f} V between {start:.3e} and {stop:.3e} s")
    return float(np.mean(part))


def resample(time, value, start, length=RESPONSE, step=STEP):
    """value from start on a grid of step, start included."""
    count = int(round(length / step)) + 1
    grid = start + np.arange(count) * step
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise CharacteriseError(f"the simulation does not cover {grid[0]:.3e} to {grid[-1]:.3e} s")
    return np.interp(grid, time, value)


def launching_edge(time, value, level, rising, unit=UI):
    """The bench clock edge (a multiple of unit) that launched the one edge of value in this direction."""
    edges = spice.crossing_times(time, value, level, rising)
    if len(edges) != 1:
        kind = "rising" if rising else "falling"
        raise CharacteriseError(f"expected one {kind} edge at the mux output, found {len(edges)}")
    return float(np.floor(edges[0] / unit) * unit)


def edge_response(time, value, launch, start_level, end_level, length=RESPONSE, step=STEP):
    """The response to one edge launched at launch, checked to leave start_level and settle at end_level."""
    response = resample(time, value, launch, length, step)
    swing = end_level - start_level
    if abs(swing) <= 0:
        raise CharacteriseError("the edge has no swing")
    if abs(response[0] - start_level) > SETTLED * abs(swing):
        raise CharacteriseError(f"the response starts at {response[0]:.4f} V, not at {start_level:.4f} V")
    tail = response[-int(round(0.5e-9 / step)):]
    if np.max(np.abs(tail - end_level)) > SETTLED * abs(swing):
        raise CharacteriseError(f"the response does not settle at {end_level:.4f} V within {length:.2e} s")
    return response


def crossing_time(response, fraction, low, high, step=STEP):
    """First time at which a response crosses low + fraction (high - low), in either direction."""
    level = low + fraction * (high - low)
    rising = response[-1] > response[0]
    times = spice.crossing_times(np.arange(len(response)) * step, response, level, rising)
    if not len(times):
        raise CharacteriseError(f"the response never crosses {level:.4f} V")
    return float(times[0])


def edge_times(response, low, high, step=STEP):
    """50 % time and 20-80 % transition time of one edge response."""
    rising = response[-1] > response[0]
    first, last = (0.2, 0.8) if rising else (0.8, 0.2)
    return (crossing_time(response, 0.5, low, high, step),
            crossing_time(response, last, low, high, step) - crossing_time(response, first, low, high, step))


def phase_spacing(edges, start, stop, period=PERIOD):
    """Mean rising crossings of Q, IB and QB after each I edge in start to stop, I at zero.

    Every phase must follow I within one period, in the order Q, IB, QB, each within a quarter
    period of its nominal place.
    """
    missing = [phase for phase in PHASES if phase not in edges]
    if missing:
        raise CharacteriseError(f"no edges of {', '.join(missing)}")
    reference = np.asarray(edges["i"])
    reference = reference[(reference >= start) & (reference < stop)]
    if len(reference) < 3:
        raise CharacteriseError(f"only {len(reference)} I edges between {start:.3e} and {stop:.3e} s")
    table = []
    for time in reference:
        row = [0.0]
        for phase in PHASES[1:]:
            later = np.asarray(edges[phase])
            later = later[(later > time) & (later < time + period)]
            if not len(later):
                raise CharacteriseError(f"no {phase.upper()} edge within a period of the I edge at {time:.4e} s")
            row.append(later[0] - time)
        table.append(row)
    phases = np.mean(table, axis=0)
    nominal = np.arange(4) * period / 4
    if np.any(np.abs(phases - nominal) > period / 8) or np.any(np.diff(phases) <= 0):
        raise CharacteriseError(f"the phases are out of order: {phases * 1e12} ps")
    return phases


def periodic_offset(times, period=PERIOD):
    """Mean place of periodic edges within one period, from the first edge, wrapped into [0, period)."""
    times = np.asarray(times, dtype=float)
    if len(times) < 2:
        raise CharacteriseError("too few edges to place")
    count = np.round((times - times[0]) / period)
    residual = times - count * period - times[0]
    if np.ptp(residual) > period / 4:
        raise CharacteriseError(f"the edges are not periodic: they move by {np.ptp(residual):.3e} s")
    return float((times[0] + np.mean(residual)) % period)


def start_offsets(times, place, settled_from, clock_start, period=PERIOD):
    """Each edge before settled_from as its offset from the settled grid place + n periods, keyed
    by the time of its grid slot after clock_start, as pairs in time order.

    Every slot from the first edge on must hold exactly one edge, within an eighth of a period.
    """
    times = np.asarray(times, dtype=float)
    early = times[times < settled_from]
    if not len(early):
        raise CharacteriseError(f"no edge before {settled_from:.3e} s")
    slot = np.round((early - place) / period)
    if np.any(np.diff(slot) != 1):
        raise CharacteriseError("the starting edges skip or repeat a period")
    grid = place + slot * period
    offset = early - grid
    if np.any(np.abs(offset) > period / 8):
        raise CharacteriseError(f"a starting edge lies {np.max(np.abs(offset)):.3e} s off its settled place")
    return [[float(at), float(value)] for at, value in zip(grid - clock_start, offset)]


def trend_residual(times, quiet, loud, period=PERIOD):
    """The loud window's periodic edges and their residuals from a straight line fitted to the
    quiet window's, which carries the slow settling of the clock path into the loud window."""
    times = np.asarray(times, dtype=float)
    parts = []
    for start, stop in (quiet, loud):
        part = times[(times >= start) & (times < stop)]
        if len(part) < 4:
            raise CharacteriseError(f"only {len(part)} edges between {start:.3e} and {stop:.3e} s")
        parts.append(part)
    origin = parts[0][0]
    index = [np.round((part - origin) / period) for part in parts]
    fit = np.polyfit(index[0], parts[0], 1)
    residual = [part - np.polyval(fit, count) for part, count in zip(parts, index)]
    return parts[1], residual[1], residual[0]


def edge_movement(times, quiet, loud, period=PERIOD):
    """Peak-to-peak movement of periodic edges in the loud window from the trend of the quiet one.

    Returns the loud and the quiet peak-to-peak.
    """
    _, loud_residual, quiet_residual = trend_residual(times, quiet, loud, period)
    if np.ptp(loud_residual) > period / 4:
        raise CharacteriseError(f"the edges jump by {np.ptp(loud_residual):.3e} s")
    return float(np.ptp(loud_residual)), float(np.ptp(quiet_residual))


def crosstalk_timing(times, directions, quiet, loud, period=PERIOD, unit=UI, longest=6 * UI):
    """Delay from an aggressor edge's launch to the phase edge that it moves, and the move per edge.

    directions holds the aggressors' edges, one a UI from zero. Each loud edge is assigned the
    aggressor bit launched a trial delay before it, on a grid of a quarter UI, and the delay whose
    assignment matches the residuals best is kept. Returns the mean delay from the assigned bits'
    launches and the least-squares move per aggressor edge, signed as the aggressor's direction.
    """
    loud_times, residual, _ = trend_residual(times, quiet, loud, period)
    directions = np.asarray(directions, dtype=float)
    best = None
    for trial in np.arange(0.0, longest, unit / 4):
        bit = np.round((loud_times - trial) / unit).astype(int)
        if bit.min() < 0 or bit.max() >= len(directions):
            continue
        pushed = directions[bit]
        score = abs(float(np.dot(residual, pushed)))
        if np.any(pushed) and (best is None or score > best[0] * (1 + 1e-9)):
            best = (score, bit, pushed)
    if best is None:
        raise CharacteriseError("no aggressor edge lies within reach of the loud edges")
    _, bit, pushed = best
    moved = pushed != 0
    shift = float(np.dot(residual, pushed) / np.dot(pushed, pushed))
    steady = loud_times - residual
    return float(np.mean(steady[moved] - bit[moved] * unit)), shift


class Bracket:
    """Bisection on a value at which a decision (True, False or None) changes.

    at_low is the decision expected below the change. None, a comparator that has not decided by
    the read time, stands at the change itself, and the search then checks both sides of it.
    """

    def __init__(self, low, high, resolution, at_low):
        if not high > low:
            raise CharacteriseError(f"empty bracket {low} to {high}")
        self.low, self.high = float(low), float(high)
        self.ends = (self.low, self.high)
        self.resolution = resolution
        self.at_low = at_low
        self.undecided = False

    @property
    def done(self):
        return self.high - self.low <= self.resolution

    @property
    def probe(self):
        return (self.low + self.high) / 2

    def update(self, decision):
        middle = self.probe
        if decision is None:
            self.low = self.high = middle
            self.undecided = True
        elif decision == self.at_low:
            self.low = middle
        else:
            self.high = middle

    def result(self):
        """The change, which must lie inside the first bracket and away from its ends."""
        if self.high - self.ends[0] <= self.resolution or self.ends[1] - self.low <= self.resolution:
            raise CharacteriseError(f"the decision does not change between {self.ends[0]:.6g} and {self.ends[1]:.6g}")
        return self.probe


def search(decide, brackets):
    """Bisect every bracket at once.

    decide(indices, values) gets the open brackets' indices and the value to try for each, and
    returns their decisions.
    """
    rounds = 0
    while not all(bracket.done for bracket in brackets):
        rounds += 1
        if rounds > 64:
            raise CharacteriseError("the bisection does not close")
        indices = [index for index, bracket in enumerate(brackets) if not bracket.done]
        answers = decide(indices, [brackets[index].probe for index in indices])
        if len(answers) != len(indices):
            raise CharacteriseError(f"{len(answers)} decisions for {len(indices)} probes")
        for index, answer in zip(indices, answers):
            brackets[index].update(answer)

    # a comparator that hung at a probe must decide either way a few steps from it
    hung = [index for index, bracket in enumerate(brackets) if bracket.undecided]
    if hung:
        sides = [(brackets[index].low - CHECK_STEPS * brackets[index].resolution,
                  brackets[index].high + CHECK_STEPS * brackets[index].resolution) for index in hung]
        answers = decide(hung + hung, [low for low, _ in sides] + [high for _, high in sides])
        for position, index in enumerate(hung):
            bracket = brackets[index]
            if answers[position] != bracket.at_low or answers[position + len(hung)] == bracket.at_low \
                    or answers[position + len(hung)] is None:
                raise CharacteriseError(f"no clean decision either side of {bracket.probe:.6g}")
    return [bracket.result() for bracket in brackets], rounds


def decision(q, qb, half):
    """True or False where q and qb are complementary at the read time, else None."""
    if (q > half) == (qb > half):
        return None
    return bool(q > half)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# runs

class Runner:
    def __init__(self, folder, header, netlist, corner):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.corner = corner
        for path in (self.header, self.netlist, CHANNEL):
            if not path.is_file():
                raise CharacteriseError(f"{path} does not exist")
        self.parents = {name: PARENTS / f"{name}.spice" for name in ("tx_mux4", "rx_flash", "rx_clock")}
        found = [path for path in self.parents.values() if path.is_file()]
        self.library = subckt_ports(self.netlist, *found)
        self.clock_parent = "rx_clock" in self.library

    def run(self, name, lines):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.spice").write_text("\n".join(lines) + "\n")
        log = spice.run("deck.spice", folder)
        return folder, log


def echoed(log, pattern):
    values = {}
    for line in log.splitlines():
        match = re.match(rf"\s*({pattern})\s*=\s*(\S+)", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise CharacteriseError(f"unreadable figure in '{line.strip()}'") from error
    return values


def flash_nets(data, clock):
    nets = {"in": data, "lo": "lo", "mid": "mid", "hi": "hi", "clk": clock, "vdd": "vdd", "vss": "0"}
    for level in LEVELS:
        nets.update(trim_nets(0, prefix=f"trim_{level}"))
        nets[f"q_{level}"] = f"q_{level}"
        nets[f"qb_{level}"] = f"qb_{level}"
    return nets


def output_loads():
    return [capacitor(f"{kind}_{level}", f"{kind}_{level}", OUTPUT_LOAD) for level in LEVELS for kind in ("q", "qb")]


def load_runs(runner):
    """Input capacitance of one rx_flash at each clock level, its clock's charge, and the taps."""
    corner = runner.corner
    library = runner.library
    common = [
        "Vrx vdd 0 {vdd}",
        instance("ladder", "rx_ladder", {"vdd": "vdd", "vss": "0", "lo": "lo", "mid": "mid", "hi": "hi"}, library),
        *output_loads(),
    ]
    measurements = []
    for state, clock in (("low", 0.0), ("high", corner.vdd)):
        for index, fraction in enumerate(CAPACITANCE_LEVELS):
            measurements += [f"alter vin dc = {fraction * corner.vdd_tx:.4f}", f"alter vclock dc = {clock:.4f}",
                             "ac lin 1 100meg 100meg", "let farads = -imag(i(vin))/(2*pi*100e6)",
                             f"echo \"cap_{state}_{index} = $&farads\""]
    ac = preamble("* rx_flash input capacitance and ladder taps", runner.header, runner.netlist,
                  [runner.parents["rx_flash"]])
    ac += common + [
        "Vin data 0 dc 0 ac 1",
        "Vclock clock 0 dc 0",
        instance("flash", "rx_flash", flash_nets("data", "clock"), library),
        ".control",
        "op",
        *[f"echo \"tap_{level} = $&v({level})\"" for level in LEVELS],
        *measurements,
        ".endc",
        ".end",
    ]
    edge = 3e-9
    tran = preamble("* rx_flash clock charge", runner.header, runner.netlist, [runner.parents["rx_flash"]])
    tran += common + [
        f"Vin data 0 {corner.vdd_tx / 2:.4f}",
        "Vclock clock_source 0 PULSE(0 {vdd} 1n 40p 40p 960p 2n)",
        "Rclock clock_source clock_meter 100",
        "Vmeter clock_meter clock 0",
        instance("flash", "rx_flash", flash_nets("data", "clock"), library),
        ".control",
        "tran 2p 4n",
        f"meas tran charge integ i(vmeter) from={edge - 0.1e-9:.4e} to={edge + 0.6e-9:.4e}",
        "let farads = abs(charge)/" + f"{corner.vdd}",
        "echo \"clock_cap = $&farads\"",
        ".endc",
        ".end",
    ]
    with ThreadPoolExecutor(SIMULTANEOUS) as pool:
        (ac_folder, ac_log), (tran_folder, tran_log) = pool.map(lambda job: runner.run(*job),
                                                                [("flash_input", ac), ("flash_clock", tran)])
    taps = echoed(ac_log, r"tap_\w+")
    caps = echoed(ac_log, r"cap_\w+")
    clock = echoed(tran_log, "clock_cap")
    if sorted(taps) != sorted(f"tap_{level}" for level in LEVELS):
        raise CharacteriseError(f"ladder taps missing from {ac_folder}/ngspice.log")
    if len(caps) != 2 * len(CAPACITANCE_LEVELS):
        raise CharacteriseError(f"{len(caps)} of {2 * len(CAPACITANCE_LEVELS)} capacitances in {ac_folder}/ngspice.log")
    if "clock_cap" not in clock:
        raise CharacteriseError(f"no clock charge in {tran_folder}/ngspice.log")
    values = np.array(list(caps.values()))
    if np.any(values <= 0) or np.any(values > 1e-12):
        raise CharacteriseError(f"implausible flash input capacitance: {values}")
    thresholds = {level: taps[f"tap_{level}"] for level in LEVELS}
    if not 0 < thresholds["lo"] < thresholds["mid"] < thresholds["hi"] < corner.vdd:
        raise CharacteriseError(f"ladder taps out of order: {thresholds}")
    return {"thresholds": thresholds, "flash_input": float(np.mean(values)), "flash_clock": clock["clock_cap"]}


def bench_clocks(corner, suffix, stop, clocks=(("clk250", 4 * UI, 0.0), ("clk500", 2 * UI, 0.0))):
    quiet = EdgeJitter(0.0, stop, 1)
    lines = []
    for name, period, start in clocks:
        times, levels = clock_edges(period, start, stop, quiet)
        lines.append(pwl_from_edges(f"{name}{suffix}", f"{name}{suffix}", times, levels, corner.vdd_tx))
        lines.append(pwl_from_edges(f"{name}b{suffix}", f"{name}b{suffix}", times, 1 - levels, corner.vdd_tx))
    return lines


def serial_sources(corner, suffix, bits):
    lines = []
    for index, stream in enumerate(serialiser_lanes(bits)):
        times, levels = data_edges(stream, LAUNCH, 4 * UI)
        lines.append(pwl_from_edges(f"b{index}{suffix}", f"b{index}{suffix}", times, levels, corner.vdd_tx))
    return lines


def mux4_nets(suffix, output):
    nets = {f"b{index}": f"b{index}{suffix}" for index in range(4)}
    for name in ("clk250", "clk250b", "clk500", "clk500b"):
        nets[name] = f"{name}{suffix}"
    nets.update(y=output, vdd="vdd_tx", vss="0")
    return nets


def driver(library, name, data, core, pad, supply="vdd_tx"):
    return [instance(f"driver_{name}", "tx_driver", {"a": data, "en": supply, "pad": core, "vdd": supply, "vss": "0"},
                     library),
            instance(f"pad_{name}", "pad_esd", {"pad": pad, "core": core, "vdd": supply, "vss": "0"}, library)]


def far_end(library, name, pad, core, load):
    return [instance(f"far_{name}", "pad_esd", {"pad": pad, "core": core, "vdd": "vdd", "vss": "0"}, library),
            capacitor(f"flash_{name}", core, load)]


def data_deck(runner, load):
    corner = runner.corner
    library = runner.library
    stop = DATA_BITS * UI
    victim = np.zeros(DATA_BITS, dtype=int)
    victim[VICTIM_HIGH[0]:VICTIM_HIGH[1]] = 1
    neighbour = np.zeros(DATA_BITS, dtype=int)
    neighbour[NEIGHBOUR_HIGH[0]:NEIGHBOUR_HIGH[1]] = 1
    lines = preamble("* data path edge responses at the flash input, and one neighbour's coupled response",
                     runner.header, runner.netlist, [CHANNEL, runner.parents["tx_mux4"]])
    lines += ["Vtx vdd_tx 0 {vdd_tx}", "Vrx vdd 0 {vdd}"]

    # victim and neighbour a, each from its own mux on its own bench clocks
    for suffix, bits in (("_v", victim), ("_a", neighbour)):
        lines += bench_clocks(corner, suffix, stop)
        lines += serial_sources(corner, suffix, bits)
        lines.append(instance(f"mux{suffix}", "tx_mux4", mux4_nets(suffix, f"mux{suffix}"), library))
    lines += driver(library, "v", "mux_v", "core_v", "pad_v")
    lines += driver(library, "a", "mux_a", "core_a", "pad_a")
    lines += driver(library, "b", "0", "core_b", "pad_b")
    lines.append(instance("channel", "channel", {"a_in": "pad_a", "v_in": "pad_v", "b_in": "pad_b", "a_out": "far_a",
                                                 "v_out": "far_v", "b_out": "far_b", "ref": "0"},
                          subckt_ports(CHANNEL)))

    # receive ends, each with the flash load
    lines += far_end(library, "v", "far_v", "data", load)
    lines += far_end(library, "a", "far_a", "data_a", load)
    lines += far_end(library, "b", "far_b", "data_b", load)
    if "rx_calswitch" in library:
        lines.append(instance("ladder", "rx_ladder", {"vdd": "vdd", "vss": "0", "lo": "lo", "mid": "mid", "hi": "hi"},
                              library))
        lines.append(instance("calswitch", "rx_calswitch", {"data": "data", "lo": "lo", "mid": "mid", "hi": "hi",
                                                            "sel_lo": "0", "sel_mid": "0", "sel_hi": "0",
                                                            "vdd": "vdd", "vss": "0"}, library))
    lines += [
        ".control",
        "set filetype=binary",
        "save v(data) v(mux_v) v(mux_a)",
        f"tran 1p {stop:.4e} 0 5p",
        "write data.raw",
        ".endc",
        ".end",
    ]
    return lines


def measure_data(raw, corner):
    time, data = raw["time"], raw["v(data)"]
    half = corner.vdd_tx / 2
    rise = launching_edge(time, raw["v(mux_v)"], half, True)
    fall = launching_edge(time, raw["v(mux_v)"], half, False)
    neighbour_rise = launching_edge(time, raw["v(mux_a)"], half, True)
    neighbour_fall = launching_edge(time, raw["v(mux_a)"], half, False)
    latency = {round(rise / UI) - VICTIM_HIGH[0], round(fall / UI) - VICTIM_HIGH[1],
               round(neighbour_rise / UI) - NEIGHBOUR_HIGH[0], round(neighbour_fall / UI) - NEIGHBOUR_HIGH[1]}
    if len(latency) != 1:
        raise CharacteriseError(f"the mux outputs' edges do not keep one latency from their bits: {sorted(latency)} UI")
    mux_delay = [float(spice.crossing_times(time, raw["v(mux_a)"], half, rising)[0] - launch)
                 for rising, launch in ((True, neighbour_rise), (False, neighbour_fall))]

    swing = corner.vdd_tx
    low = settled_level(time, data, rise - UI, rise, swing)
    high = settled_level(time, data, fall - UI, fall, swing)
    quiet_before_rise = settled_level(time, data, neighbour_rise - UI, neighbour_rise, swing)
    quiet_before_fall = settled_level(time, data, neighbour_fall - UI, neighbour_fall, swing)
    if not high - low > 0.5 * swing:
        raise CharacteriseError(f"the flash input swings only from {low:.3f} to {high:.3f} V")
    result = {
        "low_v": low,
        "high_v": high,
        "latency_bits": latency.pop(),
        "mux_delay_s": float(np.mean(mux_delay)),
        "rise_response_v": edge_response(time, data, rise, low, high),
        "fall_response_v": edge_response(time, data, fall, high, low),
    }
    for key, launch, before in (("neighbour_rise_v", neighbour_rise, quiet_before_rise),
                                ("neighbour_fall_v", neighbour_fall, quiet_before_fall)):
        deviation = resample(time, data, launch) - before
        tail = deviation[-int(round(0.5e-9 / STEP)):]
        if np.max(np.abs(tail)) > SETTLED * swing:
            raise CharacteriseError(f"{key} does not settle within {RESPONSE:.2e} s")
        result[key] = deviation
    return result


def comparator_nets(level, case, code):
    nets = {"in": f"in_{case}", "ref": f"{level}_{case}", "clk": f"clk_{case}", "q": f"q_{case}",
            "qb": f"qb_{case}", "vdd": "vdd", "vss": "0"}
    if level == "lo":
        nets["clk_matched"] = f"clk_matched_{case}"
    else:
        nets["clk"] = f"clk_matched_{case}"
    nets.update(trim_nets(code))
    return nets


def clock_gate_nets(case):
    """A lo cell that only passes clk_case to a mid or hi comparator, as in rx_flash, its input held off."""
    nets = {"in": "vdd", "ref": "0", "clk": f"clk_{case}", "clk_matched": f"clk_matched_{case}",
            "q": f"gate_q_{case}", "qb": f"gate_qb_{case}", "vdd": "vdd", "vss": "0"}
    nets.update(trim_nets(0))
    return nets


@dataclass
class Case:
    kind: str
    level: str
    code: int = 0


def comparator_cases():
    cases = [Case("offset", level, code) for level in LEVELS for code in TRIM_CODES]
    cases += [Case(kind, level) for level in LEVELS for kind in ("rise", "fall")]
    return cases


@dataclass
class InputStep:
    low: float
    high: float
    slope: float


def received_step(data):
    """The flash input's full swing and its steepest slope, from the data path's edge responses."""
    slope = max(np.max(np.abs(np.diff(data[key]))) for key in ("rise_response_v", "fall_response_v")) / STEP
    return InputStep(data["low_v"], data["high_v"], float(slope))


def step_source(name, node, centre, when, rising, step):
    """A ramp over the data's swing that passes centre at when.

    A decision taken on a full swing resolves earlier than one on a small step around the tap, so
    the delay is measured on the swing that the comparator sees in the lane.
    """
    ramp = (step.high - step.low) / step.slope
    first, last = (step.low, step.high) if rising else (step.high, step.low)
    start = when - abs(centre - first) / step.slope
    return (f"V{name} {node} 0 PWL(0 {first:.5f} {start:.6e} {first:.5f} "
            f"{start + ramp:.6e} {last:.5f})")


def comparator_deck(runner, probes, taps, step):
    """One comparator, ladder, input and clock for each probe: (case, value)."""
    library = runner.library
    lines = preamble("* comparator decisions at their own ladder taps", runner.header, runner.netlist)
    lines.append("Vrx vdd 0 {vdd}")
    for index, (case, value) in enumerate(probes):
        tap = taps[case.level]
        if case.kind == "offset":
            lines.append(f"Vin_{index} source_{index} 0 {value:.6f}")
        else:
            lines.append(step_source(f"in_{index}", f"source_{index}", tap, value, case.kind == "rise", step))
        lines += [
            # input behind the line's 50 ohm and a pad's 200 fF
            f"Rin_{index} source_{index} in_{index} 50",
            capacitor(f"pad_{index}", f"in_{index}", 200e-15),
            # the phase edge of rx_qdiv at the port load takes about 180 ps from rail to rail
            f"Vclock_{index} clock_source_{index} 0 PULSE(0 {{vdd}} {SAMPLE_EDGE - PHASE_EDGE / 2:.4e} "
            f"{PHASE_EDGE:.3e} {PHASE_EDGE:.3e} 1140p 2n)",
            f"Rclock_{index} clock_source_{index} clk_{index} 100",
            instance(f"ladder_{index}", "rx_ladder", {"vdd": "vdd", "vss": "0", "lo": f"lo_{index}",
                                                     "mid": f"mid_{index}", "hi": f"hi_{index}"}, library),
            instance(f"comparator_{index}", f"rx_comparator_{case.level}",
                     comparator_nets(case.level, index, case.code), library),
            capacitor(f"q_{index}", f"q_{index}", OUTPUT_LOAD),
            capacitor(f"qb_{index}", f"qb_{index}", OUTPUT_LOAD),
            # the output latch has no defined state at the operating point, and the one decision
            # of the run must not start from its balance point
            f".ic v(q_{index})=0 v(qb_{index})={runner.corner.vdd}",
        ]
        if case.level != "lo":
            # mid and hi sample through the lo cell's transmission gate, and their delay is taken
            # from clk, the phase, as the lo cell's is
            lines.append(instance(f"clock_gate_{index}", "rx_comparator_lo", clock_gate_nets(index), library))
    saves = []
    for index, (case, _) in enumerate(probes):
        saves += [f"v(q_{index})", f"v(qb_{index})", f"v(in_{index})", f"v(clk_{index})", f"v({case.level}_{index})"]
    lines += [
        ".control",
        "set filetype=binary",
        "save " + " ".join(saves),
        f"tran 1p {COMPARATOR_STOP:.4e} 0 {COMPARATOR_MAX_STEP:.1e}",
        "write comparators.raw",
        ".endc",
        ".end",
    ]
    return lines


class ComparatorSearch:
    """Runs every open case at once and keeps each case's last run for the measurements."""

    def __init__(self, runner, cases, taps, step):
        self.runner = runner
        self.cases = cases
        self.taps = taps
        self.step = step
        self.count = 0
        self.last = {}

    def decide(self, indices, values):
        probes = [(self.cases[index], value) for index, value in zip(indices, values)]
        folder, _ = self.runner.run(f"comparators_{self.count:02d}", comparator_deck(self.runner, probes, self.taps, self.step))
        self.count += 1
        raw = spice.read_raw(folder / "comparators.raw")
        time = raw["time"]
        half = self.runner.corner.vdd / 2
        decisions = []
        for position, (index, value) in enumerate(zip(indices, values)):
            decisions.append(decision(spice.value_at(time, raw[f"v(q_{position})"], DECISION_READ),
                                      spice.value_at(time, raw[f"v(qb_{position})"], DECISION_READ), half))
            self.last[index] = (raw, position, value)
        return decisions

    def tap(self, index):
        raw, position, _ = self.last[index]
        window = (raw["time"] > SAMPLE_EDGE) & (raw["time"] < DECISION_READ)
        return float(np.mean(raw[f"v({self.cases[index].level}_{position})"][window]))

    def delay(self, index, found, threshold):
        """Input crossing of threshold less the clock's 50 % crossing, with the step moved to found.

        The step at the input pin keeps its shape as it moves, so the last run's crossing is shifted
        by the distance from its step time to the found one.
        """
        raw, position, tried = self.last[index]
        time = raw["time"]
        case = self.cases[index]
        clock = spice.crossing_times(time, raw[f"v(clk_{position})"], self.runner.corner.vdd / 2, True)
        crossing = spice.crossing_times(time, raw[f"v(in_{position})"], threshold, case.kind == "rise")
        clock = clock[clock < DECISION_READ]
        crossing = crossing[(crossing > tried - 0.1e-9) & (crossing < tried + 0.1e-9)]
        if len(clock) != 1 or len(crossing) != 1:
            raise CharacteriseError(f"{case.level} {case.kind} step: {len(clock)} clock edges and "
                                    f"{len(crossing)} input crossings near the sampling edge")
        return float(crossing[0] + (found - tried) - clock[0])


def measure_comparators(runner, taps, step):
    cases = comparator_cases()
    brackets = []
    for case in cases:
        if case.kind == "offset":
            brackets.append(Bracket(taps[case.level] - OFFSET_SPAN, taps[case.level] + OFFSET_SPAN,
                                    OFFSET_RESOLUTION, False))
        else:
            brackets.append(Bracket(SAMPLE_EDGE + DELAY_SPAN[0], SAMPLE_EDGE + DELAY_SPAN[1], DELAY_RESOLUTION,
                                    case.kind == "rise"))
    runs = ComparatorSearch(runner, cases, taps, step)
    found, _ = search(runs.decide, brackets)

    offset = {}
    for index, case in enumerate(cases):
        if case.kind == "offset":
            offset[(case.level, case.code)] = found[index] - runs.tap(index)
    delay = {level: [] for level in LEVELS}
    for index, case in enumerate(cases):
        if case.kind != "offset":
            threshold = runs.tap(index) + offset[(case.level, 0)]
            delay[case.level].append(runs.delay(index, found[index], threshold))
    low, high = min(TRIM_CODES), max(TRIM_CODES)
    return {
        "comparator_offset_v": {level: offset[(level, 0)] for level in LEVELS},
        "trim_step_v": {level: (offset[(level, high)] - offset[(level, low)]) / (high - low) for level in LEVELS},
        "decision_delay_s": {level: float(np.mean(delay[level])) for level in LEVELS},
        "decision_delay_split_s": delay,
        "rounds": runs.count,
    }


def aggressor_bits(count, start):
    """Serial bits of both clock neighbours, one a UI, zero before start and then runs of 0011 and 1001.

    Both neighbours carry the same bits, so every edge of theirs is a pair in one direction, and
    the two runs put rising and falling pairs on the even and then the odd bit boundaries.
    """
    bits = np.zeros(count, dtype=int)
    first = int(np.ceil(start / UI))
    pattern = np.concatenate([np.tile([0, 0, 1, 1], AGGRESSOR_REPEATS), np.tile([1, 0, 0, 1], AGGRESSOR_REPEATS)])
    pattern = np.resize(pattern, max(count - first, 0))
    bits[first:first + len(pattern)] = pattern
    return bits


def half_rate_streams(serial):
    """d0 and d1 of a tx_mux2 on bench clk500 that sends serial, bit k in the UI from k.

    The mux shows d1 while clk500 is high and d0 while it is low, each taken at the edge that
    starts its half, so each input changes 250 ps after the edge that follows its own.
    """
    serial = np.asarray(serial, dtype=int)
    pairs = len(serial) // 2 - 1
    d0 = serial[1:2 * pairs + 1:2]
    d1 = serial[2:2 * pairs + 2:2]
    streams = []
    for bits, first in ((d0, LAUNCH), (d1, UI + LAUNCH)):
        times = first + np.arange(pairs) * PERIOD
        streams.append((np.concatenate(([0.0], times)), np.concatenate(([0], bits)).astype(int)))
    return streams


def clock_deck(runner, flash_input, start=PRESET):
    corner = runner.corner
    library = runner.library
    stop = start.aggressors[1]
    includes = [CHANNEL, runner.parents["rx_flash"]] + ([runner.parents["rx_clock"]] if runner.clock_parent else [])
    lines = preamble("* forwarded clock through the channel into the quadrature divider, neighbours quiet then loud",
                     runner.header, runner.netlist, includes)
    lines += ["Vtx vdd_tx 0 {vdd_tx}", "Vrx vdd 0 {vdd}"]

    # transmit: mux replica on the 1 GHz bench clock, neighbours on their own 500 MHz muxes
    lines += bench_clocks(corner, "", stop, clocks=(("clk1g", UI, start.clock_start),))
    lines.append(instance("replica", "tx_mux2", {"d0": "0", "d1": "vdd_tx", "clk": "clk1g", "clkb": "clk1gb",
                                                 "y": "clock_mux", "vdd": "vdd_tx", "vss": "0"}, library))
    lines += driver(library, "c", "clock_mux", "core_c", "pad_c")
    streams = half_rate_streams(aggressor_bits(int(stop / UI) + 4, start.aggressors[0]))
    for suffix in ("_a", "_b"):
        lines += bench_clocks(corner, suffix, stop, clocks=(("clk500", PERIOD, 0.0),))
        for name, (times, bits) in zip(("d0", "d1"), streams):
            lines.append(pwl_from_edges(f"{name}{suffix}", f"{name}{suffix}", times, bits, corner.vdd_tx))
        lines.append(instance(f"mux{suffix}", "tx_mux2", {"d0": f"d0{suffix}", "d1": f"d1{suffix}",
                                                          "clk": f"clk500{suffix}", "clkb": f"clk500b{suffix}",
                                                          "y": f"mux{suffix}", "vdd": "vdd_tx", "vss": "0"}, library))
        lines += driver(library, suffix[1:], f"mux{suffix}", f"core{suffix}", f"pad{suffix}")
    lines.append(instance("channel", "channel", {"a_in": "pad_a", "v_in": "pad_c", "b_in": "pad_b", "a_out": "far_a",
                                                 "v_out": "far_c", "b_out": "far_b", "ref": "0"},
                          subckt_ports(CHANNEL)))
    lines += far_end(library, "a", "far_a", "data_a", flash_input)
    lines += far_end(library, "b", "far_b", "data_b", flash_input)

    # receive: reset released before the first edge, then the reference tie or hold low throughout
    lines.append(pwl_from_edges("rst", "rst", [0.0, start.reset_release], [1, 0], corner.vdd))
    if start.hold_release is None:
        lines.append("Vhold hold 0 0")
    else:
        lines.append(pwl_from_edges("hold", "hold", [0.0, start.hold_release], [1, 0], corner.vdd))
    if runner.clock_parent:
        lines.append(instance("receiver", "rx_clock", {"clock_pad": "far_c", "hold": "hold", "rst": "rst", "ck": "ck",
                                                       "ckb": "ckb", "vdd": "vdd", "vss": "0"}, library))
    else:
        lines.append(instance("far_c", "pad_esd", {"pad": "far_c", "core": "clock", "vdd": "vdd", "vss": "0"}, library))
        lines.append(instance("receiver", "rx_clkrx", {"in": "clock", "hold": "hold", "out": "ck", "outb": "ckb",
                                                       "vdd": "vdd", "vss": "0"}, library))
        lines += [capacitor("spine_ck", "ck", SPINE_WIRE), capacitor("spine_ckb", "ckb", SPINE_WIRE)]
    phases = {phase: f"phase_{phase}" for phase in PHASES}
    lines.append(instance("qdiv", "rx_qdiv", {"ck": "ck", "ckb": "ckb", "rst": "rst",
                                              **{phase: f"{net}_out" for phase, net in phases.items()},
                                              "vdd": "vdd", "vss": "0"}, library))

    # each phase clocks its own flash and one divider behind its wire, as in rx_slice, because a
    # capacitor of the flash's clock charge put the I edge 29 ps late at typical; the flashes sit
    # between the mid and hi taps, so that every comparator resolves
    lines.append(instance("ladder", "rx_ladder", {"vdd": "vdd", "vss": "0", "lo": "lo", "mid": "mid", "hi": "hi"},
                          library))
    lines.append(f"Vflash_in flash_in 0 {FLASH_LEVEL * corner.vdd:.4f}")
    for phase, net in phases.items():
        lines += [f"Xwire_{phase} {net}_out {net} Rparasitic R={PHASE_WIRE_OHMS}",
                  capacitor(f"wire_{phase}", net, PHASE_WIRE)]
        nets = flash_nets("flash_in", net)
        nets.update({f"{kind}_{level}": f"{kind}_{level}_{phase}" for kind in ("q", "qb") for level in LEVELS})
        lines.append(instance(f"flash_{phase}", "rx_flash", nets, library))
        lines += [capacitor(f"{kind}_{level}_{phase}", f"{kind}_{level}_{phase}", OUTPUT_LOAD)
                  for kind in ("q", "qb") for level in LEVELS]
        lines.append(instance(f"divider_{phase}", "rx_div2", {"ck": net, "rst": "rst", "p0": f"{net}_p0",
                                                              "p1": f"{net}_p1", "vdd": "vdd", "vss": "0"}, library))
        if phase in ("i", "ib"):
            lines += [capacitor(f"{phase}_{output}", f"{net}_{output}", DEMUX_CLOCKS + DIVIDER_WIRE)
                      for output in ("p0", "p1")]

    # The receiver's reference (ref) settles near 0.8 of the received mean plus 0.1 of vdd, and its copy
    # at the comparator (refc) at a third of ref plus two thirds of vdd. The pad rests for up to a
    # nanosecond before its first edge, which steps both away from their preset, and over 1 to 3 ns
    # they still carry 0.88 and 0.9 of that step. Two short runs move each preset by the error seen
    # there over that share, and the second takes out what ref's larger step leaves on refc.
    node = "xreceiver.xclkrx." if runner.clock_parent else "xreceiver."
    received = "xreceiver.clock" if runner.clock_parent else "clock"
    if start.hold_release is None:
        lines += [
            ".param preset = {0.4*vdd_tx + 0.1*vdd}",
            ".param preset_divided = {(0.4*vdd_tx + 2.1*vdd)/3}",
            f".ic v({node}ref) = {{preset}} v({node}refc) = {{preset_divided}}",
            ".control",
            "set filetype=binary",
            "option klu reltol=3e-3",
            "tran 2p 12n 0 10p",
            "meas tran supply avg v(vdd) from=0.1n to=0.5n",
            "meas tran tx_supply avg v(vdd_tx) from=0.1n to=0.5n",
            f"meas tran received_mean avg v({received}) from=4n to=12n",
            f"meas tran reference_early avg v({node}ref) from=1n to=3n",
            f"meas tran divided_early avg v({node}refc) from=1n to=3n",
            "let reference_settled = 0.8*received_mean + 0.1*supply",
            "let divided_settled = (reference_settled + 2*supply)/3",
            "let preset_next = 0.4*tx_supply + 0.1*supply - (reference_early - reference_settled)/0.88",
            "let divided_next = (0.4*tx_supply + 2.1*supply)/3 - (divided_early - divided_settled)/0.9",
            "alterparam preset = $&preset_next",
            "alterparam preset_divided = $&divided_next",
            # vectors stay with their run, so the next run takes these as variables
            "set preset_kept = $&preset_next divided_kept = $&divided_next",
            "set reference_kept = $&reference_settled divided_settled_kept = $&divided_settled",
            "reset",
            "option klu reltol=3e-3",
            "tran 2p 3n 0 10p",
            f"meas tran reference_early avg v({node}ref) from=1n to=3n",
            f"meas tran divided_early avg v({node}refc) from=1n to=3n",
            "let preset_next = $preset_kept - (reference_early - $reference_kept)/0.88",
            "let divided_next = $divided_kept - (divided_early - $divided_settled_kept)/0.9",
            "alterparam preset = $&preset_next",
            "alterparam preset_divided = $&divided_next",
            "reset",
            "option klu reltol=3e-3",
        ]
    else:
        lines += [".control", "set filetype=binary", "option klu reltol=3e-3"]
    lines += [
        "save " + " ".join(f"v({net})" for net in phases.values()) + " v(ck) v(data_a) v(data_b)",
        f"tran 2p {stop:.4e} 0 10p",
        "write clock.raw",
        ".endc",
        ".end",
    ]
    return lines


def measure_clock(raw, corner, start=PRESET):
    time = raw["time"]
    half = corner.vdd / 2
    quiet_window, loud_window = start.quiet, start.aggressors
    edges = {phase: spice.crossing_times(time, raw[f"v(phase_{phase})"], half, True) for phase in PHASES}
    phases = phase_spacing(edges, *quiet_window)
    quiet = edges["i"][(edges["i"] >= quiet_window[0]) & (edges["i"] < quiet_window[1])]
    clock_to_data = periodic_offset(quiet)
    for neighbour in ("data_a", "data_b"):
        crossings = spice.all_crossings(time, raw[f"v({neighbour})"], corner.vdd_tx / 2)
        if np.count_nonzero(crossings < loud_window[0]) or np.count_nonzero(crossings >= loud_window[0]) < 8:
            raise CharacteriseError(f"the clock lane's neighbour {neighbour} is not quiet and then busy")
    movement = [edge_movement(edges[phase], quiet_window, loud_window) for phase in PHASES]
    directions = np.diff(aggressor_bits(int(loud_window[1] / UI) + 4, loud_window[0]), prepend=0)
    timing = [crosstalk_timing(edges[phase], directions, quiet_window, loud_window) for phase in PHASES]
    result = {"phase_s": phases, "clock_to_data_s": clock_to_data, "clock_crosstalk_pp_s": movement[0][0],
              "clock_crosstalk_lag_s": timing[0][0],
              "phase_crosstalk_pp_s": [loud for loud, _ in movement],
              "quiet_pp_s": max(quiet for _, quiet in movement),
              "phase_crosstalk_lag_s": [lag for lag, _ in timing],
              "phase_crosstalk_shift_s": [shift for _, shift in timing]}
    # a preset reference starts settled, so only the lane's start-up order gives the start's offsets
    if start.hold_release is not None:
        result["phase_start_s"] = [start_offsets(edges[phase], clock_to_data + phases[index], quiet_window[0],
                                                 start.clock_start) for index, phase in enumerate(PHASES)]
    return result


def characterise(folder, header, netlist, corner, after_comparators=None, clock_start=PRESET):
    """Block simulations at one corner, each in a folder of its own under folder, and the link
    model's parameter set from them.

    after_comparators, if given, runs on the parameters known once the data path and the comparators
    are measured (every key but the clock's), beside the clock path's run, and its result is
    returned with the parameters."""
    corner = as_corner(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds()
    with ThreadPoolExecutor(SIMULTANEOUS + 1) as pool:
        params, details, extra_job = measured(folder, header, netlist, corner, pool, after_comparators, clock_start)
        details["cpu_s"] = cpu_seconds() - start
        (folder / "params.json").write_text(json.dumps(params) + "\n")
        (folder / "details.json").write_text(json.dumps(details, indent=1) + "\n")
        if after_comparators is None:
            return params
        return params, extra_job.result()


def measured(folder, header, netlist, corner, pool, after_comparators, clock_start=PRESET):
    runner = Runner(folder, header, netlist, corner)

    loads = load_runs(runner)
    # two of the four flashes have their clock high at any time, and the mean runs over both states
    flash_input = 4 * loads["flash_input"]

    def clock_path():
        run_folder, _ = runner.run("clock", clock_deck(runner, flash_input, clock_start))
        return measure_clock(spice.read_raw(run_folder / "clock.raw"), corner, clock_start)

    def data_path_and_comparators():
        run_folder, _ = runner.run("data", data_deck(runner, flash_input))
        data = measure_data(spice.read_raw(run_folder / "data.raw"), corner)
        return data, measure_comparators(runner, loads["thresholds"], received_step(data))

    clock_job = pool.submit(clock_path)
    data, comparators = data_path_and_comparators()

    params = {"corner": corner.name, "vdd": corner.vdd, "vdd_tx": corner.vdd_tx, "temp": corner.temp, "step_s": STEP,
              "low_v": data["low_v"], "high_v": data["high_v"], "mux_latency_bits": data["latency_bits"],
              "mux_delay_s": data["mux_delay_s"]}
    for key in ("rise_response_v", "fall_response_v", "neighbour_rise_v", "neighbour_fall_v"):
        params[key] = [round(float(value), 6) for value in data[key]]
    params["thresholds_v"] = loads["thresholds"]
    for key in ("comparator_offset_v", "trim_step_v", "decision_delay_s"):
        params[key] = {level: float(value) for level, value in comparators[key].items()}
    params["decision_delay_rise_fall_s"] = {level: [float(value) for value in values]
                                            for level, values in comparators["decision_delay_split_s"].items()}
    extra_job = pool.submit(after_comparators, dict(params)) if after_comparators else None

    clock = clock_job.result()
    params["phase_s"] = [float(value) for value in clock["phase_s"]]
    params["clock_to_data_s"] = clock["clock_to_data_s"]
    params["clock_crosstalk_pp_s"] = clock["clock_crosstalk_pp_s"]
    params["clock_crosstalk_lag_s"] = clock["clock_crosstalk_lag_s"]
    if "phase_start_s" in clock:
        params["phase_start_s"] = clock["phase_start_s"]
    params["phase_crosstalk_shift_s"] = clock["phase_crosstalk_shift_s"]

    spacing = np.diff(np.append(clock["phase_s"], PERIOD)) - PERIOD / 4
    rise = edge_times(data["rise_response_v"], data["low_v"], data["high_v"])
    fall = edge_times(data["fall_response_v"], data["low_v"], data["high_v"])
    details = {
        "flash_input_f": flash_input,
        "flash_clock_f": loads["flash_clock"],
        "rise_50_s": rise[0], "rise_20_80_s": rise[1],
        "fall_50_s": fall[0], "fall_20_80_s": fall[1],
        "decision_delay_rise_fall_s": comparators["decision_delay_split_s"],
        "comparator_runs": comparators["rounds"],
        "phase_error_s": float(np.max(np.abs(spacing))),
        "phase_crosstalk_pp_s": clock["phase_crosstalk_pp_s"],
        "phase_crosstalk_lag_s": clock["phase_crosstalk_lag_s"],
        "phase_crosstalk_shift_s": clock["phase_crosstalk_shift_s"],
        "clock_quiet_pp_s": clock["quiet_pp_s"],
    }
    return params, details, extra_job


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pecrel.characterise",
                                     description="block simulations at one corner and the link model's parameters")
    parser.add_argument("--out", required=True, help="parameter file to write (JSON)")
    options = parser.parse_args(argv)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError:
        parser.error("run under signoff, or set SIGNOFF_HEADER and SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/characterise"))
    try:
        params = characterise(folder, header, netlist, Corner.from_environment())
    except (CharacteriseError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(json.dumps(params) + "\n")
    details = json.loads((folder / "details.json").read_text())

    print(f"low_v = {params['low_v']:.4f}")
    print(f"high_v = {params['high_v']:.4f}")
    for key in ("rise_50_s", "rise_20_80_s", "fall_50_s", "fall_20_80_s"):
        print(f"{key[:-2]}_ps = {details[key] * 1e12:.1f}")
    for level in LEVELS:
        print(f"threshold_{level}_v = {params['thresholds_v'][level]:.4f}")
        print(f"offset_{level}_mv = {params['comparator_offset_v'][level] * 1e3:.2f}")
        print(f"trim_step_{level}_mv = {params['trim_step_v'][level] * 1e3:.3f}")
        print(f"decision_delay_{level}_ps = {params['decision_delay_s'][level] * 1e12:.1f}")
    for phase, value in zip(PHASES, params["phase_s"]):
        print(f"phase_{phase}_ps = {value * 1e12:.1f}")
    print(f"phase_error_ps = {details['phase_error_s'] * 1e12:.1f}")
    print(f"clock_to_data_ps = {params['clock_to_data_s'] * 1e12:.1f}")
    print(f"clock_crosstalk_pp_ps = {params['clock_crosstalk_pp_s'] * 1e12:.2f}")
    for phase, value in zip(PHASES[1:], details["phase_crosstalk_pp_s"][1:]):
        print(f"clock_crosstalk_{phase}_pp_ps = {value * 1e12:.2f}")
    for phase, lag, shift in zip(PHASES, details["phase_crosstalk_lag_s"], details["phase_crosstalk_shift_s"]):
        print(f"clock_crosstalk_{phase}_lag_ps = {lag * 1e12:.1f}")
        print(f"clock_crosstalk_{phase}_shift_ps = {shift * 1e12:.2f}")
    print(f"mux_delay_ps = {params['mux_delay_s'] * 1e12:.1f}")
    print(f"cpu_s = {details['cpu_s']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
