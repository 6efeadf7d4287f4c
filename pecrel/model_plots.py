import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

from . import link as linkmodel
from . import model
from .link import Impairments, Link
from .recovery import EDGE_CORRECTION_COUNTS
from .tx_driver import UI

ROOT = Path(__file__).resolve().parent.parent
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def parameter_sets(paths):
    if paths:
        sets = [linkmodel.load_parameters(path) for path in paths]
    else:
        sets = [linkmodel.builtin_parameters(corner) for corner in linkmodel.CORNERS]
    order = list(linkmodel.CORNERS)
    sets.sort(key=lambda params: order.index(params["corner"]) if params["corner"] in order else len(order))
    return {params["corner"]: params for params in sets}


def figure():
    return plot.subplots(figsize=(5.0, 3.0), dpi=80)


def margin_scan(sets, sweeps, seed, path):
    axes_figure, axes = figure()
    for corner, (offsets, worst) in sweeps.items():
        axes.plot(offsets * 1e12, worst * 1e12, color=COLOURS.get(corner), label=f"{corner}, {worst.min() * 1e12:.0f} ps")
        if corner == "typical":
            plain = Link(sets[corner], seed=seed, correction=0.0)
            offsets, worst = model.phase_sweep(plain, seed)
            axes.plot(offsets * 1e12, worst * 1e12, color=COLOURS[corner], ls=":", lw=0.8,
                      label=f"typical, no correction, {worst.min() * 1e12:.0f} ps")
    axes.set_xlabel("clock-to-data delay added (ps)")
    axes.set_ylabel("worst pick margin (ps)")
    axes.set_ylim(0, 520)
    axes.set_title(f"phase sweep, no jitter or noise, correction {EDGE_CORRECTION_COUNTS} x 2^-16 UI", fontsize=8)
    axes.legend(fontsize=7, loc="lower right")
    axes_figure.tight_layout()
    axes_figure.savefig(path)
    plot.close(axes_figure)


def bathtubs(sets, sweeps, seed, path):
    axes_figure, axes = figure()
    for corner, sweep in sweeps.items():
        link = Link(sets[corner], seed=seed)
        tub = model.bathtub(link, seed, model.worst_delay(*sweep))
        axes.plot(tub.shifts * 1e12, np.maximum(tub.log_rate, -40), color=COLOURS.get(corner),
                  label=f"{corner}: {tub.at_pick:.1f} at {tub.delay * 1e12:.0f} ps, {tub.picks} picks")
    axes.axvline(0, color="grey", lw=0.5)
    axes.axhline(-12, color="grey", lw=0.5, ls=":")
    axes.set_ylim(-40, 0)
    axes.set_xlabel("pick shift (ps)")
    axes.set_ylabel("log10 bit error rate, estimate")
    axes.set_title("bathtub at the phase sweep's worst delay, 15 ps RJ, 50 ps DJ, 5 mV", fontsize=8)
    axes.legend(fontsize=6, loc="lower left")
    axes_figure.tight_layout()
    axes_figure.savefig(path)
    plot.close(axes_figure)


def training(sets, seed, path, gain_shift=linkmodel.GAIN_SHIFT, starts=12):
    params = sets.get("typical") or next(iter(sets.values()))
    axes_figure, axes = figure()
    link = Link(params, Impairments(), gain_shift=gain_shift, seed=seed)
    for offset in np.arange(starts) * UI / starts:
        word, average = model.training_trace(link, seed, words=160, offset=offset)
        axes.plot(word, (average - average[-40:].mean()) * UI * 1e12, lw=0.7)
    axes.axvline(2 ** gain_shift, color="grey", lw=0.5, ls=":")
    axes.set_xlabel("word from cold start")
    axes.set_ylabel("phase average less settled value (ps)")
    axes.set_title(f"training at {starts} delays over one UI, {params['corner']}, g = {gain_shift}, "
                   "every impairment", fontsize=8)
    axes_figure.tight_layout()
    axes_figure.savefig(path)
    plot.close(axes_figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pecrel.model_plots",
                                     description="margin scan, bathtub and training trace of the link model")
    parser.add_argument("--params", nargs="*", help="parameter files, one a corner (default: the built-in sets)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(argv)
    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    sets = parameter_sets(options.params)
    sweeps = {corner: model.phase_sweep(Link(params, seed=options.seed), options.seed) for corner, params in sets.items()}
    margin_scan(sets, sweeps, options.seed, folder / "margin_scan.png")
    bathtubs(sets, sweeps, options.seed, folder / "bathtub.png")
    training(sets, options.seed, folder / "training_trace.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
