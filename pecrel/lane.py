import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import spice
from .calibrate import calibrate
from .link import EDGE_CORRECTION, comparison_margin
from .characterise import Corner, characterise
from .prbs import align, prbs7, random_bits
from .recovery import PhaseRecovery, SAMPLES_PER_WORD, signed_levels
from .stimulus import UI, EdgeJitter, clock_edges, data_edges, pwl_from_edges, serialiser_lanes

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


class LaneSetup:
    def __init__(self, vdd, vdd_tx, seed, words, gain_shift, codes=None):
        self.codes = codes or {comparator: 0 for comparator in COMPARATORS}
        self.vdd = vdd
        self.vdd_tx = vdd_tx
        self.seed = seed
        self.words = words
        self.gain_shift = gain_shift
        self.stop = CLOCK_START + (words + 1) * SAMPLES_PER_WORD / 2 * UI
        bits = int(self.stop / UI) + 8
        self.pattern = prbs7(127)
        self.sent = np.resize(self.pattern, bits)


def sources(setup):
    rng = np.random.default_rng(setup.seed)
    jitter = EdgeJitter(EDGE_JITTER, setup.stop, setup.seed)
    lines = []

    # transmit bench clocks, coherent, with seeded edge jitter
    for name, period, start in (("clk250", 4 * UI, 0.0), ("clk500", 2 * UI, 0.0), ("clk1g", UI, CLOCK_START)):
        times, levels = clock_edges(period, start, setup.stop, jitter)
        if name == "clk1g":
            # one whole cycle while the divider is held in reset sets the replica's latches
            times = np.concatenate(([0.0], PRESET_CYCLE, times[1:]))
            levels = np.concatenate(([0, 1, 0], levels[1:]))
        lines.append(pwl_from_edges(name, name, times, levels, setup.vdd_tx))
        lines.append(pwl_from_edges(name + "b", name + "b", times, 1 - levels, setup.vdd_tx))

    # serialiser outputs, launched after each 250 MHz edge
    for index, stream in enumerate(serialiser_lanes(setup.sent)):
        times, levels = data_edges(stream, LAUNCH, 4 * UI, jitter)
        lines.append(pwl_from_edges(f"b{index}", f"b{index}", times, levels, setup.vdd_tx))

    # neighbours on their own seeded patterns
    count = len(setup.sent)
    neighbours = (("neighbour_a_in", 1), ("neighbour_b_in", 2), ("clock_neighbour_a_in", 3), ("clock_neighbour_b_in", 4))
    for name, offset_seed in neighbours:
        seed = setup.seed * 7 + offset_seed
        offset = rng.uniform(0, UI)
        times, levels = data_edges(random_bits(count, seed), offset, UI)
        lines.append(pwl_from_edges(name, name, times, levels, setup.vdd_tx))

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
        "option klu reltol=3e-3 rshunt=1e12",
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


def read_flash(raw, vdd):
    """Flash decisions (lo, mid, hi) read from the demux outputs, with the time of the edge that sampled each."""
    time = raw["time"]
    half = vdd / 2
    records = []
    edges = {phase: rising(raw, f"v(xlane.xrx.phase_{phase})", half) for phase in PHASES}
    for phase, sampling in edges.items():
        if len(sampling) < 4:
            raise spice.SimulationError(f"phase {phase} has {len(sampling)} edges")
    # the stream starts once every phase runs, so that an edge at the reset release is left out
    running = max(sampling[0] for sampling in edges.values())
    for phase in PHASES:
        sampling = edges[phase][edges[phase] >= running]
        for word_half in (0, 1):
            captures = rising(raw, f"v(xlane.xrx.{CAPTURE[phase]}{word_half})", half)
            for capture in captures:
                earlier = sampling[sampling < capture]
                if not len(earlier) or capture + 1.5e-9 > time[-1]:
                    continue
                read = [spice.value_at(time, raw[f"v(xlane.xrx.{phase}_{level}{word_half})"], capture + 1.5e-9) > half
                        for level in LEVELS]
                records.append((earlier[-1], *read))
    records.sort()
    table = np.array(records, dtype=float)
    spacing = np.diff(table[:, 0])
    if len(table) < 2 * SAMPLES_PER_WORD or spacing.min() < 0.3 * UI or spacing.max() > 0.7 * UI:
        raise spice.SimulationError(
            f"sample stream is not 2x: {len(table)} samples, spacing {spacing.min():.3e} to {spacing.max():.3e} s")
    return table[:, 0], table[:, 1:].astype(bool)


def samples(raw, vdd):
    times, decisions = read_flash(raw, vdd)
    return times, signed_levels(decisions[:, 0], decisions[:, 1], decisions[:, 2])


def contradictions(raw, times, decisions, delays=None, threshold=CONTRADICTION, window=APERTURE):
    """Flash decisions that disagree with the input by more than threshold all through their aperture.

    Each comparator samples its decision delay after the phase clock's 50 % crossing (from the
    characterisation at the same corner), and the aperture spans window around that instant, so that
    a decision taken on a fast edge near its tap is not counted against the input a few ps away.
    """
    delays = delays or {level: 0.0 for level in LEVELS}
    time, data = raw["time"], raw[DATA_NODE]
    count = 0
    for column, level in enumerate(LEVELS):
        instants = np.asarray(times)[:, None] + delays[level] + np.linspace(-window / 2, window / 2, 5)[None, :]
        above = np.interp(instants, time, data - raw[f"v(xlane.xrx.{level})"])
        sign = np.where(np.asarray(decisions)[:, column], 1.0, -1.0)[:, None]
        count += int(np.count_nonzero(np.all(sign * above < -threshold, axis=1)))
    return count


def static_currents(raw):
    """Supply currents at the first point, the operating point with every clock stopped."""
    return {supply: -float(raw[f"i(v{supply})"][0]) for supply in SUPPLIES}


def margin(times, raw, taken, delay=0.0):
    """Worst time from a picked sample to the nearer crossing of the data at the mid threshold.

    The mid comparator takes its input delay after the phase clock's 50 % crossing (its decision
    delay from the characterisation at the same corner), so the picked instant is moved by it, as
    the model's margin is.
    """
    level = float(np.mean(raw["v(xlane.xrx.mid)"]))
    edges = spice.all_crossings(raw["time"], raw["v(xlane.xrx.data)"], level)
    if not len(edges):
        raise spice.SimulationError("the received data never crosses the mid threshold")
    picked = times[taken] + delay
    position = np.clip(np.searchsorted(edges, picked), 1, len(edges) - 1)
    nearest = np.minimum(np.abs(picked - edges[position - 1]), np.abs(edges[position] - picked))
    return float(nearest.min())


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


def analyse(raw, setup, delays=None):
    times, decisions = read_flash(raw, setup.vdd)
    levels = signed_levels(decisions[:, 0], decisions[:, 1], decisions[:, 2])
    recovery = PhaseRecovery(setup.gain_shift, correction=EDGE_CORRECTION)
    bits, taken = recovery.run(levels)
    first_word = SKIP_WORDS
    keep = taken >= first_word * SAMPLES_PER_WORD
    bits, taken = bits[keep], taken[keep]
    if len(bits) < 127:
        raise spice.SimulationError(f"only {len(bits)} bits recovered after the preamble")
    shift, errors = align(bits, setup.pattern)
    worst = margin(times, raw, taken, delays["mid"] if delays else 0.0)
    start, stop = times[taken[0]], times[taken[-1]]
    joules = energy(raw, start, stop, setup.vdd, setup.vdd_tx)
    figures = {
        "errors": errors,
        "bits": len(bits),
        "margin_ps": worst * 1e12,
        "energy_pj_per_bit": joules / len(bits) * 1e12,
        "contradictions": contradictions(raw, times, decisions, delays),
    }
    for supply, current in static_currents(raw).items():
        figures[f"static_{supply}_ua"] = current * 1e6
    return figures, (times, levels, bits, taken, recovery, decisions)


def half_crossing(response, low, high, step):
    """Time at which an edge response first passes halfway between its levels."""
    response = np.asarray(response, dtype=float)
    above = (response - (low + high) / 2) * np.sign(response[-1] - response[0]) >= 0
    if not above.any() or above[0]:
        raise spice.SimulationError("an edge response never passes its midpoint")
    index = int(np.argmax(above))
    before, after = response[index - 1], response[index]
    return (index - 1 + ((low + high) / 2 - before) / (after - before)) * step


def launch_latency(sent, launches, crossings, rise_delay, fall_delay, longest=16):
    """Bits between a bit's index and its launching edge, chosen so that the predicted edges meet the received ones."""
    sent = np.asarray(sent, dtype=int)
    changes = np.flatnonzero(np.diff(sent)) + 1
    delays = np.where(sent[changes] > 0, rise_delay, fall_delay)
    best, best_error = None, np.inf
    for latency in range(longest):
        index = changes + latency
        keep = index < len(launches)
        predicted = launches[index[keep]] + delays[keep]
        predicted = predicted[(predicted > crossings[0]) & (predicted < crossings[-1])]
        if len(predicted) < 8:
            continue
        position = np.clip(np.searchsorted(crossings, predicted), 1, len(crossings) - 1)
        error = np.median(np.minimum(np.abs(predicted - crossings[position - 1]),
                                     np.abs(crossings[position] - predicted)))
        if error < best_error:
            best, best_error = latency, error
    if best is None or best_error > 0.1 * UI:
        raise spice.SimulationError(f"no launch latency puts the predicted edges on the received ones "
                                    f"(best {best_error * 1e12:.0f} ps)")
    return best


def model_margin(params, setup, raw, times, codes):
    """Worst margin of the model's comparison pass over the same bits, samples and edge jitter."""
    step = params["step_s"]
    low, high = params["low_v"], params["high_v"]
    rise = half_crossing(params["rise_response_v"], low, high, step)
    fall = half_crossing(params["fall_response_v"], high, low, step)
    jitter = EdgeJitter(EDGE_JITTER, setup.stop, setup.seed)
    grid = jitter(np.arange(len(setup.sent) + 16) * UI)
    level = float(np.mean(raw["v(xlane.xrx.mid)"]))
    crossings = spice.all_crossings(raw["time"], raw[DATA_NODE], level)
    latency = launch_latency(setup.sent, grid, crossings, rise, fall)
    launches = grid[latency:latency + len(setup.sent)]
    table = {comparator: codes[comparator] for comparator in COMPARATORS}
    return comparison_margin(params, setup.sent, launches, times, table, gain_shift=setup.gain_shift,
                             correction=EDGE_CORRECTION, skip_words=SKIP_WORDS), latency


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor lane: PRBS7 through pads and channel")
    parser.add_argument("--behavioural", action="store_true", help="behavioural views of the cells")
    parser.add_argument("--words", type=int, default=10, help="words of 32 samples simulated, the first two to lock the phase")
    parser.add_argument("--gain-shift", type=int, default=3)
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

        # block runs for the model; once the comparators are measured, the logic's calibration on the
        # model's comparators and the lane run beside the clock path's block run
        def calibrated_lane(measured):
            found, failed = calibrate(comparator_offsets(measured), measured["trim_step_v"], seed)
            if any(failed.values()):
                raise spice.SimulationError(f"calibration on the model failed for "
                                            f"{sorted(k for k, v in failed.items() if v)}")
            return found, run_lane(LaneSetup(vdd, vdd_tx, seed, options.words, options.gain_shift, found),
                                   header, netlist, folder)

        params, (codes, setup) = characterise(folder / "blocks", header, netlist, Corner.from_environment(),
                                              after_comparators=calibrated_lane)
        for comparator in COMPARATORS:
            print(f"code_{comparator} = {codes[comparator]}")
    if params is None:
        setup = run_lane(LaneSetup(vdd, vdd_tx, seed, options.words, options.gain_shift, codes),
                         header, netlist, folder)
    raw = spice.read_raw(folder / "lane.raw")
    figures, detail = analyse(raw, setup, params and params["decision_delay_s"])
    if params is not None:
        modelled, latency = model_margin(params, setup, raw, detail[0], codes)
        figures["model_margin_ps"] = modelled * 1e12
        figures["margin_error_pct"] = abs(modelled * 1e12 - figures["margin_ps"]) / figures["margin_ps"] * 100
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    times, _, _, taken, _, decisions = detail
    write_streams(options.streams or folder / "streams.txt", times, decisions,
                  os.environ.get("SIGNOFF_CORNER", "typical"))
    eye_plot(raw, setup, times, taken, options.eye or folder / "eye.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
