"""Per-cycle figures of a closed-loop transient: phase error, lock cycle, count, correction sign, settling."""
import math
from pathlib import Path

import numpy as np

SETTLE_BAND = 25e-12
SIGN_THRESHOLD = 40e-12


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f'{path}: no such file')
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f'{path}: no data')
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f'{path}: no column {", ".join(missing)}')
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f'{path}: unparsed line ({error})')
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f'{path}: ragged rows')
    if not np.all(np.isfinite(table)):
        raise MeasureError(f'{path}: non-finite value')
    columns = {name: table[:, header.index(name)] for name in names}
    columns['time'] = table[:, 0]
    if np.any(np.diff(columns['time']) < 0):
        raise MeasureError(f'{path}: time runs backwards')
    return columns


def rising_edges(time, value, level):
    """Interpolated times at which value crosses level going up."""
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(reference, feedback, period):
    """t(fb) - t(ref) at every reference edge, from the nearest feedback edge; nan where none lies within
    half a period. Negative means the feedback came first (DCO fast, early = 1)."""
    feedback = np.asarray(feedback)
    errors = np.full(len(reference), math.nan)
    if len(feedback) == 0:
        return errors
    for k, t in enumerate(reference):
        nearest = feedback[np.argmin(np.abs(feedback - t))]
        if abs(nearest - t) < period / 2:
            errors[k] = nearest - t
    return errors


def levels_at(time, value, instants, level):
    """Logic level (0 or 1) of a waveform at each instant."""
    return (np.interp(instants, time, value) >= level).astype(int)


def lock_cycle(flags):
    """First cycle from which the flag stays set to the end; None when it is clear at the end."""
    flags = np.asarray(flags)
    if len(flags) == 0 or not flags[-1]:
        return None
    clear = np.nonzero(flags == 0)[0]
    return 0 if len(clear) == 0 else int(clear[-1]) + 1


def settle_cycle(errors, band=SETTLE_BAND):
    """First cycle after which the phase error stays within +-band to the end; None if it never does."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) == 0:
        return None
    outside = np.nonzero(~(np.abs(errors) <= band))[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(errors) - 1:
        return None
    return int(outside[-1]) + 1


def count_errors(feedback, ring, ratio):
    """|ratio - ring rising edges in (fb_k, fb_k+1]| for each pair of consecutive feedback edges."""
    feedback = np.asarray(feedback)
    ring = np.asarray(ring)
    counts = np.searchsorted(ring, feedback[1:], side='right') - np.searchsorted(ring, feedback[:-1], side='right')
    return np.abs(ratio - counts)


def wrong_sign_corrections(errors, corrections, threshold=SIGN_THRESHOLD):
    """Cycles whose error lies beyond threshold and whose next correction of the fine code pushes the same way
    as the error. A late feedback edge (error > 0) needs a faster DCO, so a lower fine code."""
    errors = np.asarray(errors, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if len(errors) != len(corrections):
        raise MeasureError('one correction per cycle is needed')
    if np.any(np.isnan(errors)) or np.any(np.isnan(corrections)):
        raise MeasureError('missing phase error or correction')
    big = np.abs(errors) > threshold
    return int(np.count_nonzero(big & (np.sign(corrections) == np.sign(errors)) & (corrections != 0)))


def settle_error_pct(model_cycles, transistor_cycles):
    if model_cycles is None or transistor_cycles is None:
        raise MeasureError('a run did not settle')
    if transistor_cycles <= 0:
        raise MeasureError('transistor run settled at its first cycle, no settling time to compare')
    return 100.0 * (model_cycles - transistor_cycles) / transistor_cycles


def read_vcd(path, wanted):
    """Value changes of the named signals in a VCD file: {name: (times in s, integer values)}.

    A name is a signal's own name or the end of its dotted scope path (loop_filter.fine). It must pick one
    signal: a name that two signals of different identifier codes share fails, so a path is needed there.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f'{path}: no such file')
    scale = None
    scope = []
    found = {}
    changes = {}
    now = 0.0
    lines = iter(path.read_text().split('\n'))
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == '$timescale':
            text = ' '.join(words[1:]) if len(words) > 1 else next(lines)
            text = text.replace('$end', '').strip()
            number = ''.join(c for c in text if c.isdigit())
            unit = text[len(number):].strip()
            units = {'s': 1.0, 'ms': 1e-3, 'us': 1e-6, 'ns': 1e-9, 'ps': 1e-12, 'fs': 1e-15}
            if unit not in units:
                raise MeasureError(f'{path}: timescale {text!r}')
            scale = int(number) * units[unit]
        elif words[0] == '$scope' and len(words) >= 3:
            scope.append(words[2])
        elif words[0] == '$upscope':
            scope = scope[:-1]
        elif words[0] == '$var' and len(words) >= 5:
            full = '.'.join(scope + [words[4]])
            for name in wanted:
                if full == name or full.endswith('.' + name):
                    if name in found and found[name] != words[3]:
                        raise MeasureError(f'{path}: {name} names more than one signal')
                    found[name] = words[3]
        elif words[0] == '$enddefinitions':
            missing = [name for name in wanted if name not in found]
            if missing:
                raise MeasureError(f'{path}: no signal {", ".join(missing)}')
            for name, code in found.items():
                changes.setdefault(code, ([], []))
        elif words[0].startswith('#'):
            if scale is None:
                raise MeasureError(f'{path}: no timescale')
            now = int(words[0][1:]) * scale
        elif words[0][0] in 'bB' and len(words) == 2 and words[1] in changes:
            text = words[0][1:]
            value = int(text, 2) if set(text) <= {'0', '1'} else None
            times, values = changes[words[1]]
            times.append(now)
            values.append(value)
        elif words[0][0] in '01xz' and words[0][1:] in changes:
            times, values = changes[words[0][1:]]
            times.append(now)
            values.append(int(words[0][0]) if words[0][0] in '01' else None)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasureError(f'{path}: no signal {", ".join(missing)}')
    return {name: (np.array(changes[found[name]][0]), changes[found[name]][1]) for name in wanted}


def mean_period(edges, after=-math.inf, before=math.inf):
    """Mean spacing of the edges between after and before; at least three edges are needed."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges > after) & (edges < before)]
    if len(edges) < 3:
        raise MeasureError(f'{len(edges)} edges, at least three are needed for a period')
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def rise_time(time, value, full, after=-math.inf):
    """Median 10 to 90% rise time of the rising edges after a given time; full is the high level."""
    if not full > 0:
        raise MeasureError('the high level must be positive')
    low = rising_edges(time, value, 0.1 * full)
    high = rising_edges(time, value, 0.9 * full)
    low = low[low > after]
    rises = []
    for start in low:
        later = high[high > start]
        if len(later) and not np.any((low > start) & (low < later[0])):
            rises.append(later[0] - start)
    if not rises:
        raise MeasureError('no whole rising edge')
    return float(np.median(rises))


def bus_value(time, columns, instant, level):
    """Integer on a bus at one instant, columns LSB first."""
    if not columns:
        raise MeasureError('empty bus')
    return sum(int(levels_at(time, column, [instant], level)[0]) << k for k, column in enumerate(columns))


def restart_timing(enable, reference, feedback, ring, ratio, ref_period):
    """Ring period, restart latency and skew after a phase-sync restart.

    enable, reference, feedback and ring are rising-edge times of en, the matched reference, fb and p0 after the
    restart. The latency is the time from en rising to the first feedback edge less N ring periods; the skew is
    that feedback edge against the next matched reference edge, less the frequency error's share N*T - Tref.
    """
    if len(enable) == 0:
        raise MeasureError('the ring did not restart')
    start = enable[0]
    feedback = np.asarray(feedback, dtype=float)
    feedback = feedback[feedback > start]
    reference = np.asarray(reference, dtype=float)
    reference = reference[reference > start + ref_period / 2]
    if len(feedback) == 0 or len(reference) == 0:
        raise MeasureError('no feedback or matched reference edge after the restart')
    period = mean_period(ring, start, feedback[0])
    latency = feedback[0] - start - ratio * period
    skew = feedback[0] - reference[0] - (ratio * period - ref_period)
    return period, latency, skew


def in_lock_figures(reference, feedback, ring, errors, lock, code, ratio, ref_period):
    """Lock cycle, worst count error and wrong-sign corrections over the cycles from which lock stays set.

    code is the filter's word at each reference edge (fine LSB, coarse steps included), so its difference
    from one edge to the next is the correction that followed the error at the first of them.
    """
    lock_at = lock_cycle(lock)
    if lock_at is None:
        raise MeasureError('lock flag clear at the end of the run')
    feedback = np.asarray(feedback, dtype=float)
    feedback = feedback[feedback >= reference[lock_at] - ref_period / 2]
    if len(feedback) < 3:
        raise MeasureError('fewer than three feedback edges in lock')
    count = int(np.max(count_errors(feedback, ring, ratio)))
    wrong = wrong_sign_corrections(np.asarray(errors)[lock_at:-1], np.diff(np.asarray(code, dtype=float)[lock_at:]))
    return lock_at, count, wrong



def in_lock_peak(errors, last=5):
    """Largest phase error magnitude (s) over the last cycles of a run; a missing edge there fails."""
    errors = np.asarray(errors, dtype=float)
    if last < 1 or len(errors) < last:
        raise MeasureError(f'{len(errors)} cycles, at least {last} needed')
    tail = errors[-last:]
    if np.isnan(tail).any():
        raise MeasureError(f'a feedback edge is missing in the last {last} cycles')
    return float(np.abs(tail).max())


def turn_back_cycle(errors):
    """First cycle at which the error magnitude falls and never again reaches the largest one before it.

    None when the error never turns back, for example while it walks away from zero.
    """
    size = np.abs(np.asarray(errors, dtype=float))
    if len(size) < 2 or np.isnan(size).any():
        raise MeasureError('turn-back needs two or more cycles with a feedback edge each')
    for k in range(1, len(size)):
        if size[k] < size[k - 1] and size[k:].max() < size[:k].max():
            return k
    return None

def codes_for_period(target, tmin, coarse_step, fine_step, top_coarse=127, top_fine=31, fine_mid=16):
    """Coarse code and fine word (5.6) at which tmin + coarse*coarse_step + fine*fine_step equals target.

    The coarse code is the one that puts the fine code nearest its mid-code.
    """
    if coarse_step <= 0 or fine_step <= 0:
        raise MeasureError('steps must be positive')
    coarse = int(round((target - tmin - fine_mid * fine_step) / coarse_step))
    coarse = min(max(coarse, 0), top_coarse)
    fine = (target - tmin - coarse * coarse_step) / fine_step
    if not 0 <= fine <= top_fine:
        raise MeasureError(f'no code reaches {target * 1e12:.1f} ps (fine {fine:.2f} at coarse {coarse})')
    return coarse, int(round(fine * 64))


def decision_latency(feedback, strobes, bank_edges, period):
    """Ring cycles from each feedback edge to the next strobe and to the first bank-latch change after it.

    Returns (strobe, bank) arrays, nan where no such edge follows before the next feedback edge.
    """
    feedback = np.asarray(feedback, dtype=float)
    strobes = np.asarray(strobes, dtype=float)
    bank_edges = np.asarray(bank_edges, dtype=float)
    if period <= 0:
        raise MeasureError('period must be positive')
    strobe = np.full(len(feedback), math.nan)
    bank = np.full(len(feedback), math.nan)
    for k, edge in enumerate(feedback):
        limit = feedback[k + 1] if k + 1 < len(feedback) else math.inf
        after = strobes[(strobes > edge) & (strobes < limit)]
        if len(after) == 0:
            continue
        strobe[k] = (after[0] - edge) / period
        changes = bank_edges[(bank_edges > after[0]) & (bank_edges < limit)]
        if len(changes):
            bank[k] = (changes[0] - edge) / period
    return strobe, bank
