#!/usr/bin/env python3
"""FEA code error on the transistor DCO: ring periods, counts in tenths, the logic's arithmetic, the ring at F."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.dco_table import COARSE_MID, COARSE_TOP, FINE_MID, FINE_TOP, BANDS, BandPeriods, band_rows  # noqa: E402
from model.rislok_model import (CALIBRATION_SETTINGS, ESTIMATE_PERIODS, REF_PERIOD, calibrate,  # noqa: E402
                                fea_code)

RATIOS = range(12, 25)
CYCLES = 12
SKIP = 3
SETTLE = 30e-9
STEPS_PER_CYCLE = 50
CODE_EDGE = 100e-12
PROBE_WINDOWS = (40e-9, 80e-9, 160e-9, 320e-9)
PROBE_SETTING = (COARSE_TOP, FINE_TOP)
BAND_SPAN = 1.8
# Two decks take different time steps, which moves a period by up to about 0.02% at ff; a wrong ring or
# load moves it by far more.
MATCH_TOLERANCE = 5e-4


class BenchError(Exception):
    pass


# deck

def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def bit_source(name, node, levels, starts):
    """PWL source for one code bit, stepping at the segment starts with 100 ps edges."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], starts[1:]):
        previous = points[-1][1]
        if level != previous:
            points += [(start, previous), (start + CODE_EDGE, level)]
    text = ' '.join(f'{t:.4e} {{vdd*{v}}}' for t, v in points)
    return f'v{name} {node} 0 pwl({text})'


RINGS = ('main', 'low', 'high')


def ring_lines(ring, supply):
    band = ' '.join(f'band{k}' for k in range(3))
    coarse = ' '.join(f'{ring}_c{k}' for k in range(7))
    fine = ' '.join(f'{ring}_f{k}' for k in range(5))
    taps = ' '.join(f'{ring}_p{k}' for k in range(5))
    enable = f'en_{ring}'
    lines = [f'x{ring} {supply} 0 {enable} {band} {coarse} {fine} {taps} dco']
    # next stages: counter taps and clock buffer, divider tap
    lines.append(f'x{ring}_cnt0 {supply} 0 {ring}_p0 {ring}_p0n cnt_inv m=2')
    lines.append(f'x{ring}_cntck {supply} 0 {ring}_p0n {ring}_ck cnt_inv m=8')
    for k in range(1, 5):
        lines.append(f'x{ring}_cnt{k} {supply} 0 {ring}_p{k} {ring}_dummy{k} cnt_inv m=2')
    lines.append(f'x{ring}_div {supply} 0 {ring}_p0 {ring}_divck div_tap')
    return lines


def deck(title, includes, segments, starts, step, replicas_on, waveform):
    """Three rings on one deck; every deck has the same devices in the same order, so a mismatch
    sample draws the same values in each run and the main ring stays the same ring throughout."""
    stop = starts[-1]
    lines = [f'* {title}'] + [f'.include {path}' for path in includes]
    lines += ['.options method=trap', 'vsupply vdd 0 {vdd}']

    # Every ring starts from its stopped state with en low, because a ring held at its
    # mid-rail operating point can take many nanoseconds to break out. A replica is powered
    # only in the segments that measure it, as in an estimate, and its ring starts 1 ns later.
    lines.append('vrun_main en_main 0 pwl(0 0 1n 0 1.1n {vdd})')
    for ring in ('low', 'high'):
        power = [int(replicas_on and s.get(f'{ring}_on', True)) for s in segments]
        lines.append(bit_source(f'rep_{ring}', f'rep_{ring}', power, starts))
        lines.append(bit_source(f'run_{ring}', f'en_{ring}', [0] + power, [0.0] + [t + 1e-9 for t in starts]))
    lines.append('xheader_low vdd 0 rep_low vddr_low dco_header')
    lines.append('xheader_high vdd 0 rep_high vddr_high dco_header')

    lines += ring_lines('main', 'vdd') + ring_lines('low', 'vddr_low') + ring_lines('high', 'vddr_high')

    band = segments[0]['band']
    for k, level in enumerate(bits(band, 3)):
        lines.append(f'vband{k} band{k} 0 {{vdd*{level}}}')
    starts = starts[:-1]
    for ring in RINGS:
        for k in range(7):
            levels = [bits(s[ring][0], 7)[k] for s in segments]
            lines.append(bit_source(f'{ring}_c{k}', f'{ring}_c{k}', levels, starts))
        for k in range(5):
            levels = [bits(s[ring][1], 5)[k] for s in segments]
            lines.append(bit_source(f'{ring}_f{k}', f'{ring}_f{k}', levels, starts))

    lines += [f'.tran {step:.4e} {stop:.4e} 0 {step:.4e}', '.control', 'set num_threads=1', 'run',
              'set wr_singlescale', f'wrdata {waveform} v(main_p0) v(low_p0) v(high_p0)', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def run_deck(text, name, workdir):
    path = workdir / f'{name}.sp'
    path.write_text(text)
    log = workdir / f'{name}.log'
    with log.open('w') as handle:
        result = subprocess.run(['ngspice', '-b', path.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=3600)
    output = log.read_text()
    if result.returncode != 0 or re.search(r'^\s*error', output, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f'ngspice failed on {name} (see {log})')
    return workdir / f'{name}.txt'


def segment_starts(lengths):
    """Segment boundaries from their lengths, the end of the run last."""
    return [float(x) for x in np.concatenate([[0.0], np.cumsum(lengths)])]


def segment_periods(waveform, starts, threshold, settle=CODE_EDGE):
    """Mean p0 period of each ring in each segment, from settle after its start and SKIP edges on."""
    table = measure.read_columns(waveform, 4)
    time = table[:, 0]
    if time[-1] < 0.99 * starts[-1]:
        raise BenchError(f'{waveform} ends at {time[-1]:.3e} s, before the last segment')
    result = []
    for lo, hi in zip(starts[:-1], starts[1:]):
        row = {}
        for column, ring in enumerate(RINGS, 1):
            edges = measure.crossings(time, table[:, column], threshold, 'rising')
            edges = edges[(edges > lo + settle) & (edges < hi)]
            if edges.size < SKIP + 8:
                row[ring] = math.nan
            else:
                row[ring] = measure.mean_period(edges, skip=SKIP)
        result.append(row)
    return result


# bench

def find_blocks(netlist):
    """Include the DCO block files unless the cell netlist already defines them."""
    text = Path(netlist).read_text()
    includes = []
    for name in ('dco', 'dco_header'):
        if re.search(rf'^\s*\.subckt\s+{name}\s', text, re.IGNORECASE | re.MULTILINE):
            continue
        for path in (ROOT / 'spice' / 'dco.spice', ROOT / 'spice' / f'{name}.spice'):
            if path.is_file() and re.search(rf'^\s*\.subckt\s+{name}\s', path.read_text(),
                                            re.IGNORECASE | re.MULTILINE):
                if path not in includes:
                    includes.append(path)
                break
        else:
            raise BenchError(f'subcircuit {name} is in neither the cell netlist nor spice/')
    return includes


def parallel(jobs, function):
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(function, jobs))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--bands', default=','.join(str(b) for b in range(BANDS)))
    arguments = parser.parse_args()

    try:
        header = os.environ['SIGNOFF_HEADER']
        netlist = os.environ['SIGNOFF_NETLIST']
        workdir = Path(os.environ['SIGNOFF_DIR'])
        vdd = float(os.environ['SIGNOFF_VDD'])
        corner = os.environ.get('SIGNOFF_CORNER', '')
        seed = int(os.environ.get('SIGNOFF_SEED') or 1)
    except (KeyError, ValueError) as error:
        raise BenchError(f'signoff environment incomplete: {error}') from None
    includes = [header, netlist] + [str(p) for p in find_blocks(netlist)]
    threshold = vdd / 2
    bands = [int(b) for b in arguments.bands.split(',')]

    # probe at the slowest code sets the segment length; the step is set for a ring BAND_SPAN faster
    def probe(band):
        segments = [dict(band=band, main=PROBE_SETTING, low=PROBE_SETTING, high=PROBE_SETTING)]
        for window in PROBE_WINDOWS:
            starts = [0.0, window]
            text = deck(f'fea probe, band {band}', includes, segments, starts, window / 1000, True,
                        f'probe{band}.txt')
            slow = segment_periods(run_deck(text, f'probe{band}', workdir), starts, threshold)[0]['main']
            if not math.isnan(slow):
                return slow / BAND_SPAN, slow
        raise BenchError(f'band {band}: ring too slow or stopped in the probe')

    limits = dict(zip(bands, parallel(bands, probe)))

    # cold-start points of every band, all three rings
    def cold_start(band):
        fast, slow = limits[band]
        segments = [dict(band=band, main=s, low=s, high=s, low_on=s == (COARSE_TOP, FINE_MID),
                         high_on=s == (0, FINE_MID)) for s in CALIBRATION_SETTINGS]
        starts = segment_starts([SETTLE + (CYCLES + 1) * slow] * len(segments))
        text = deck(f'fea cold-start periods, band {band}', includes, segments, starts,
                    fast / STEPS_PER_CYCLE, True, f'band{band}.txt')
        result = segment_periods(run_deck(text, f'band{band}', workdir), starts, threshold, SETTLE)
        for setting, row in zip(CALIBRATION_SETTINGS, result):
            wanted = [row['main']] + [row[ring] for ring, code in (('low', (COARSE_TOP, FINE_MID)),
                                                                  ('high', (0, FINE_MID))) if setting == code]
            if any(math.isnan(v) for v in wanted):
                raise BenchError(f'band {band} at {setting}: too few ring edges')
        return dict(zip(CALIBRATION_SETTINGS, result))

    measured = dict(zip(bands, parallel(bands, cold_start)))
    table = []
    for band in range(BANDS):
        if band not in measured:
            raise BenchError(f'band {band} not simulated')
        m = measured[band]
        zero, middle, full = (m[(c, FINE_MID)]['main'] for c in (0, COARSE_MID, COARSE_TOP))
        fine_step = (middle - m[(COARSE_MID, 0)]['main']) / FINE_MID
        table.append(BandPeriods(zero, middle, full, fine_step,
                                 m[(COARSE_TOP, FINE_MID)]['low'] / full,
                                 m[(0, FINE_MID)]['high'] / zero))

    # estimate for every ratio at both counter outcomes of each replica
    rng = np.random.default_rng(seed)
    calibration = calibrate(table, rng)
    # A ratio outside every band raises cal_fail in the logic. We still run the estimate in the
    # nearest band, whose clamped code shows how far the DCO falls short, so the row fails with a figure.
    cases = {}
    short = []
    for ratio in RATIOS:
        band = calibration.band_for(ratio)
        if band is None:
            band = calibration.nearest_band(ratio)
            short.append(ratio)
        periods = table[band]
        window = ESTIMATE_PERIODS * REF_PERIOD
        low = window * 10 / (periods.full * periods.replica_low_ratio)
        high = window * 10 / (periods.zero * periods.replica_high_ratio)
        for count_low in sorted({math.floor(low), math.ceil(low)}):
            for count_high in sorted({math.floor(high), math.ceil(high)}):
                status, coarse, word = fea_code(ratio, count_low, count_high, calibration, band)
                cases[(ratio, count_low, count_high)] = (status, band, coarse, word)

    # The main ring at F, replicas off. We simulate the integer fine code below the word and add the
    # fraction with the fine step measured in the same band, which is what the modulator averages to.
    points = {}
    for status, band, coarse, word in cases.values():
        points.setdefault(band, set()).add((coarse, word >> 6))

    def at_code(band):
        fast, slow = limits[band]
        codes = [(0, FINE_MID)] + sorted(points[band])
        segments = [dict(band=band, main=c, low=(COARSE_TOP, FINE_MID), high=(0, FINE_MID)) for c in codes]
        # The first segment repeats the cold-start deck's first segment exactly, for the identity check.
        lengths = [SETTLE + (CYCLES + 1) * slow] + [SETTLE + (CYCLES + 2) * table[band].period(*c)
                                                    for c in codes[1:]]
        starts = segment_starts(lengths)
        text = deck(f'fea main ring at the estimate, band {band}', includes, segments, starts,
                    fast / STEPS_PER_CYCLE, False, f'code{band}.txt')
        result = segment_periods(run_deck(text, f'code{band}', workdir), starts, threshold, SETTLE)
        return dict(zip(codes, (row['main'] for row in result)))

    code_bands = sorted(points)
    at = dict(zip(code_bands, parallel(code_bands, at_code)))

    # the same ring in both decks
    for band in code_bands:
        again, first = at[band][(0, FINE_MID)], table[band].zero
        if not abs(again / first - 1) < MATCH_TOLERANCE:
            raise BenchError(f'band {band}: main ring at code 0 gives {again:.5e} s here and {first:.5e} s '
                             'in the cold-start deck, so the decks hold different rings')

    # figures
    print(f'corner {corner}, seed {seed}, transistor DCO')
    print('N band coarse fine_word count_l count_h error_pct')
    for ratio in RATIOS:
        errors = []
        for (n, count_low, count_high), (status, band, coarse, word) in cases.items():
            if n != ratio:
                continue
            fine = word >> 6
            weight = (word & 63) / 64 if fine < FINE_TOP else 0.0
            period = at[band][(coarse, fine)] + weight * table[band].fine_step
            if math.isnan(period):
                raise BenchError(f'N = {ratio}: ring gave too few edges at the estimate')
            error = (REF_PERIOD / ratio / period - 1) * 100
            errors.append(error)
            print(f'  {ratio} {band} {coarse} {word / 64:.4f} {count_low} {count_high} {error:+.3f} {status}')
        if ratio in short:
            print(f'  {ratio}: no band holds 40N, the logic raises cal_fail; nearest band shown')
        print(f'error_pct = {measure.worst_signed(errors):.4f}')

    for band, periods in enumerate(table):
        print(f'bow_pct = {100 * periods.bow_fraction():.4f}')
    rows = band_rows(type('P', (), {'bands': table})())
    (workdir / 'dco_table.json').write_text(json.dumps(dict(
        corner=corner, source=f'fea bench, corner {corner}, seed {seed}', bands=rows), indent=1))


if __name__ == '__main__':
    try:
        main()
    except (BenchError, ValueError, FileNotFoundError, subprocess.TimeoutExpired) as error:
        print(f'fea bench failed: {error}', file=sys.stderr)
        sys.exit(1)
