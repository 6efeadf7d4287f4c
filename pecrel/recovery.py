import numpy as np

SAMPLES_PER_WORD = 32
MAGNITUDE = np.array([-3, -1, 1, 3])


def signed_levels(lo, mid, hi):
    """Flash decisions to signed magnitudes -3, -1, +1, +3 (a bubble reads as its count)."""
    level = np.asarray(lo, dtype=int) + np.asarray(mid, dtype=int) + np.asarray(hi, dtype=int)
    return MAGNITUDE[level]


def crossings(previous, samples, fraction):
    """Linear crossing estimates of one word, in units of 2**-fraction UI from its first even sample.

    previous is the last sample of the word before (None at the start), so that a crossing
    across the word boundary is seen once.
    """
    one = 1 << fraction
    joined = np.concatenate(([previous], samples)) if previous is not None else np.asarray(samples)
    start = -1 if previous is not None else 0
    found = []
    for index in range(len(joined) - 1):
        a, b = int(joined[index]), int(joined[index + 1])
        if (a > 0) == (b > 0):
            continue
        sample = start + index
        # mu of the half UI, |a| / (|a| + |b|), exact in fixed point because the sum is 2, 4 or 6
        offset = (sample * one) // 2 + (abs(a) * one) // (2 * (abs(a) + abs(b)))
        found.append(offset % one)
    return found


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
        bits, taken = [], []
        previous = None
        for word in range(words):
            first = word * SAMPLES_PER_WORD
            chunk = samples[first:first + SAMPLES_PER_WORD]
            estimates = crossings(previous, chunk, self.fraction)
            self.update([first // 2 * self.one + estimate - self.correction for estimate in estimates])
            previous = chunk[-1]
            if self.average is None:
                continue
            pick = self.pick()
            if self.next_bit is None:
                self.next_bit = -((first - pick) // -2)
            written = 0
            while 2 * self.next_bit + pick < first + SAMPLES_PER_WORD:
                index = 2 * self.next_bit + pick
                if index >= max(first - 2, 0):
                    bits.append(1 if samples[index] > 0 else 0)
                    taken.append(index)
                    written += 1
                self.next_bit += 1
            self.history.append((word, self.average, pick, written))
        return np.array(bits, dtype=np.uint8), np.array(taken, dtype=int)

