import numpy as np

from pecrel.prbs import prbs7
from pecrel.recovery import SAMPLES_PER_WORD

EDGE = 0.2
THRESHOLD = 0.85
MARKER = 0x00FF


def wave_samples(bits, delay, drift=0.0, jitter=0.0, seed=1, edge=EDGE, threshold=THRESHOLD):
    """Flash decisions at 2x of a smooth NRZ wave whose delay moves by drift UI per UI.

    Each edge may move by seeded Gaussian jitter (rms in UI). Times are in UI from the first sample.
    """
    levels = 2.0 * np.asarray(bits) - 1.0
    time = np.arange(2 * len(bits) - 8) * 0.5
    wave = np.full_like(time, levels[0])
    moves = np.random.default_rng(seed).normal(0.0, jitter, len(bits)) if jitter else np.zeros(len(bits))
    for index in np.flatnonzero(np.diff(levels)) + 1:
        centre = index + delay + drift * index + moves[index]
        wave += (levels[index] - levels[index - 1]) / 2 * (1 + np.tanh((time - centre) / edge))
    lo = (wave > -threshold).astype(np.uint8)
    mid = (wave > 0).astype(np.uint8)
    hi = (wave > threshold).astype(np.uint8)
    return time, lo, mid, hi


def truth(bits, time, delay, drift=0.0):
    """Bit sent in the UI that holds each sample time."""
    index = np.maximum(np.floor((time - delay) / (1 + drift)).astype(int), 0)
    return np.asarray(bits)[index]


def pack(decisions):
    """Whole words of a decision stream as integers, sample 0 of a word in bit 0."""
    decisions = np.asarray(decisions, dtype=np.uint64)
    words = len(decisions) // SAMPLES_PER_WORD
    weights = np.left_shift(np.uint64(1), np.arange(SAMPLES_PER_WORD, dtype=np.uint64))
    grouped = decisions[:words * SAMPLES_PER_WORD].reshape(words, SAMPLES_PER_WORD)
    return [int(value) for value in (grouped * weights).sum(axis=1)]


def sequence_words(count, seed=0x7F):
    """PRBS7 words in the order tx_ser sends them, bit 0 first."""
    bits = prbs7(16 * count, seed)
    return [int(sum(int(bit) << index for index, bit in enumerate(bits[16 * word:16 * word + 16])))
            for word in range(count)]


def word_bits(words):
    return np.array([(word >> index) & 1 for word in words for index in range(16)], dtype=np.uint8)


def read_lane_stream(path):
    """Sample times and the lo, mid and hi decisions of a captured lane stream."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 4 or len(table) < 2 * SAMPLES_PER_WORD:
        raise ValueError(f"{path}: expected rows of time lo mid hi, got shape {table.shape}")
    decisions = table[:, 1:].astype(int)
    if not np.isin(decisions, (0, 1)).all():
        raise ValueError(f"{path}: decisions must be 0 or 1")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: sample times must rise")
    return table[:, 0], decisions[:, 0], decisions[:, 1], decisions[:, 2]


def link_model_stream(bits, drift, seed, corner="typical"):
    """Flash decisions of the link model on its built-in parameters, with its jitter and noise.

    Each sample's level is given back as a thermometer of lo, mid and hi, which the recovery reads
    exactly as the model's own decisions. Also returns the link, for its gain shift and correction.
    """
    from pecrel import link
    from pecrel.prbs import random_bits

    model = link.Link(link.builtin_parameters(corner), seed=seed)
    rng = np.random.default_rng(seed)
    lane = link.Lane(np.asarray(bits), model.launches(len(bits), rng, drift=drift))
    count = 2 * (len(bits) - 12) // SAMPLES_PER_WORD * SAMPLES_PER_WORD
    neighbours = [random_bits(count // 2 + 2, seed * 10 + side) for side in (1, 2)]
    received = model.receive(lane, model.edges(count, clock_neighbours=neighbours), (), rng)
    level = (np.asarray(received.levels) + 3) // 2
    return model, received, (level >= 1).astype(np.uint8), (level >= 2).astype(np.uint8), (level >= 3).astype(np.uint8)
