"""Ring counts in tenths: the phase decode and merge that the counter hardware and the logic both keep."""
from collections import Counter

import numpy as np

COUNT_MODULUS = 1024
WRAP_TENTHS = 10 * COUNT_MODULUS
PHASE_MASK = (0, 1, 0, 1, 0)


def _phase_bits(bits):
    if isinstance(bits, (str, bytes)) or not hasattr(bits, "__len__") or len(bits) != 5:
        raise ValueError(f"phase capture needs five bits ph0..ph4, got {bits!r}")
    clean = []
    for bit in bits:
        if isinstance(bit, (bool, np.bool_)):
            bit = int(bit)
        if not isinstance(bit, (int, np.integer)) or bit not in (0, 1):
            raise ValueError(f"phase bit must be 0 or 1, got {bit!r} in {bits!r}")
        clean.append(int(bit))
    return clean


def decode_phase(bits):
    """Ring transitions (0..9) since the last p0 rise, from ph0..ph4; one bubble is tolerated."""
    clean = _phase_bits(bits)
    q = [bit ^ mask for bit, mask in zip(clean, PHASE_MASK)]
    ones = sum(q)
    return ones - 1 if q[0] else 9 - ones


def merge_tenths(count, bits):
    """Ring position in tenths of a cycle, modulo WRAP_TENTHS."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or not 0 <= count < COUNT_MODULUS:
        raise ValueError(f"count must be an integer 0..{COUNT_MODULUS - 1}, got {count!r}")
    clean = _phase_bits(bits)
    return (10 * int(count) + decode_phase(clean) - 10 * (1 - clean[0])) % WRAP_TENTHS


def step_tenths(previous, current):
    """Tenths gained from one read to the next, across the counter wrap."""
    return (current - previous) % WRAP_TENTHS


def signed_tenths(value):
    """A difference modulo WRAP_TENTHS, folded to -WRAP_TENTHS/2 .. WRAP_TENTHS/2."""
    value = value % WRAP_TENTHS
    return value - WRAP_TENTHS if value >= WRAP_TENTHS // 2 else value


def crossings(time, values, level, rising=None):
    """Times where values cross level, linearly interpolated; rising=True or False keeps one direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("crossings needs two equal one-dimensional arrays of at least two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise ValueError("crossings got a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    above = values >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is True:
        index = index[above[index + 1]]
    elif rising is False:
        index = index[~above[index + 1]]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def true_tenths(tap_edges, instants):
    """Ring transitions on all five taps before each instant, from the taps' own crossing times."""
    if len(tap_edges) != 5:
        raise ValueError("true_tenths needs the crossing times of five taps")
    every = np.sort(np.concatenate([np.asarray(edges, dtype=float) for edges in tap_edges]))
    return np.searchsorted(every, np.asarray(instants, dtype=float), side="left")


def read_errors(merged, true):
    """Error of each read in tenths, after removing the counter's unknown constant offset.

    The offset holds the power-up count and the fixed latency from the reference edge to the capture
    decision. Differences are first folded around the most common one, so the counter wrap does no harm,
    and then centred between their extremes. A read that slips by a whole cycle still shows at least half
    of the slip, and spread() gives the full range.
    """
    folded = _folded(merged, true)
    offset = (int(folded.min()) + int(folded.max())) // 2
    return folded - offset


def spread(merged, true):
    """Largest minus smallest read error, which no choice of offset can hide."""
    folded = _folded(merged, true)
    return int(folded.max() - folded.min())


def _folded(merged, true):
    merged = np.asarray(merged, dtype=np.int64)
    true = np.asarray(true, dtype=np.int64)
    if merged.shape != true.shape or merged.ndim != 1 or merged.size == 0:
        raise ValueError("read errors need two equal, non-empty lists of reads")
    difference = (merged - true) % WRAP_TENTHS
    counts = Counter(difference.tolist())
    best = max(counts.values())
    anchor = min(value for value, count in counts.items() if count == best)
    return np.array([signed_tenths(value - anchor) for value in difference.tolist()], dtype=np.int64)


def worst(errors):
    """Largest magnitude in a list of errors; an empty list has no worst and is an error."""
    errors = np.asarray(errors)
    if errors.size == 0:
        raise ValueError("no reads to judge")
    return int(np.max(np.abs(errors)))
