import numpy as np

# eight zeros then eight ones never occur in PRBS7, whose longest runs are 7 ones and 6 zeros
MARKER = np.array([0] * 8 + [1] * 8, dtype=np.uint8)
LONGEST_DELAY = 31


def find_marker(bits, marker=MARKER, start=0):
    """Index of the first marker in bits at or after start, or -1."""
    bits = np.asarray(bits, dtype=np.uint8)
    width = len(marker)
    if len(bits) - start < width:
        return -1
    windows = np.lib.stride_tricks.sliding_window_view(bits[start:], width)
    hits = np.flatnonzero((windows == marker).all(axis=1))
    return int(hits[0]) + start if len(hits) else -1


def deskew(streams, marker=MARKER, start=0):
    """Bit delays (0 to 31) that align every lane's marker to the latest lane's, and the aligned streams.

    A lane whose marker is missing or lies out of reach gets delay -1 and is left out.
    """
    found = np.array([find_marker(stream, marker, start) for stream in streams])
    present = found >= 0
    if not present.any():
        return np.full(len(streams), -1), []
    latest = found[present].max()
    delays = np.where(present, latest - found, -1)
    delays[delays > LONGEST_DELAY] = -1
    aligned = []
    for stream, delay in zip(streams, delays):
        if delay < 0:
            aligned.append(None)
        else:
            aligned.append(np.concatenate([np.zeros(delay, dtype=np.uint8), np.asarray(stream, dtype=np.uint8)]))
    return delays, aligned
