import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import spice
from .prbs import align, prbs7, random_bits
from .recovery import PhaseRecovery, SAMPLES_PER_WORD, signed_levels
from .stimulus import UI, EdgeJitter, clock_edges, data_edges, pwl_from_edges, serialiser_lanes

ROOT = Path(__file__).resolve().parent.parent
PHASES = ("i", "q", "ib", "qb")
LEVELS = ("lo", "mid", "hi")
# I and Q are captured on the divider clocked by IB, IB and QB on the one clocked by I
CAPTURE = {"i": "capture_ib", "q": "capture_ib", "ib": "capture_i", "qb": "capture_i"}
OUTPUTS = [f"{phase}_{level}{half}" for phase in PHASES for level in LEVELS for half in (0, 1)]
PARENTS = ["tx_mux4", "rx_flash", "tx_slice", "rx_slice", "lane"]

CLOCK_START = 4e-9
RESET_RELEASE = 2e-9
HOLD_RELEASE = 12e-9
LAUNCH = 0.25e-9
EDGE_JITTER = 2e-12
SKIP_WORDS = 2
# phase sweep of the typical received edge: its onset is sharp and its tail slow, so the linear
# estimate runs late, and 0.06 UI taken off it gave the best worst-case pick over one UI of delay
EDGE_CORRECTION = 0.06


class LaneSetup:
    def __init__(self, vdd, vdd_tx, seed, words, gain_shift):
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
        lines.append(pwl_from_edges(name, name, times, levels, setup.vdd_tx))
        lines.append(pwl_from_edges(name + "b", name + "b", times, 1 - levels, setup.vdd_tx))

    # serialiser outputs, launched after each 250 MHz edge
    for index, stream in enumerate(serialiser_lanes(setup.sent)):
        times, levels = data_edges(stream, LAUNCH, 4 * UI, jitter)
        lines.append(pwl_from_edges(f"b{index}", f"b{index}", times, levels, setup.vdd_tx))

    # neighbours on their own seeded patterns
    count = len(setup.sent)
    for name, seed in (("neighbour_a_in", setup.seed * 7 + 1), ("neighbour_b_in", setup.seed * 7 + 2)):
        offset = rng.uniform(0, UI)
        times, levels = data_edges(random_bits(count, seed), offset, UI)
        lines.append(pwl_from_edges(name, name, times, levels, setup.vdd_tx))

    # receive controls: divider reset released while the clock is stopped, then the reference tie
    for name, release in (("rst", RESET_RELEASE), ("hold", HOLD_RELEASE)):
        lines.append(pwl_from_edges(name, name, [0.0, release], [1, 0], setup.vdd))
    lines.append(f"Vcal cal 0 0\n")
    return "".join(lines)


def deck(setup, header, netlist):
    includes = [header, netlist, ROOT / "benches/channel/channel.spice"]
    includes += [ROOT / f"cells/parents/{parent}.spice" for parent in PARENTS]
    ports = " ".join(OUTPUTS)
    saves = ["v(rx_data)", "v(xlane.xrx.data)", "v(xlane.xrx.mid)"]
    saves += [f"v(xlane.xrx.phase_{phase})" for phase in PHASES]
    saves += [f"v(xlane.xrx.{clock}{half})" for clock in ("capture_i", "capture_ib") for half in (0, 1)]
    saves += [f"v({output})" for output in OUTPUTS]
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
        "* data neighbours and quiet clock neighbours, each through its own driver and pad",
        "Xdrive_a neighbour_a_in neighbour_a_core vdd_neighbours 0 tx_driver",
        "Xpad_a neighbour_a neighbour_a_core vdd_neighbours 0 pad_esd",
        "Xdrive_b neighbour_b_in neighbour_b_core vdd_neighbours 0 tx_driver",
        "Xpad_b neighbour_b neighbour_b_core vdd_neighbours 0 pad_esd",
        "Xdrive_ca 0 clock_neighbour_a_core vdd_neighbours 0 tx_driver",
        "Xpad_ca clock_neighbour_a clock_neighbour_a_core vdd_neighbours 0 pad_esd",
        "Xdrive_cb 0 clock_neighbour_b_core vdd_neighbours 0 tx_driver",
        "Xpad_cb clock_neighbour_b clock_neighbour_b_core vdd_neighbours 0 pad_esd",
        "Xlane b0 b1 b2 b3 clk250 clk250b clk500 clk500b clk1g clk1gb",
        "+ neighbour_a neighbour_b clock_neighbour_a clock_neighbour_b hold rst cal",
        f"+ {ports}",
        "+ vdd_tx vdd_tx_clock vdd vdd_clock 0 lane",
        ".control",
        "set filetype=binary",
        "option klu reltol=3e-3",
        "save " + " ".join(saves),
        f"tran 2p {setup.stop:.4e} 0 10p",
        "write lane.raw",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


def rising(raw, name, level):
    return spice.crossing_times(raw["time"], raw[name], level, rising=True)


def samples(raw, vdd):
    """Flash decisions read from the demux outputs, with the time of the edge that sampled each."""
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
                read = [spice.value_at(time, raw[f"v({phase}_{level}{word_half})"], capture + 1.5e-9) > half
                        for level in LEVELS]
                records.append((earlier[-1], *read))
    records.sort()
    table = np.array(records, dtype=float)
    spacing = np.diff(table[:, 0])
    if len(table) < 2 * SAMPLES_PER_WORD or spacing.min() < 0.3 * UI or spacing.max() > 0.7 * UI:
        raise spice.SimulationError(
            f"sample stream is not 2x: {len(table)} samples, spacing {spacing.min():.3e} to {spacing.max():.3e} s")
    return table[:, 0], signed_levels(table[:, 1], table[:, 2], table[:, 3])


def margin(times, raw, taken):
    """Worst time from a picked sample to the nearer crossing of the data at the mid threshold."""
    level = float(np.mean(raw["v(xlane.xrx.mid)"]))
    edges = spice.all_crossings(raw["time"], raw["v(xlane.xrx.data)"], level)
    if not len(edges):
        raise spice.SimulationError("the received data never crosses the mid threshold")
    picked = times[taken]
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


def analyse(raw, setup):
    times, levels = samples(raw, setup.vdd)
    recovery = PhaseRecovery(setup.gain_shift, correction=EDGE_CORRECTION)
    bits, taken = recovery.run(levels)
    first_word = SKIP_WORDS
    keep = taken >= first_word * SAMPLES_PER_WORD
    bits, taken = bits[keep], taken[keep]
    if len(bits) < 127:
        raise spice.SimulationError(f"only {len(bits)} bits recovered after the preamble")
    shift, errors = align(bits, setup.pattern)
    worst = margin(times, raw, taken)
    start, stop = times[taken[0]], times[taken[-1]]
    joules = energy(raw, start, stop, setup.vdd, setup.vdd_tx)
    return {
        "errors": errors,
        "bits": len(bits),
        "margin_ps": worst * 1e12,
        "energy_pj_per_bit": joules / len(bits) * 1e12,
    }, (times, levels, bits, taken, recovery)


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
    parser.add_argument("--words", type=int, default=11, help="words of 32 samples simulated")
    parser.add_argument("--gain-shift", type=int, default=3)
    parser.add_argument("--eye", help="write the eye plot here")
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
    setup = LaneSetup(vdd, vdd_tx, seed, options.words, options.gain_shift)

    if options.behavioural:
        header = folder / "behavioural_header.spice"
        header.write_text(f".param vdd={vdd} vdd_tx={vdd_tx}\n.temp 27\n")
        netlist = ROOT / "benches/lane/behavioural.spice"
    else:
        try:
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        except KeyError:
            parser.error("run under signoff (SIGNOFF_HEADER and SIGNOFF_NETLIST), or with --behavioural")

    deck_path = folder / "lane.spice"
    deck_path.write_text(deck(setup, header, netlist))
    spice.run(deck_path.name, folder)
    raw = spice.read_raw(folder / "lane.raw")
    figures, detail = analyse(raw, setup)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    times, _, _, taken, _ = detail
    eye_plot(raw, setup, times, taken, options.eye or folder / "eye.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
