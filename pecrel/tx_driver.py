import numpy as np

UI = 1e-9


def edge_directions(bits):
    """+1 for a rising edge at the launch of a bit, -1 for a falling one, 0 for none (never at the first)."""
    bits = np.asarray(bits, dtype=np.int8)
    return np.diff(bits, prepend=bits[:1])


# a response is cut where it stays within this of its last value, which shortens the edges in view
SETTLED = 1e-4


class EdgePair:
    """Rising and falling edge responses, less their starting levels, sampled every step from the
    launch and held at their last values afterwards."""

    def __init__(self, rise, fall, step, rise_start=0.0, fall_start=0.0, settled=SETTLED):
        rise = np.asarray(rise, dtype=float) - rise_start
        fall = np.asarray(fall, dtype=float) - fall_start
        if rise.ndim != 1 or fall.ndim != 1 or min(len(rise), len(fall)) < 2:
            raise ValueError("an edge response needs at least two samples")
        length = max(self.settles(rise, settled), self.settles(fall, settled))
        self.points = length
        self.table = np.concatenate([self.held(rise, length), self.held(fall, length)])
        self.step = float(step)

    @staticmethod
    def settles(values, settled):
        moving = np.flatnonzero(np.abs(values - values[-1]) > settled)
        return int(moving[-1]) + 2 if len(moving) else 2

    @staticmethod
    def held(values, length):
        if len(values) >= length:
            return values[:length]
        return np.concatenate([values, np.full(length - len(values), values[-1])])

    @property
    def length(self):
        return (self.points - 1) * self.step

    def __call__(self, elapsed, direction):
        """Sum of the rising response where direction is +1 and the falling one where it is -1."""
        position = np.clip(elapsed * (1 / self.step), 0.0, self.points - 1.0)
        index = np.minimum(position.astype(np.int64), self.points - 2)
        fraction = position - index
        index += np.where(direction < 0, self.points, 0)
        value = self.table[index] + (self.table[index + 1] - self.table[index]) * fraction
        return value * (direction != 0)


class Driver:
    """Superposition of the rising and falling edge responses of one line.

    The driver is not linear, so each edge takes its own response: a rising edge adds
    rise(t) - low and a falling edge fall(t) - high, on top of the settled level of the bit
    launched before the responses in view.
    """

    def __init__(self, rise, fall, step, low, high, unit=UI):
        self.low, self.high = float(low), float(high)
        self.edges = EdgePair(rise, fall, step, self.low, self.high)
        self.reach = int(np.ceil(self.edges.length / unit)) + 1

    def level(self, bits):
        return np.where(np.asarray(bits) > 0, self.high, self.low)

    def wave(self, times, launches, bits):
        """Line voltage at times for bits launched at launches (sorted, one a bit)."""
        times = np.asarray(times, dtype=float)
        directions = edge_directions(bits)
        last = np.searchsorted(launches, times, side="right") - 1
        oldest = np.clip(last - self.reach, 0, len(directions) - 1)
        voltage = self.level(np.asarray(bits)[oldest])
        for back in range(self.reach):
            index = np.maximum(last - back, 0)
            direction = np.where(index > oldest, directions[index], 0)
            add_edges(voltage, self.edges, times, launches, index, direction)
        return voltage


class Coupling:
    """A neighbour's edges seen on the victim, each as its own coupled response."""

    def __init__(self, rise, fall, step, unit=UI):
        self.edges = EdgePair(rise, fall, step)
        self.reach = int(np.ceil(self.edges.length / unit)) + 1

    def wave(self, times, launches, bits):
        times = np.asarray(times, dtype=float)
        directions = edge_directions(bits)
        last = np.searchsorted(launches, times, side="right") - 1
        voltage = np.zeros_like(times)
        for back in range(self.reach):
            index = last - back
            direction = np.where(index >= 0, directions[np.maximum(index, 0)], 0)
            add_edges(voltage, self.edges, times, launches, np.maximum(index, 0), direction)
        return voltage


def add_edges(voltage, edges, times, launches, index, direction):
    """Adds to voltage the edge responses at times of the bits at index; a bit that launched no
    edge adds exactly zero, so only the samples behind an edge are evaluated."""
    moving = np.flatnonzero(direction)
    voltage[moving] += edges(times[moving] - launches[index[moving]], direction[moving])


def launch_times(count, start, unit=UI, deterministic_pp=0.0, random_rms=0.0, sinusoid_pp=0.0,
                 sinusoid_hz=0.0, drift=0.0, drift_from=0, rng=None):
    """TX launch instants of count bits with their jitter.

    Deterministic jitter is dual-Dirac, +-pp/2 on each edge from a seeded sign, so that phase
    averaging can't follow it. drift is the change of delay in UI per UI from bit drift_from on.
    """
    index = np.arange(count)
    times = start + index * unit
    if deterministic_pp or random_rms:
        if rng is None:
            raise ValueError("jitter needs a seeded generator")
        if deterministic_pp:
            times = times + deterministic_pp / 2 * rng.choice((-1.0, 1.0), count)
        if random_rms:
            times = times + rng.normal(0.0, random_rms, count)
    if sinusoid_pp:
        times = times + sinusoid_pp / 2 * np.sin(2 * np.pi * sinusoid_hz * index * unit)
    if drift:
        times = times + drift * np.maximum(index - drift_from, 0) * unit
    return times
