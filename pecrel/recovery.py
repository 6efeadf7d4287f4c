import numpy as np

SAMPLES_PER_WORD = 32
MAGNITUDE = np.array([-3, -1, 1, 3])

# edge correction in counts of 2^-16 UI, as phy_regs holds it from reset, with the largest worst-corner
# drift margin over itself and its neighbours in make correction-sweep
CORRECTION_FRACTION = 16
EDGE_CORRECTION_COUNTS = 2296
EDGE_CORRECTION = EDGE_CORRECTION_COUNTS / (1 << CORRECTION_FRACTION)


def correction_ui(counts):
    """An edge correction in counts of 2^-16 UI, in UI; the register holds a signed 16-bit count."""
    if isinstance(counts, bool) or not isinstance(counts, (int, np.integer)):
        raise ValueError(f"an edge correction is a whole number of counts, got {counts!r}")
    if not -(1 << 15) <= counts < (1 << 15):
        raise ValueError(f"an edge correction of {counts} counts does not fit the 16-bit register")
    return int(counts) / (1 << CORRECTION_FRACTION)


def signed_levels(lo, mid, hi):
    """Flash decisions to signed magnitudes -3, -1, +1, +3 (a bubble reads as its count)."""
    level = np.asarray(lo, dtype=int) + np.asarray(mid, dtype=int) + np.asarray(hi, dtype=int)
    return MAGNITUDE[level]


def _estimates(joined, start, fraction):
    """Crossing estimates between neighbours of joined, and the index of the first sample of each pair.

    start is the index of joined[0] in its word, or an array of it for every sample of a stream.
    """
    one = 1 << fraction
    joined = np.asarray(joined, dtype=np.int64)
    before, after = joined[:-1], joined[1:]
    found = np.flatnonzero((before > 0) != (after > 0))
    sample = start + found if np.isscalar(start) else start[found]
    size_before, size_after = np.abs(before[found]), np.abs(after[found])
    # mu of the half UI, |a| / (|a| + |b|), exact in fixed point because the sum is 2, 4 or 6
    offset = (sample * one) // 2 + (size_before * one) // (2 * (size_before + size_after))
    return found, offset % one


def crossings(previous, samples, fraction):
    """Linear crossing estimates of one word, in units of 2**-fraction UI from its first even sample.

    previous is the last sample of the word before (None at the start), so that a crossing
    across the word boundary is seen once.
    """
    if previous is None:
        joined, start = np.asarray(samples), 0
    else:
        joined, start = np.concatenate(([previous], samples)), -1
    return _estimates(joined, start, fraction)[1].tolist()


def stream_crossings(samples, fraction):
    """Every crossing of a whole stream: the word that sees it and its estimate within that word.

    A crossing from the last sample of a word into the next belongs to the next, from its sample -1.
    """
    index = np.arange(len(samples) - 1)
    word = (index + 1) // SAMPLES_PER_WORD
    found, estimate = _estimates(samples, index - word * SAMPLES_PER_WORD, fraction)
    return word[found], estimate


class PhaseRecovery:
    """Feed-forward phase recovery on a 2x sample stream, word by word.

    The phase average and the second integrator are fixed-point numbers with 2g + 8 fraction
    bits of a UI. They are kept unwrapped here; the logic keeps them modulo 64 UI.
    """

    def __init__(self, gain_shift=3, second_integrator=True, correction=0.0):
        if not 2 <= gain_shift <= 8:
            raise ValueError(f"gain shift g must be 2..8, got {gain_shift}")
        if not -0.25 <= correction <= 0.25:
            raise ValueError(f"edge correction must lie within a quarter UI, got {correction}")
        self.gain_shift = gain_shift
        self.second_integrator = second_integrator
        self.fraction = 2 * gain_shift + 8
        self.one = 1 << self.fraction
        # the linear estimate runs late on an edge with a sharp onset and a slow tail
        self.correction = round(correction * self.one)
        self.average = None
        self.integral = 0
        self.next_bit = None
        self.history = []

    def update(self, estimates):
        if not estimates:
            return
        if self.average is None:
            # start from the first estimate, so that training can't settle half a UI away
            self.average = estimates[0]
            self.integral = 0
        wrapped = self.average % self.one
        half = self.one // 2
        errors = [((estimate - wrapped + half) % self.one) - half for estimate in estimates]
        mean = sum(errors) // len(errors)
        self.average += mean >> self.gain_shift
        if self.second_integrator:
            self.integral += mean >> (2 * self.gain_shift + 2)
            self.average += self.integral

    def pick(self):
        """Sample offset of the pick, the sample nearest to the average plus half a UI."""
        return (2 * self.average + self.one + self.one // 2) // self.one

    def run(self, samples):
        """Recovered bits and the index of the sample that each one took."""
        samples = np.asarray(samples, dtype=int)
        words = len(samples) // SAMPLES_PER_WORD
        word_of, estimate = stream_crossings(samples[:words * SAMPLES_PER_WORD], self.fraction)
        estimate = word_of * (SAMPLES_PER_WORD // 2) * self.one + estimate - self.correction
        bounds = np.searchsorted(word_of, np.arange(words + 1)).tolist()
        estimate = estimate.tolist()

        starts, counts = [], []
        for word in range(words):
            low, high = bounds[word], bounds[word + 1]
            if high > low:
                self.update(estimate[low:high])
            if self.average is None:
                continue
            first = word * SAMPLES_PER_WORD
            pick = self.pick()
            if self.next_bit is None:
                self.next_bit = -((first - pick) // -2)

            # bits whose nearest sample falls in this word, none before the last two samples of the word before
            stop = max(self.next_bit, -((first + SAMPLES_PER_WORD - pick) // -2))
            begin = max(self.next_bit, -((max(first - 2, 0) - pick) // -2))
            written = max(stop - begin, 0)
            if written:
                starts.append(2 * begin + pick)
                counts.append(written)
            self.next_bit = stop
            self.history.append((word, self.average, pick, written))

        counts = np.array(counts, dtype=int)
        total = int(counts.sum())
        within = np.arange(total) - np.repeat(np.cumsum(counts) - counts, counts)
        taken = np.repeat(np.array(starts, dtype=int), counts) + 2 * within
        return (samples[taken] > 0).astype(np.uint8), taken
