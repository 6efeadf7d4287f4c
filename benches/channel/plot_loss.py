#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

REPOSITORY = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPOSITORY))
from pecrel import channel  # noqa: E402

OUTPUT = REPOSITORY / "doc" / "plots" / "channel_loss.png"


def decibels(values):
    return 20 * np.log10(np.abs(values))


def main():
    frequencies = np.linspace(10e6, 5e9, 500)
    _, through = channel.sweep("v_in", frequencies)
    _, aggressor = channel.sweep("a_in", frequencies)
    gigahertz = frequencies / 1e9

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(gigahertz, decibels(through["v_out"]), label="victim |S21|")
    axes.plot(gigahertz, decibels(aggressor["v_in"]), label="near-end crosstalk, one neighbour")
    axes.plot(gigahertz, decibels(aggressor["v_out"]), label="far-end crosstalk, one neighbour")
    axes.axvline(0.5, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 5)
    axes.set_ylim(-70, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title("15 mm package channel, 50 ohm ports")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main()
