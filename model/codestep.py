"""Phase kick of a code step through the bank latch: a ring stepped through the latch against its twin whose
code lines all switch at once, and the spread of the line arrivals."""
from pathlib import Path

import numpy as np

from model import measure

COARSE_LINES = tuple(f'v(q{k})' for k in range(7))
FINE_LINES = tuple(f'v(q{k})' for k in range(7, 13))
# each group's most significant line comes last; it times the step
STEPS = (('coarse', COARSE_LINES), ('fine', FINE_LINES))
COLUMNS = ('v(vdd)', 'v(pa)', 'v(pb)') + COARSE_LINES + FINE_LINES
# late edges start a ring period after a step, once every stage has switched on the settled lines; steps one
# sdm_clk apart then leave exactly three edges between them
SETTLE_PERIODS = 1.0
MIN_EDGES = 3


class StepError(Exception):
    pass


def load(path, names=COLUMNS):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames); a repeated time point keeps its later row."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f'{path}: no such file')
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise StepError(f'{path}: no data')
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise StepError(f'{path}: no column {", ".join(missing)}')
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise StepError(f'{path}: unparsed line ({error})') from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise StepError(f'{path}: ragged rows')
    if not np.all(np.isfinite(table)):
        raise StepError(f'{path}: non-finite value')
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise StepError(f'{path}: time runs backwards')
    keep = np.append(step > 0, True)
    columns = {name: table[keep, header.index(name)] for name in names}
    columns['time'] = table[keep, 0]
    return columns


def arrivals(time, columns, lines, level):
    """Crossing time of each line of a group, each line crossing exactly once."""
    found = {}
    for name in lines:
        times = measure.crossings(time, columns[name], level, 'both')
        if times.size != 1:
            raise StepError(f'{name} crosses mid-supply {times.size} times, once expected')
        found[name] = float(times[0])
    return found


def edge_offsets(time, ring, twin, level):
    """Rising edges of the ring and ring minus twin at each of them, edge for edge."""
    ours = measure.crossings(time, ring, level, 'rising')
    theirs = measure.crossings(time, twin, level, 'rising')
    count = min(ours.size, theirs.size)
    if count < 2 * MIN_EDGES or abs(ours.size - theirs.size) > 1:
        raise StepError(f'{ours.size} and {theirs.size} ring edges, too few or unpaired')
    ours, theirs = ours[:count], theirs[:count]
    period = float(np.median(np.diff(ours)))
    offsets = ours - theirs
    if np.any(np.abs(offsets) > period / 4):
        raise StepError('ring and twin edges more than a quarter period apart')
    return ours, offsets, period


def step_figures(columns):
    """Per step: phase kick (ring minus twin, late edges after the step less those before, seconds), line
    arrival spread (seconds) and instant; plus the widest spread of the offsets inside any window."""
    time = columns['time']
    level = 0.5 * float(np.median(columns['v(vdd)']))
    edges, offsets, period = edge_offsets(time, columns['v(pa)'], columns['v(pb)'], level)

    steps = []
    for name, lines in STEPS:
        arrive = arrivals(time, columns, lines, level)
        values = list(arrive.values())
        steps.append(dict(name=name, instant=arrive[lines[-1]], skew=max(values) - min(values)))
    steps.sort(key=lambda step: step['instant'])

    # windows: from the second edge to the first step, then from each step's late edges to the next step
    starts = [edges[1]] + [step['instant'] + SETTLE_PERIODS * period for step in steps]
    ends = [step['instant'] for step in steps] + [np.inf]
    means, spread = [], 0.0
    for start, end in zip(starts, ends):
        inside = offsets[(edges >= start) & (edges < end)]
        if inside.size < MIN_EDGES:
            raise StepError(f'{inside.size} ring edges between {start * 1e9:.2f} and {end * 1e9:.2f} ns, '
                            f'at least {MIN_EDGES} needed')
        means.append(float(np.mean(inside)))
        spread = max(spread, float(np.ptp(inside)))
    for k, step in enumerate(steps):
        step['phase'] = means[k + 1] - means[k]
    return {step['name']: step for step in steps}, spread, period
