import argparse
import json
import multiprocessing
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import log_ndtr

from . import link as linkmodel
from . import pad_channel
from .link import (GAIN_SHIFT, Impairments, Lane, Link, ParameterError, check_payload, framed, nearest,
                   prbs_stream)
from .prbs import random_bits
from .recovery import EDGE_CORRECTION_COUNTS, SAMPLES_PER_WORD, correction_ui
from .rx_deskew import deskew, find_marker
from .rx_elastic import ElasticStore
from .tx_driver import UI, launch_times

ROOT = Path(__file__).resolve().parent.parent
DRIFT_RATE = 1e-4
DRIFT_UI = 1_000_000
LANES = 16
LANE_BITS = 1_000_000
SKEW_UI = 2.0
SWEEP_STEP = 5e-12
SWEEP_BITS = 3000
BATHTUB_BITS = 200_000
# bits past the checked length, so that a lane delayed by drift or skew still has its full count
SPARE_BITS = 400
# processes for the drift and lane runs; every run draws from its own seeded generator, so the
# figures do not depend on the count
WORKERS = 4

_spread = None


def _run_one(index):
    link, work = _spread
    start_cpu, start_ui = time.process_time(), link.simulated_ui
    result = work(index)
    return result, time.process_time() - start_cpu, link.simulated_ui - start_ui


def spread(link, work, count, workers=WORKERS):
    """work(index) for each index in forked processes, in order; their UI and CPU go to the link."""
    global _spread
    _spread = (link, work)
    try:
        if workers <= 1 or count <= 1:
            done = [_run_one(index) for index in range(count)]
        else:
            with multiprocessing.get_context("fork").Pool(min(workers, count)) as pool:
                done = pool.map(_run_one, range(count), chunksize=1)
    finally:
        _spread = None
    for _, cpu, ui in done:
        link.simulated_ui += ui
        link.worker_cpu_s += cpu
    return [result for result, _, _ in done]


def neighbour(link, count, seed, quiet=False):
    rng = np.random.default_rng(seed)
    bits = random_bits(count, seed)
    return Lane(bits, link.launches(count, rng, skew=rng.uniform(0, 1), quiet=quiet))


def sample_count(bits, late_ui=0.0):
    """Whole words of samples that end before the last bit sent, allowing for data that arrives late."""
    usable = bits - 8 - int(np.ceil(late_ui))
    return 2 * usable // SAMPLES_PER_WORD * SAMPLES_PER_WORD


def clock_neighbours(count, seed):
    return [random_bits(count, seed + 1), random_bits(count, seed + 2)]


def drift_run(link, direction, checked_ui, seed, rate=DRIFT_RATE):
    """One lane whose clock-to-data delay moves by rate UI per UI from the payload on."""
    bits, start = framed(checked_ui + SPARE_BITS, 0)
    rng = np.random.default_rng([seed, 30, direction > 0])
    lane = Lane(bits, link.launches(len(bits), rng, drift=direction * rate, drift_from=start))
    aggressors = [neighbour(link, len(bits), seed * 100 + 31 + side) for side in (0, 1)]
    count = sample_count(len(bits), max(direction * rate, 0) * len(bits))
    edges = link.edges(count, clock_neighbours=clock_neighbours(count // 2 + 2, seed * 100 + 40))
    received = link.receive(lane, edges, aggressors, rng)
    store = ElasticStore()
    store.run(received.written)
    result = check_payload(received.bits, bits, start)
    crossings, _ = link.crossings(lane, aggressors)
    before, after, _ = link.margins(received, crossings, first_sample=2 * start)
    if result is None:
        return {"errors": checked_ui, "ui": 0, "margin": 0.0, "slips": store.slips}
    errors, compared = result
    return {"errors": errors + store.slips, "ui": compared, "margin": float(nearest(before, after).min()),
            "slips": store.slips, "store": (store.lowest, store.highest)}


def lanes_run(link, lanes, lane_bits, seed, max_skew=SKEW_UI, beside=()):
    """Lanes side by side, each between its two neighbours, on one forwarded clock, then deskew.

    beside holds runs of other rows that share the lanes' processes; their results come back in
    the run's "beside" entry."""
    rng = np.random.default_rng([seed, 50])
    skews = rng.uniform(0, max_skew, lanes)
    if lanes > 1:
        skews[np.argmin(skews)], skews[np.argmax(skews)] = 0.0, max_skew
    sent = [framed(lane_bits + SPARE_BITS, index) for index in range(lanes)]
    start = sent[0][1]
    length = len(sent[0][0])
    ports = [Lane(bits, link.launches(length, np.random.default_rng([seed, 51, index]), skew=skews[index]))
             for index, (bits, _) in enumerate(sent)]
    outer = [neighbour(link, length, seed * 100 + 61 + side) for side in (0, 1)]
    count = sample_count(length, max_skew)
    edges = link.edges(count, clock_neighbours=clock_neighbours(count // 2 + 2, seed * 100 + 70))

    def one_lane(index):
        lane = ports[index]
        left = ports[index - 1] if index > 0 else outer[0]
        right = ports[index + 1] if index + 1 < lanes else outer[1]
        received = link.receive(lane, edges, (left, right), np.random.default_rng([seed, 52, index]))
        store = ElasticStore()
        store.run(received.written)
        crossings, _ = link.crossings(lane, (left, right))
        before, after, _ = link.margins(received, crossings, first_sample=2 * start)
        return received.bits, float(nearest(before, after).min()), store.slips

    def work(index):
        return beside[index]() if index < len(beside) else one_lane(index - len(beside))

    done = spread(link, work, len(beside) + lanes)
    others, per_lane = done[:len(beside)], done[len(beside):]
    streams = [bits for bits, _, _ in per_lane]
    worst = [margin for _, margin, _ in per_lane]
    slips = sum(lane_slips for _, _, lane_slips in per_lane)

    delays, aligned = deskew(streams, start=start // 2)
    errors, compared = slips, []
    present = delays >= 0
    common = int(max(find_marker(stream, start=start // 2) + delay
                     for stream, delay in zip(streams, delays) if delay >= 0)) if present.any() else -1
    for index, delay in enumerate(delays):
        result = check_payload(aligned[index], sent[index][0], start, marker_at=common) if delay >= 0 else None
        if result is None:
            errors += lane_bits
            compared.append(0)
        else:
            errors += result[0]
            compared.append(result[1])
    return {"errors": errors, "lanes": lanes, "bits": min(compared), "skew": float(skews.max() - skews.min()),
            "margin": min(worst), "delays": delays.tolist(), "lane_margins": worst, "beside": others}


def phase_sweep(link, seed, step=SWEEP_STEP, bits=SWEEP_BITS):
    """Worst pick margin at each clock-to-data delay over one UI, without jitter or noise."""
    quiet = Link(link.params, link.impairments.quiet(), link.gain_shift, link.correction, link.seed,
                 codes=link.flash.codes)
    lane = Lane(prbs_stream(bits, 3), quiet.launches(bits, None, quiet=True))
    aggressors = [neighbour(quiet, bits, seed * 100 + 81 + side, quiet=True) for side in (0, 1)]
    count = sample_count(bits, 1.0)
    clocks = clock_neighbours(count // 2 + 2, seed * 100 + 90)
    crossings, _ = quiet.crossings(lane, aggressors)
    # the average settles within a few 2^g words of its first estimate
    skip = 8 * 2 ** quiet.gain_shift * SAMPLES_PER_WORD
    offsets = np.arange(0.0, UI - step / 2, step)
    worst = np.empty(len(offsets))
    for position, offset in enumerate(offsets):
        received = quiet.receive(lane, quiet.edges(count, offset, clocks), aggressors)
        before, after, _ = quiet.margins(received, crossings, first_sample=min(skip, count // 2))
        worst[position] = nearest(before, after).min()
    link.simulated_ui += quiet.simulated_ui
    return offsets, worst


def log_error_rate(before, after, sigma_before, sigma_after, shift):
    """log10 of the mean error rate a pick when the pick moves by shift and each crossing has a Gaussian spread."""
    # the mean is taken in logs to keep rates far below the smallest float
    terms = np.concatenate([log_ndtr(-(before + shift) / sigma_before), log_ndtr(-(after - shift) / sigma_after)])
    peak = terms.max()
    return float((peak + np.log(np.exp(terms - peak).sum() / len(before))) / np.log(10))


@dataclass
class Bathtub:
    shifts: np.ndarray
    log_rate: np.ndarray
    at_pick: float
    delay: float
    picks: int


def worst_delay(offsets, worst):
    """The clock-to-data delay at which the sweep's margin is worst, the first of equal ones."""
    offsets, worst = np.asarray(offsets, dtype=float), np.asarray(worst, dtype=float)
    if offsets.ndim != 1 or offsets.shape != worst.shape or not len(offsets):
        raise ValueError("a phase sweep needs one margin for each delay")
    if not np.all(np.isfinite(worst)):
        raise ValueError("the phase sweep holds a margin that is not a number")
    return float(offsets[np.argmin(worst)])


def pick_margins(link, seed, delay, bits=BATHTUB_BITS):
    """Margins of every pick to the jitter-free crossings at one clock-to-data delay, with each side's spread.

    One lane runs at the delay with every impairment and no drift. Its margins are taken to the
    crossings that the same edges would make without random jitter, and random jitter with the input
    noise over each crossing's slope is the Gaussian spread of each side.
    """
    impairments = link.impairments
    sent, start = framed(bits, 0, training_words=64)

    def launches(random_rms):
        return launch_times(len(sent), 0.0, deterministic_pp=impairments.deterministic_pp, random_rms=random_rms,
                            sinusoid_pp=impairments.sinusoid_pp, sinusoid_hz=impairments.sinusoid_hz,
                            rng=np.random.default_rng([seed, 100]))

    # the deterministic jitter is drawn first, so both launch sets share it
    lane = Lane(sent, launches(impairments.random_rms))
    steady = Lane(sent, launches(0.0))
    aggressors = [neighbour(link, len(sent), seed * 100 + 101 + side) for side in (0, 1)]
    count = sample_count(len(sent), 1.0)
    edges = link.edges(count, delay, clock_neighbours(count // 2 + 2, seed * 100 + 110))
    received = link.receive(lane, edges, aggressors, np.random.default_rng([seed, 102]))
    crossings, slopes = link.crossings(steady, aggressors)
    before, after, position = link.margins(received, crossings, first_sample=2 * start)

    floor = 1e-15
    noise = impairments.noise_rms
    sigma_before = np.maximum(np.hypot(impairments.random_rms, noise / np.abs(slopes[position - 1])), floor)
    sigma_after = np.maximum(np.hypot(impairments.random_rms, noise / np.abs(slopes[position])), floor)
    return before, after, sigma_before, sigma_after


def bathtub(link, seed, delay, bits=BATHTUB_BITS, points=201):
    """Error rate against a shift of the pick at one clock-to-data delay, an estimate."""
    margins = pick_margins(link, seed, delay, bits)
    shifts = np.linspace(-UI / 2, UI / 2, points)
    log_rate = np.array([log_error_rate(*margins, shift) for shift in shifts])
    return Bathtub(shifts, log_rate, log_error_rate(*margins, 0.0), float(delay), len(margins[0]))


def training_trace(link, seed, words=400, offset=0.37 * UI):
    """Phase average and pick of each word from a cold start, with every impairment."""
    rng = np.random.default_rng([seed, 120])
    bits = words * SAMPLES_PER_WORD // 2 + 64
    lane = Lane(prbs_stream(bits, 9), link.launches(bits, rng))
    aggressors = [neighbour(link, bits, seed * 100 + 121 + side) for side in (0, 1)]
    count = sample_count(bits, 1.0)
    edges = link.edges(count, offset, clock_neighbours(count // 2 + 2, seed * 100 + 130))
    received = link.receive(lane, edges, aggressors, rng)
    history = received.recovery.history
    one = received.recovery.one
    word = np.array([entry[0] for entry in history])
    average = np.array([entry[1] for entry in history]) / one
    return word, average


def figures(link, seed, lanes=LANES, lane_bits=LANE_BITS, drift_ui=DRIFT_UI, drift_rate=DRIFT_RATE,
            max_skew=SKEW_UI, sweep_step=SWEEP_STEP, bathtub_bits=BATHTUB_BITS):
    """Every figure of the model at one parameter set, with the runs behind them."""
    results = {}
    runs = {}
    drift = [lambda direction=direction: drift_run(link, direction, drift_ui, seed, drift_rate)
             for direction in ((1, -1) if drift_ui else ())]
    runs["lanes"] = lanes_run(link, lanes, lane_bits, seed, max_skew, beside=drift)
    drift = runs["lanes"].pop("beside")
    if drift_ui:
        runs["drift"] = drift
        results["drift_errors"] = sum(run["errors"] for run in runs["drift"])
        results["drift_ui"] = min(run["ui"] for run in runs["drift"])
        results["drift_total_ui"] = min(run["ui"] for run in runs["drift"]) * drift_rate
        results["drift_rate_ui_per_10k"] = drift_rate * 1e4
    results["lanes_errors"] = runs["lanes"]["errors"]
    results["lanes"] = runs["lanes"]["lanes"]
    results["lane_bits"] = runs["lanes"]["bits"]
    results["skew_ui"] = runs["lanes"]["skew"]
    worst = [runs["lanes"]["margin"]] + [run["margin"] for run in runs.get("drift", [])]
    results["margin_ps"] = min(worst) * 1e12
    runs["sweep"] = phase_sweep(link, seed, sweep_step)
    results["sweep_worst_ps"] = float(runs["sweep"][1].min()) * 1e12
    delay = worst_delay(*runs["sweep"])
    results["sweep_worst_delay_ps"] = delay * 1e12
    runs["bathtub"] = bathtub(link, seed, delay, bathtub_bits)
    results["ber_log10"] = runs["bathtub"].at_pick
    results["ber_picks"] = runs["bathtub"].picks
    return results, runs


def eye_plot(link, path, seed, bits=2000, bathtub_run=None):
    """Received data at the flash input folded on two UI, with the picks, and the bathtub beside it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    rng = np.random.default_rng([seed, 140])
    sent, start = framed(bits, 0, training_words=64)
    lane = Lane(sent, link.launches(len(sent), rng))
    aggressors = [neighbour(link, len(sent), seed * 100 + 141 + side) for side in (0, 1)]
    count = sample_count(len(sent))
    edges = link.edges(count, clock_neighbours=clock_neighbours(count // 2 + 2, seed * 100 + 150))
    received = link.receive(lane, edges, aggressors, rng)
    picked = link.picked_times(received)
    picked = picked[received.taken >= 2 * start]
    reference = np.median(picked % UI)
    time = np.arange(lane.launches[start], lane.launches[-8], 2e-12)
    wave = link.wave(time, lane, aggressors)

    columns = 2 if bathtub_run is not None else 1
    figure, axes = plot.subplots(1, columns, figsize=(4.2 * columns, 3.2), dpi=90, squeeze=False)
    eye = axes[0, 0]
    folded = (time - reference + UI / 2) % (2 * UI) - UI / 2
    order = np.argsort(folded)
    eye.plot(folded[order] * 1e12, wave[order], ",", color="tab:blue", alpha=0.3)
    for shift in (0, UI):
        eye.axvline(shift * 1e12, color="tab:red", lw=0.8)
    for tap in link.flash.taps:
        eye.axhline(tap, color="grey", lw=0.5)
    eye.set_xlim(-500, 1500)
    eye.set_xlabel("time in two UI from the pick (ps)")
    eye.set_ylabel("flash input (V)")
    eye.set_title(f"model, {link.params['corner']}: picks in red, taps in grey", fontsize=8)
    if bathtub_run is not None:
        tub = axes[0, 1]
        tub.plot(bathtub_run.shifts * 1e12, np.maximum(bathtub_run.log_rate, -40), color="tab:blue")
        tub.axvline(0, color="tab:red", lw=0.8)
        tub.axhline(-12, color="grey", lw=0.5)
        tub.set_ylim(-40, 0)
        tub.set_xlabel("pick shift (ps)")
        tub.set_ylabel("log10 bit error rate, estimate")
        tub.set_title(f"bathtub at the worst delay: {bathtub_run.at_pick:.1f} at the pick", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def characterised(corner):
    """Parameters from the block simulations at this corner; None where no characterisation exists."""
    try:
        from . import characterise
    except ModuleNotFoundError as error:
        if error.name != "pecrel.characterise":
            raise
        return None
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model")) / "characterise"
    folder.mkdir(parents=True, exist_ok=True)
    return characterise.characterise(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner)


def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


def cpu_seconds(who=resource.RUSAGE_SELF):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


def parse_ports(text):
    try:
        return [int(port) for port in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"ports must be numbers separated by commas, got {text!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pecrel.model",
        description="bit-by-bit link model: drift, lanes with skew and crosstalk, margin, phase sweep and bathtub")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--builtin", action="store_true", help="the project's channel model and built-in blocks")
    source.add_argument("--touchstone", metavar="FILE", help="a channel of your own (.s2p, .s4p or .s6p)")
    source.add_argument("--params", metavar="JSON", help="a parameter file from the block simulations")
    parser.add_argument("--ports", type=parse_ports,
                        help="victim near,far then each neighbour's near,far, counted from 1 (default: near ends first)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"),
                        choices=sorted(linkmodel.CORNERS), help="supplies of the built-in set")
    parser.add_argument("--drift", type=float, default=1.0, help="delay drift, UI per 10,000 UI (0 skips the run)")
    parser.add_argument("--sj", type=float, default=0.0, help="sinusoidal jitter, ps pp")
    parser.add_argument("--sj-frequency", type=float, default=10.0, help="sinusoidal jitter frequency, MHz")
    parser.add_argument("--rj", type=float, default=15.0, help="random jitter, ps rms")
    parser.add_argument("--dj", type=float, default=50.0, help="deterministic jitter, ps pp (dual-Dirac)")
    parser.add_argument("--noise", type=float, default=5.0, help="input-referred noise, mV rms")
    parser.add_argument("--lanes", type=int, default=1)
    parser.add_argument("--bits", type=int, default=100_000, help="bits checked a lane, and UI of each drift run")
    parser.add_argument("--skew", type=float, default=SKEW_UI, help="largest lane-to-lane skew, UI")
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 1))
    parser.add_argument("--gain-shift", type=int, default=GAIN_SHIFT, help="loop gain 2^-g")
    parser.add_argument("--correction", type=int, default=EDGE_CORRECTION_COUNTS,
                        help="edge correction, counts of 2^-16 UI")
    parser.add_argument("--eye", metavar="PNG", help="write the eye and bathtub here")
    parser.add_argument("--write-params", metavar="JSON", help="write the parameter set used")
    options = parser.parse_args(argv)

    bench = not (options.builtin or options.touchstone or options.params)
    if bench and "SIGNOFF_HEADER" not in os.environ:
        parser.error("give --builtin, --touchstone or --params, or run as the model bench under signoff")
    if options.ports and not options.touchstone:
        parser.error("--ports goes with --touchstone")
    try:
        correction = correction_ui(options.correction)
    except ValueError as error:
        parser.error(str(error))

    try:
        if bench:
            params = characterised(options.corner)
            if params is None:
                print("note: no block characterisation is built yet, so the model runs on the built-in parameters")
                params = linkmodel.builtin_parameters(options.corner)
        elif options.params:
            params = linkmodel.load_parameters(options.params)
        elif options.touchstone:
            chan = pad_channel.from_touchstone(options.touchstone, options.ports)
            if chan.clipped:
                print(f"note: S was clipped to passivity at {chan.clipped} frequencies")
            params = linkmodel.builtin_parameters(options.corner, chan)
        else:
            params = linkmodel.builtin_parameters(options.corner)
    except (ParameterError, pad_channel.ChannelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if options.write_params:
        Path(options.write_params).write_text(json.dumps(params))

    impairments = Impairments(random_rms=options.rj * 1e-12, deterministic_pp=options.dj * 1e-12,
                              noise_rms=options.noise * 1e-3, sinusoid_pp=options.sj * 1e-12,
                              sinusoid_hz=options.sj_frequency * 1e6)
    link = Link(params, impairments, options.gain_shift, correction, options.seed)
    print(f"edge correction: {options.correction} counts of 2^-16 UI ({correction:.5f} UI), "
          f"loop gain 2^-{options.gain_shift}")
    if link.flash.failed.any():
        print(f"note: offset calibration failed on {int(link.flash.failed.sum())} comparators")
    if bench:
        results, runs = figures(link, options.seed)
    else:
        results, runs = figures(link, options.seed, lanes=options.lanes, lane_bits=options.bits,
                                drift_ui=options.bits if options.drift else 0, drift_rate=options.drift * 1e-4,
                                max_skew=options.skew if options.lanes > 1 else 0.0,
                                bathtub_bits=min(options.bits, BATHTUB_BITS))
    results["calibration_failures"] = int(link.flash.failed.sum())
    print_figures(results)
    if options.eye:
        eye_plot(link, options.eye, options.seed, bathtub_run=runs["bathtub"])
    own = cpu_seconds() + link.worker_cpu_s
    print(f"cpu_seconds = {cpu_seconds() + cpu_seconds(resource.RUSAGE_CHILDREN):.1f}")
    print(f"model_ui = {link.simulated_ui}")
    print(f"ui_per_cpu_second = {link.simulated_ui / own:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
