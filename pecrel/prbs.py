import numpy as np


def prbs7(count, seed=0x7F):
    """PRBS7 bits of x^7 + x^6 + 1, Fibonacci form, first bit from the seed."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1..127, got {seed}")
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = state >> 6 & 1
        state = ((state << 1) | new) & 0x7F
    return bits


def random_bits(count, seed):
    return np.random.default_rng(seed).integers(0, 2, count, dtype=np.uint8)


def align(received, sent_period):
    """Shift of a periodic sequence that best matches the received bits, and the errors there."""
    received = np.asarray(received, dtype=np.uint8)
    period = len(sent_period)
    if len(received) < period:
        raise ValueError(f"{len(received)} bits are too few to align a period of {period}")
    index = np.arange(len(received))
    best_shift, best_errors = 0, len(received) + 1
    for shift in range(period):
        expected = sent_period[(index + shift) % period]
        errors = int(np.count_nonzero(expected != received))
        if errors < best_errors:
            best_shift, best_errors = shift, errors
    return best_shift, best_errors
