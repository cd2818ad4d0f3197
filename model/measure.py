"""Waveform measurements shared by the benches (crossings, periods, phase error, duty cycle), and deck text helpers."""
import math
import re
from pathlib import Path

import numpy as np


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError('time and value must be 1-D arrays of the same length')
    if time.size < 2:
        raise ValueError('a waveform needs at least two points')
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError('waveform holds a non-finite point')
    if np.any(np.diff(time) <= 0):
        raise ValueError('time must increase strictly')
    return time, value


def crossings(time, value, threshold, edge='rising'):
    """Times where the waveform crosses threshold, by linear interpolation between samples."""
    if edge not in ('rising', 'falling', 'both'):
        raise ValueError(f'unknown edge {edge!r}')
    time, value = _trace(time, value)
    above = value >= threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == 'rising':
        index = index[above[index + 1]]
    elif edge == 'falling':
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError('fewer than two edges, no period')
    return np.diff(edges)


def mean_period(edges, skip=0):
    """Mean period from the first to the last edge after skipping the first edges."""
    edges = np.asarray(edges, dtype=float)[skip:]
    if edges.size < 2:
        raise ValueError('fewer than two edges left after the skip')
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(edges, skip=0):
    return 1.0 / mean_period(edges, skip)


def phase_error(reference_edges, feedback_edges):
    """Feedback edge nearest each reference edge, minus the reference edge (positive: feedback late).

    Reference edges with no feedback edge within half a reference period either side give nan.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.size < 2:
        raise ValueError('need at least two reference edges')
    if feedback.size == 0:
        raise ValueError('no feedback edges')
    half = 0.5 * float(np.median(np.diff(reference)))
    position = np.searchsorted(feedback, reference)
    result = np.full(reference.size, np.nan)
    for i, t_ref in enumerate(reference):
        candidates = [feedback[j] for j in (position[i] - 1, position[i]) if 0 <= j < feedback.size]
        nearest = min(candidates, key=lambda t: abs(t - t_ref))
        if abs(nearest - t_ref) < half:
            result[i] = nearest - t_ref
    return result


def duty_cycle(time, value, threshold):
    """High time over period in percent, averaged over the whole cycles from the first rising edge."""
    rising = crossings(time, value, threshold, 'rising')
    falling = crossings(time, value, threshold, 'falling')
    if rising.size < 2:
        raise ValueError('fewer than two rising edges, no duty cycle')
    high = []
    for start, stop in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > start) & (falling < stop)]
        if fall.size != 1:
            raise ValueError('not exactly one falling edge inside a cycle')
        high.append((fall[0] - start) / (stop - start))
    return 100.0 * float(np.mean(high))


def worst_signed(values):
    """The value of largest magnitude, sign kept; nan or an empty list is an error."""
    values = [float(v) for v in values]
    if not values:
        raise ValueError('no values')
    if any(math.isnan(v) for v in values):
        raise ValueError('a value is nan')
    return max(values, key=abs)


def read_columns(path, columns):
    """Numeric table written by ngspice wrdata: every row must hold exactly the expected column count."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f'{path} is missing')
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f'{path}:{number}: {len(fields)} columns, expected {columns}')
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f'{path}:{number}: unreadable number') from None
    if not rows:
        raise ValueError(f'{path} holds no data')
    return np.array(rows)


def subckt_ports(text, name):
    """Port names of subcircuit name in a SPICE text, continuation lines joined."""
    joined = re.sub(r'\n\+', ' ', text)
    found = re.findall(rf'^\.subckt\s+{re.escape(name)}\s+(.*)$', joined, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f'{len(found)} definitions of subcircuit {name}')
    ports = [word for word in found[0].split() if '=' not in word]
    if not ports or len(set(ports)) != len(ports):
        raise ValueError(f'subcircuit {name} has no ports or a port twice')
    return ports


def printed_values(text, expected):
    """Last value printed as 'name = number' for each expected name; a missing or non-finite one is an error."""
    values = {}
    for match in re.finditer(r'^\s*(\w+)\s*=\s*(\S+)', text, re.MULTILINE):
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    result = {}
    for name in expected:
        value = values.get(name.lower())
        if value is None or not math.isfinite(value):
            raise ValueError(f'{name} was not printed as a number')
        result[name] = value
    return result
