import numpy as np

from .rx_qdiv import PHASES

LEVELS = ("lo", "mid", "hi")
TRIM_LOW, TRIM_HIGH = -32, 31
DECISIONS_PER_STEP = 32


def calibrate(offsets, trim_step, noise_rms, rng, decisions=DECISIONS_PER_STEP):
    """Trim codes by the offset calibration, for comparators whose inputs sit at their own taps.

    A step takes a majority of decisions: more than half reading 1 moves the code up. A comparator
    is done when the direction turns, keeping its code, and fails where a step would leave the range.
    """
    offsets = np.asarray(offsets, dtype=float)
    trim_step = np.broadcast_to(np.asarray(trim_step, dtype=float), offsets.shape)
    code = np.zeros(offsets.shape, dtype=int)
    previous = np.zeros(offsets.shape, dtype=int)
    done = np.zeros(offsets.shape, dtype=bool)
    failed = np.zeros(offsets.shape, dtype=bool)
    while not done.all():
        noise = rng.normal(0.0, noise_rms, offsets.shape + (decisions,))
        ones = np.count_nonzero(noise - (offsets + code * trim_step)[..., None] > 0, axis=-1)
        direction = np.where(ones > decisions // 2, 1, -1)
        turned = ~done & (previous != 0) & (direction != previous)
        moving = ~done & ~turned
        target = code + direction
        outside = moving & ((target < TRIM_LOW) | (target > TRIM_HIGH))
        code = np.where(moving & ~outside, target, code)
        previous = np.where(moving, direction, previous)
        failed |= outside
        done |= turned | outside
    return code, failed


class Flash:
    """Three comparators on each of the four phases, with their taps, offsets and trims."""

    def __init__(self, thresholds, offsets, trim_step, codes=None):
        self.taps = np.array([thresholds[level] for level in LEVELS], dtype=float)
        self.offsets = np.tile([offsets[level] for level in LEVELS], (len(PHASES), 1)).astype(float)
        self.trim_step = np.tile([trim_step[level] for level in LEVELS], (len(PHASES), 1)).astype(float)
        self.codes = np.zeros((len(PHASES), len(LEVELS)), dtype=int) if codes is None else np.asarray(codes)
        self.failed = np.zeros(self.codes.shape, dtype=bool)

    def calibrate(self, noise_rms, rng):
        self.codes, self.failed = calibrate(self.offsets, self.trim_step, noise_rms, rng)
        return self.codes, self.failed

    @property
    def residual(self):
        return self.offsets + self.codes * self.trim_step

    @property
    def thresholds(self):
        """Input at which each comparator flips, phases by levels."""
        return self.taps + self.residual

    def decide(self, voltages, phase, noise_rms=0.0, rng=None):
        """Decisions (samples x lo mid hi) for the input at each level's own instant.

        voltages is samples x 3, phase the phase index of each sample.
        """
        margin = np.asarray(voltages) - self.thresholds[phase]
        if noise_rms:
            margin = margin + rng.normal(0.0, noise_rms, margin.shape)
        return margin > 0
