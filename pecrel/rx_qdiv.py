import numpy as np

from .tx_driver import UI, edge_directions

PHASES = ("i", "q", "ib", "qb")
PERIOD = 2 * UI


def sampling_edges(count, phase_s, clock_to_data, clock_neighbours=None, shifts=None):
    """Phase clock edges of count samples in time order I Q IB QB, the first I edge at clock_to_data.

    With shifts, four moves of I Q IB QB for each of the clock lane's two data neighbours that has a
    rising edge in the bit beside the sample, and against it for a falling one.
    """
    phase_s = np.asarray(phase_s, dtype=float)
    if phase_s.shape != (4,):
        raise ValueError("four phases are needed, I Q IB QB")
    index = np.arange(count)
    times = clock_to_data + (index // 4) * PERIOD + (phase_s - phase_s[0])[index % 4]
    if shifts is not None and np.any(shifts):
        shifts = np.asarray(shifts, dtype=float)
        if shifts.shape != (4,):
            raise ValueError("clock crosstalk needs a move for each of I Q IB QB")
        if clock_neighbours is None:
            raise ValueError("clock crosstalk needs the clock lane's neighbour bits")
        bit = np.minimum(index // 2, len(clock_neighbours[0]) - 1)
        push = sum(edge_directions(bits)[bit] for bits in clock_neighbours)
        times = times + shifts[index % 4] * push
    return times


def starting_offsets(since_start, start_table):
    """Offset of each edge in time order I Q IB QB while the clock path settles.

    since_start holds each edge's settled place after the clock's first edge, and start_table for
    each phase pairs of such a time and the offset there. Past a phase's last pair the clock has
    settled and the offset is zero.
    """
    since_start = np.asarray(since_start, dtype=float)
    offsets = np.zeros_like(since_start)
    phase = np.arange(len(since_start)) % 4
    for index, pairs in enumerate(start_table):
        pairs = np.asarray(pairs, dtype=float)
        chosen = phase == index
        offsets[chosen] = np.interp(since_start[chosen], pairs[:, 0], pairs[:, 1], left=pairs[0, 1], right=0.0)
    return offsets
