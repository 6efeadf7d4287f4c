import numpy as np

from .prbs import random_bits

UI = 1e-9


def pwl_from_edges(name, node, edges, levels, high, rise=40e-12, resistance=100, ground="0"):
    """A PWL source behind a resistor: the level changes to levels[k] at edges[k] with a ramp of rise."""
    points = [(0.0, levels[0] * high)]
    for time, level in zip(edges[1:], levels[1:]):
        previous = points[-1][1]
        value = level * high
        if value == previous:
            continue
        start = max(time - rise / 2, points[-1][0] + 1e-13)
        points.append((start, previous))
        points.append((start + rise, value))
    text = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return (f"V{name} {name}_source {ground} PWL({text})\n"
            f"R{name} {name}_source {node} {resistance}\n")


class EdgeJitter:
    """Seeded Gaussian jitter on a half-UI grid, shared by every coherent clock and data edge."""

    def __init__(self, rms, stop, seed):
        self.grid = np.random.default_rng(seed).normal(0.0, rms, int(stop / (UI / 2)) + 8)

    def __call__(self, times):
        index = np.clip(np.round(np.asarray(times) / (UI / 2)).astype(int), 0, len(self.grid) - 1)
        return np.asarray(times) + self.grid[index]


def clock_edges(period, start, stop, jitter, first_high=True):
    """Edge times and levels of a clock from start, each edge moved by the shared jitter."""
    count = int(np.ceil((stop - start) / (period / 2))) + 1
    times = jitter(start + np.arange(count) * period / 2)
    levels = (np.arange(count) + (0 if first_high else 1)) % 2 == 0
    return np.concatenate(([0.0], times)), np.concatenate(([not first_high], levels)).astype(int)


def data_edges(bits, start, period, jitter=None):
    times = start + np.arange(len(bits)) * period
    if jitter is not None:
        times = jitter(times - start) + start
    return np.concatenate(([0.0], times)), np.concatenate(([0], bits)).astype(int)


def serialiser_lanes(bits):
    """Four 250 MHz streams b0..b3 of a serial stream, b0 leaving first."""
    words = len(bits) // 4
    grouped = np.asarray(bits[:words * 4]).reshape(words, 4)
    return [grouped[:, index] for index in range(4)]


NEIGHBOURS = ("neighbour_a", "neighbour_b", "clock_neighbour_a", "clock_neighbour_b")


def neighbour_stimulus(count, seed, jitter):
    """Bits and driver-input instants of the data and clock lines' neighbours, one a UI each.

    Each line has its own seeded pattern and a skew of up to one UI, and its edges carry the
    bench's edge jitter of the clock edge it follows, since the whole transmit die runs on one
    clock. The lane deck and the model's comparison pass both take their neighbours from here.
    """
    rng = np.random.default_rng(seed)
    lines = {}
    for index, name in enumerate(NEIGHBOURS):
        skew = rng.uniform(0, UI)
        bits = random_bits(count, seed * 7 + index + 1)
        nominal = np.arange(count) * UI
        lines[name] = (bits, jitter(nominal) + skew)
    return lines
