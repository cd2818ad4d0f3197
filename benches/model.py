#!/usr/bin/env python3
"""Relock and cold start on the model, with the DCO, replica and detector figures of this corner and sample."""
import importlib.util
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# This file's own folder would shadow the model package.
sys.path[:] = [str(ROOT)] + [p for p in sys.path if Path(p or '.').resolve() != ROOT / 'benches']

from model import measure  # noqa: E402
from model import supply  # noqa: E402
from model import rislok_model as loop_model  # noqa: E402
from model.dco_table import (BANDS, COARSE_MID, COARSE_TOP, FINE_MID, LOCK_WINDOWS, BandPeriods,  # noqa: E402
                             CornerParams, band_rows)


def load_fea_bench():
    spec = importlib.util.spec_from_file_location('fea_bench', ROOT / 'benches' / 'fea.py')
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fea_bench = load_fea_bench()
BenchError = fea_bench.BenchError
Run = fea_bench.Run

RATIOS = (12, 18, 24)
STEPS = [(a, b) for a in RATIOS for b in RATIOS if a != b]
CYCLES = 40
NEVER = CYCLES + 1                 # printed for a step whose flag is not held at the end of the run
SKEWS = (-50e-12, 0.0, 50e-12)     # the restart_skew row's bounds
# Detector search, narrower than the bbpd bench's 150 ps either side in ten halvings. We take the offset to 1 ps
# in 8 runs of the deck against 11, because that deck was over two fifths of this bench's time. The bbpd
# bench's mismatch run spans -28.5 to +17.5 ps at three sigma (whole run of commit af8cf5a), and a threshold at
# the end of the range fails the bench.
DETECTOR_SEARCH = 64e-12
DETECTOR_HALVINGS = 7

# Main ring: every run starts parked and is counted over one window with a reference edge in its middle.
# The window holds two edges of a 4.1 ns ring. The slowest picked band reaches 3.6 to 3.9 ns at coarse T.
ANCHOR_BAND = 3
ANCHOR_LEG_PERIOD = 55e-9          # period times legs of stage 0, about right at tt
TABLE_START = 1.5e-9
TABLE_WINDOW = 8.2e-9
DETAIL = {'zero': (0, FINE_MID), 'middle': (COARSE_MID, FINE_MID), 'full': (COARSE_TOP, FINE_MID),
          'fine0': (COARSE_MID, 0)}
DETAIL_ROUNDS = 3

# Replicas: header on at 0.5 ns (reference edge 0), counted from edge 1 to edge 5. Three windows 14 ns apart,
# the last at the start of the count, give the settling of the replica period. The reference stays low,
# because the capture flops move a replica's period by about 1% with the clock state, and a short window
# would not split it evenly. They run in the band of N = 12 only, because 49 ns of two rings is the largest
# cost of the bench and that band has the fewest cycles.
REPLICA_ON = 0.5e-9
REPLICA_WINDOWS = (12.5e-9, 26.5e-9, 40.5e-9)
REPLICA_WINDOW = 8.5e-9
COUNT_START = REPLICA_ON + loop_model.REF_PERIOD
COUNT_STOP = REPLICA_ON + (loop_model.CAPTURE_LAST) * loop_model.REF_PERIOD
# The replica supplies are judged as in the fea bench, each on its mean over every ring cycle against its mean
# over the first 20 ns of the count, which the replica run goes on to for this alone. The supply must be within
# 0.05% of that from the logic's first count on.
SUPPLY_TAIL = fea_bench.SUPPLY_TAIL
# Outside CI the drift cases ask for the bands of an earlier run's band table, and its replica band.
EXTRA_BANDS = 'MODEL_BANDS'
REPLICA_BAND = 'MODEL_REPLICA_BAND'
# Window periods of one ring 14 ns apart that agree to this share are taken as settled. The nominal
# replicas at tt move by about 0.04% between the last two windows, up and down.
SETTLED = 1e-3
# Three windows that turn back within this share of their mean are a settled ring seen through the
# windows' own scatter, and their mean is taken. Mismatch samples at ff scatter by up to 0.12% with the
# supply long settled (the fea bench's replica_settle was 4.8 to 9.0 ns after rep_en in the whole sign-off run
# of commit 6dc6fe2, before the first window at 12.5 ns).
SCATTER = 2e-3


# measurement

def settling(periods, centres, count_start=COUNT_START, count_stop=COUNT_STOP, settled=SETTLED, scatter=SCATTER):
    """(settled period, mean period over the count) of a ring whose period relaxes exponentially.

    periods are measured at three equally spaced instants. A change below settled between the last two is
    taken as settled. Three that turn back within scatter of their mean are settled too, at their mean.
    Otherwise the three must move one way and slow down, and the exponential through them is averaged over
    the count window.
    """
    p1, p2, p3 = (float(p) for p in periods)
    t1, t2, t3 = (float(t) for t in centres)
    if not all(math.isfinite(v) and v > 0 for v in (p1, p2, p3)):
        raise ValueError(f'replica periods {periods} are not positive numbers')
    spacing = t2 - t1
    if not (spacing > 0 and abs((t3 - t2) / spacing - 1) < 1e-6):
        raise ValueError('window centres must be equally spaced and rising')
    if abs(p3 - p2) <= settled * p3:
        return p3, p3
    if (p2 - p1) * (p3 - p2) <= 0:
        mean = (p1 + p2 + p3) / 3
        if max(p1, p2, p3) - min(p1, p2, p3) <= scatter * mean:
            return mean, mean
        raise ValueError(f'replica period {p1:.5e}, {p2:.5e}, {p3:.5e} s does not settle one way')
    ratio = (p3 - p2) / (p2 - p1)
    if ratio >= 1:
        raise ValueError(f'replica period {p1:.5e}, {p2:.5e}, {p3:.5e} s is not settling by the count')
    final = p3 + (p3 - p2) * ratio / (1 - ratio)
    tau = -spacing / math.log(ratio)
    amplitude = p3 - final
    mean = final + amplitude * tau * (math.exp(-(count_start - t3) / tau) - math.exp(-(count_stop - t3) / tau)) \
        / (count_stop - count_start)
    return final, mean


def fit_line(legs, periods):
    """Least-squares period = a + b / legs through measured bands; needs two bands of different drive."""
    x = 1.0 / np.asarray(legs, dtype=float)
    y = np.asarray(periods, dtype=float)
    if x.size < 2 or np.ptp(x) == 0:
        raise ValueError('a band fit needs two bands of different drive')
    if not np.all(np.isfinite(y) & (y > 0)):
        raise ValueError('band periods must be positive numbers')
    slope, offset = np.polyfit(x, y, 1)
    return lambda count: offset + slope / count


def choose_bands(ends, ratios=RATIOS):
    """Band of each ratio by the band table's rule on (zero, full) periods: the largest margin inside, or
    the nearest band where none holds the ratio (the model then raises cal_fail there)."""
    choice, short = {}, []
    for ratio in ratios:
        target = loop_model.REF_PERIOD / ratio

        def margin(band):
            zero, full = ends[band]
            return min(target / zero, full / target)
        best = max(sorted(ends), key=margin)
        if margin(best) <= 1:
            short.append(ratio)
        choice[ratio] = best
    return choice, short


def worst_relock(results):
    """Largest relock figure over the skews, a step that never holds the flag counting as NEVER."""
    if not results:
        raise ValueError('no relock results')
    return max(NEVER if value is None else value for value in results)


def bbpd_offset(text):
    """Detector offset (s) from the search's output. Where the search also prints its threshold, a threshold
    within one resolution of the searched range's end is a threshold beyond it, and fails."""
    values = measure.printed_values(text, ['offset_ps'])
    if 'threshold_ps' in text:
        threshold = measure.printed_values(text, ['threshold_ps'])['threshold_ps'] * 1e-12
        if abs(threshold) > DETECTOR_SEARCH - 2 * DETECTOR_SEARCH / 2 ** DETECTOR_HALVINGS:
            raise ValueError(f'detector threshold {threshold * 1e12:+.1f} ps at the end of the searched '
                             f'+-{DETECTOR_SEARCH * 1e12:.0f} ps')
    return values['offset_ps'] * 1e-12


# decks

def zero_chain(name, missing, known, drives):
    """(band, expected coarse-0 period) of each missing band, in the order to run them. Each band takes its
    expected period from the nearest band already measured or run earlier in the same deck, scaled by the ratio
    of their legs. From one band to the next that scaling holds within about 2.5%, while across three bands it
    missed band 6 by 8%, past the step check."""
    if not known:
        raise ValueError('a chain of bands needs one measured band to start from')
    available = dict(known)
    chain, remaining = [], set(missing)
    while remaining:
        band, near = min(((b, r) for b in remaining for r in available), key=lambda p: (abs(p[0] - p[1]), p))
        scale = drives[near] / drives[band]
        source = available[near]
        guess = f'{source} * {scale:.6f}' if isinstance(source, str) else source * scale
        chain.append((band, guess))
        available[band] = f'$fea_period_{name}_b{band}_zero'
        remaining.remove(band)
    return chain


def table_runs(name, bands, zero_guess, fine_band=None):
    """Coarse 0, mid-code and T in each band, in the order given, and fine 0 at mid-code in fine_band. The
    coarse-0 run takes its step from the guess, the others from it and a short probe at code T, because a
    guessed span can miss the step check where a band spans less (band 7 at ss, or a coarse bit drawn at the
    wrong weight)."""
    runs = []
    for band in bands:
        first, probe = f'{name}_b{band}_zero', f'{name}_b{band}_probe'
        middle = f'($fea_period_{first} + $fea_period_{probe}) / 2'
        periods = dict(zero=zero_guess[band], full=f'$fea_period_{probe}', middle=middle)
        if band == fine_band:
            periods['fine0'] = f'{middle} * 0.97'
        runs.append(Run(first, band, *DETAIL['zero'], period=periods.pop('zero')))
        runs.append(Run(probe, band, *DETAIL['full'], probe=True))
        for setting, period in periods.items():
            runs.append(Run(f'{name}_b{band}_{setting}', band, *DETAIL[setting], period=period))
    return runs


def run_main(env, includes, runs, name, check_step=True):
    vdd, workdir = env['vdd'], env['workdir']
    circuit = (fea_bench.fronts() + fea_bench.main_lines() + ['vsupply vdd 0 {vdd}']
               + fea_bench.enable_source('enb', inverted=True) + fea_bench.reference_source(TABLE_START, TABLE_WINDOW)
               + [f'v{port} {port} 0 0' for port in fea_bench.dco_ports()]
               + [f'xmain vdd 0 enb ref {" ".join(fea_bench.dco_ports())} fea_main'])
    text = fea_bench.deck(f'model bench, main ring, {name}', includes, circuit, runs, fea_bench.code_sources(vdd),
                          ['v(xmain.p0)'], vdd / 2, TABLE_START, TABLE_WINDOW)
    steps = fea_bench.run_deck(text, name, workdir, runs)
    if check_step:
        return {run: fea_bench.run_periods(workdir, run, steps[run], 1, vdd / 2, TABLE_START, window=TABLE_WINDOW)[0]
                for run in runs if not run.probe}
    periods = {}
    for run in runs:
        table = measure.read_columns(workdir / f'{run.name}.txt', 2)
        periods[run] = fea_bench.window_period(table[:, 0], table[:, 1], vdd / 2, TABLE_START, 0.0, TABLE_WINDOW)
    return periods


def run_replicas(env, includes, ports, band, expected):
    vdd, workdir = env['vdd'], env['workdir']
    circuit = (fea_bench.fronts() + fea_bench.replica_lines('low', ports) + fea_bench.replica_lines('high', ports)
               + ['vsupply vdd 0 {vdd}',
                  f'ven en_source 0 pwl(0 0 {REPLICA_ON:.4e} 0 {REPLICA_ON + 100e-12:.4e} {{vdd}})',
                  'ren en_source rep_en 50']
               + ['vref ref_source 0 0', 'rref ref_source ref 50'] + [f'vband{k} band{k} 0 0' for k in range(3)]
               + ['xlow vdd 0 ref rep_en band0 band1 band2 fea_replica_low',
                  'xhigh vdd 0 ref rep_en band0 band1 band2 fea_replica_high'])
    run = Run(f'replicas_b{band}', band, period=expected)
    first = REPLICA_WINDOWS[0]
    span = COUNT_START + SUPPLY_TAIL - first
    rings, supplies = ['v(xlow.ring0)', 'v(xhigh.ring0)'], ['v(xlow.vddr)', 'v(xhigh.vddr)']
    text = fea_bench.deck('model bench, replicas L and H from their header turning on', includes, circuit, [run],
                          fea_bench.band_sources(vdd), rings, vdd / 2, first, span, supplies)
    steps = fea_bench.run_deck(text, 'replicas', workdir, [run])
    table = measure.read_columns(workdir / f'{run.name}.txt', 3)
    if table[-1, 0] < fea_bench.stop_time(first, span) * (1 - 1e-6):
        raise BenchError(f'{run.name} stopped early at {table[-1, 0]:.4e} s')
    result = {}
    for column, side in ((1, 'low'), (2, 'high')):
        result[side] = [fea_bench.window_period(table[:, 0], table[:, column], vdd / 2, start, start,
                                                REPLICA_WINDOW) for start in REPLICA_WINDOWS]
    fastest = min(min(values) for values in result.values())
    if not abs(fastest / steps[run] / fea_bench.STEPS_PER_CYCLE - 1) < fea_bench.STEP_SPREAD:
        raise BenchError(f'{run.name}: time step {steps[run]:.4e} s is not a 50th of the fastest replica')

    trace = measure.read_columns(workdir / f'{run.name}_supply.txt', 3)
    if not np.array_equal(trace[:, 0], table[:, 0]):
        raise BenchError(f'{run.name}: supply and ring traces have different time points')
    settles = {}
    for column, side in ((1, 'low'), (2, 'high')):
        edges = measure.crossings(table[:, 0], table[:, column], vdd / 2, 'rising')
        settles[side] = supply.settle_instant(trace[:, 0], trace[:, column], edges, fea_bench.SUPPLY_TOLERANCE,
                                              COUNT_START)[0]
    return result, settles


def settle_figure(settles):
    """Latest replica supply settling after rep_en (s); the logic's first count must come after it."""
    latest = max(settles.values()) - REPLICA_ON
    if latest > COUNT_START - REPLICA_ON:
        raise BenchError(f'replica supply settles within {100 * fea_bench.SUPPLY_TOLERANCE:.2f}% only '
                         f'{latest * 1e9:.2f} ns after rep_en, after the logic\'s first count')
    return latest


def detector_search(text):
    """Lines of the bbpd bench's deck with the model's narrower search, which also prints its threshold."""
    lines = [line for line in text.splitlines() if 'cpu_min.sh' not in line]
    narrower = {'set lo = -150e-12': f'set lo = -{DETECTOR_SEARCH:.4e}',
                'set hi = 150e-12': f'set hi = {DETECTOR_SEARCH:.4e}',
                'while step < 11': f'while step < {DETECTOR_HALVINGS + 1}',
                'print offset_ps': 'print offset_ps\nlet threshold_ps = threshold * 1e12\nprint threshold_ps'}
    for old, new in narrower.items():
        found = [k for k, line in enumerate(lines) if line.strip() == old]
        if len(found) != 1:
            raise BenchError(f'benches/bbpd.sp has {len(found)} lines "{old}" where the model\'s search expects one')
        lines[found[0]] = new
    return lines


def run_bbpd(env):
    """The detector's threshold search of benches/bbpd.sp on this corner's models and cells."""
    workdir = env['workdir']
    lines = detector_search((ROOT / 'benches' / 'bbpd.sp').read_text().replace('$ROOT', str(ROOT)))
    lines[1:1] = [f'.include {env["header"]}', f'.include {env["netlist"]}']
    path = workdir / 'bbpd.sp'
    path.write_text('\n'.join(lines) + '\n')
    log = workdir / 'bbpd.log'
    with log.open('w') as handle:
        result = subprocess.run(['ngspice', '-b', path.name], cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or fea_bench.ERROR_LINE.search(text):
        raise BenchError(f'ngspice failed on the detector search (see {log})')
    return bbpd_offset(text)


# bench

def band_list(text):
    """Bands named in an environment setting such as '1,3,5'; an empty setting names none."""
    bands = sorted({int(word) for word in text.replace(',', ' ').split()})
    if any(not 0 <= band < BANDS for band in bands):
        raise ValueError(f'bands {bands} outside 0 to {BANDS - 1}')
    return bands


def measure_table(env, extra=(), replica_band=None):
    includes_dco, ports, drives = fea_bench.dco_source(env['netlist'])
    includes = [env['header'], env['netlist']] + includes_dco

    # One anchor at coarse 0 scaled by the drive of each band for the first band choice. Its step comes from
    # a rough guess, so it serves the choice only.
    anchors = [Run(f'anchor_b{ANCHOR_BAND}', ANCHOR_BAND, 0, period=ANCHOR_LEG_PERIOD / drives[ANCHOR_BAND])]
    anchor = run_main(env, includes, anchors, 'anchor', check_step=False)
    measured, spans, fine_band = {}, {}, None
    anchor_period = anchor[anchors[0]] * drives[ANCHOR_BAND]
    zero_fit = lambda count: anchor_period / count  # noqa: E731
    span_fit = lambda count: fea_bench.SPAN_GUESS  # noqa: E731

    detail = {}
    for round_number in range(DETAIL_ROUNDS):
        ends = {band: measured.get(band, (zero_fit(drives[band]), zero_fit(drives[band]) * span_fit(drives[band])))
                for band in range(BANDS)}
        choice, short = choose_bands(ends)
        missing = sorted((set(choice.values()) | set(extra)) - set(measured))
        if not missing:
            break
        if round_number == DETAIL_ROUNDS - 1:
            raise BenchError(f'bands {missing} still unmeasured after {DETAIL_ROUNDS} rounds')
        if fine_band is None:
            fine_band = choice[18]
        known = {b: measured[b][0] for b in measured} or {ANCHOR_BAND: anchor[anchors[0]]}
        chain = zero_chain(f'detail{round_number}', missing, known, drives)
        runs = table_runs(f'detail{round_number}', [b for b, _ in chain], dict(chain), fine_band)
        for run, period in run_main(env, includes, runs, f'detail{round_number}').items():
            setting = next(name for name, codes in DETAIL.items() if codes == (run.coarse, run.fine))
            detail[(run.band, setting)] = period
        for band in missing:
            measured[band] = (detail[(band, 'zero')], detail[(band, 'full')])
            spans[band] = detail[(band, 'full')] / detail[(band, 'zero')]
        bands = sorted(measured)
        if len(bands) >= 2:
            zero_fit = fit_line([drives[b] for b in bands], [measured[b][0] for b in bands])
        if len(spans) >= 2:
            span_fit = fit_line([drives[b] for b in spans], list(spans.values()))
        else:
            only = next(iter(spans.values()))
            span_fit = lambda count, only=only: only  # noqa: E731

    if replica_band is None:
        replica_band = choice[min(RATIOS)]
    elif replica_band not in measured:
        raise BenchError(f'replica band {replica_band} is not among the measured bands {sorted(measured)}')
    expected = detail[(replica_band, 'zero')]
    windows, settles = run_replicas(env, includes, ports, replica_band, expected)
    print(f'# replica supplies within {100 * fea_bench.SUPPLY_TOLERANCE:.2f}% of their mean over the count from '
          + ', '.join(f'{(settles[side] - REPLICA_ON) * 1e9:.2f} ns ({name})' for side, name in (('low', 'L'), ('high', 'H')))
          + f' after rep_en, band {replica_band}, mean over each ring cycle')
    print(f'replica_settle_ns = {max(settles.values()) * 1e9 - REPLICA_ON * 1e9:.3f}')
    settle = settle_figure(settles)
    centres = [start + REPLICA_WINDOW / 2 for start in REPLICA_WINDOWS]
    settled = {side: settling(windows[side], centres) for side in windows}
    replica = dict(replica_low_ratio=settled['low'][0] / detail[(replica_band, 'full')],
                   replica_high_ratio=settled['high'][0] / detail[(replica_band, 'zero')],
                   replica_low_start=settled['low'][1] / settled['low'][0],
                   replica_high_start=settled['high'][1] / settled['high'][0])

    # The table, measured bands first, the others filled from the fits. The fine bank and the coarse bank load
    # the same nodes, so the fine step of every band follows its coarse span from the one band where it is run.
    unit = (detail[(fine_band, 'middle')] - detail[(fine_band, 'fine0')]) / FINE_MID / (
        detail[(fine_band, 'full')] - detail[(fine_band, 'zero')])
    bands, filled = [], []
    nearest = lambda band: min(measured, key=lambda b: (abs(b - band), b))  # noqa: E731
    for band in range(BANDS):
        if band in measured:
            zero, middle, full = (detail[(band, s)] for s in ('zero', 'middle', 'full'))
        else:
            near = nearest(band)
            zero = zero_fit(drives[band])
            full = zero * span_fit(drives[band])
            near_zero, near_middle, near_full = (detail[(near, s)] for s in ('zero', 'middle', 'full'))
            bow = (near_middle - near_zero - (near_full - near_zero) * COARSE_MID / COARSE_TOP) / (near_full - near_zero)
            middle = zero + (full - zero) * (COARSE_MID / COARSE_TOP + bow)
            filled.append(band)
        fine = unit * (full - zero)
        bands.append(BandPeriods(zero, middle, full, fine, **replica))
    return dict(bands=bands, filled=filled, choice=choice, short=short, anchors={r.band: anchor[r] for r in anchors},
                zero_fit=zero_fit, drives=drives, replica_band=replica_band, fine_band=fine_band, windows=windows, settled=settled,
                replica_settle=settle,
                replica=replica, measured=measured)


def relock_figures(params, seed):
    figures = {}
    for step in STEPS:
        results = [loop_model.relock(*step, params.with_changes(restart_skew=skew), seed, cycles=CYCLES)
                   for skew in SKEWS]
        figures[step] = (worst_relock(results), results)
    return figures


def listed_misses(params, seed, wander):
    """The listed misses of the model's tests, re-run on the measured table: (name, figure text, passed)."""
    rows = []

    worst = []
    for residual in (0.005, -0.005):
        shifted = params.with_changes(tracking_error=residual)
        worst += [worst_relock([loop_model.relock(*step, shifted, seed, cycles=CYCLES)]) for step in STEPS]
    rows.append(('relock of every step at a 0.5% residual', f'worst {max(worst)} cycles', max(worst) <= 12))

    settle = []
    for residual in (0.0042, -0.0042):
        shifted = params.with_changes(tracking_error=residual, restart_skew=50e-12)
        for step in ((24, 12), (12, 24)):
            trace = loop_model.relock_trace(*step, shifted, seed, cycles=CYCLES)
            held = loop_model.held_lock_cycle(trace.lock)
            cycle = loop_model.settling_cycle(trace.phase_error)
            settle.append(NEVER if held is None or cycle is None else cycle)
    rows.append(('settling of 24 to 12 and 12 to 24 at a 0.42% residual and 50 ps skew',
                 f'worst cycle {max(settle)} (at most 30)', max(settle) <= 30))

    rows.append(('modulator wander at N = 12', f'{wander:.2f} ps (at most 11)', wander <= 11.0))
    return rows


def main():
    env = fea_bench.environment()
    corner, seed = env['corner'], env['seed']
    offset = run_bbpd(env)
    extra = band_list(os.environ.get(EXTRA_BANDS, ''))
    asked = band_list(os.environ.get(REPLICA_BAND, ''))
    if len(asked) > 1:
        raise ValueError(f'{REPLICA_BAND} names more than one band')
    found = measure_table(env, extra + asked, asked[0] if asked else None)
    window = LOCK_WINDOWS.get(corner)
    if window is None:
        raise BenchError(f'no lock window for corner {corner!r}')
    params = CornerParams(corner, tuple(found['bands']), window, detector_offset=offset,
                          source=f'model bench at {corner}, seed {seed}')
    (env['workdir'] / 'model_table.json').write_text(json.dumps(dict(
        corner=corner, window_ps=window * 1e12, detector_offset_ps=offset * 1e12, filled=found['filled'],
        choice=found['choice'], replica_band=found['replica_band'], replica_settle_ns=found['replica_settle'] * 1e9,
        temp=float(os.environ.get('SIGNOFF_TEMP', 'nan')), vdd=env['vdd'], seed=seed, bands=band_rows(params)), indent=1) + '\n')

    print(f'# model bench, corner {corner}, seed {seed}: transistor DCO, replicas and detector, then the model')
    if extra or asked:
        print(f'# asked for bands {extra} besides the picked ones, replica band {asked or "as picked"}')
    for band, periods in enumerate(params.bands):
        state = 'filled from the fit over band drive' if band in found['filled'] else 'measured'
        print(f'# band {band} ({state}): {periods.zero * 1e12:.1f} ps at coarse 0, {periods.middle * 1e12:.1f} at '
              f'{COARSE_MID}, {periods.full * 1e12:.1f} at {COARSE_TOP}, fine step {periods.fine_step * 1e12:.3f} ps, '
              f'bow {100 * periods.bow_fraction():+.3f}% of the span')
    anchors = ', '.join(f'band {b} {p * 1e12:.1f} ps' for b, p in found['anchors'].items())
    print(f'# anchor at coarse 0 for the first band choice: {anchors}; picked bands ' +
          ', '.join(f'N = {n}: {b}' for n, b in found['choice'].items())
          + (f'; no band holds N = {found["short"]}, nearest band shown' if found['short'] else ''))
    print(f'# bands {found["filled"]} are not simulated: coarse-0 period from a least-squares line in 1/legs through '
          f'the measured bands, span from the same line through the measured spans, bow taken from the '
          f'nearest measured band; the fine step of every band is measured in band {found["fine_band"]} '
          f'(coarse {COARSE_MID}, fine 0 and {FINE_MID}) and scaled by the band\'s coarse span')
    band = found['replica_band']
    for side, name in (('low', 'L'), ('high', 'H')):
        windows = ', '.join(f'{p * 1e12:.2f}' for p in found['windows'][side])
        final, mean = found['settled'][side]
        print(f'# replica {name}, band {band}, from its header turning on at {REPLICA_ON * 1e9:.1f} ns: '
              f'{windows} ps in the windows from {", ".join(f"{s * 1e9:.1f}" for s in REPLICA_WINDOWS)} ns, '
              f'settled {final * 1e12:.2f} ps, over the count from edge 1 to edge 5 {mean * 1e12:.2f} ps '
              f'({100 * (mean / final - 1):+.3f}%)')
    replica = found['replica']
    print(f'# replica against the main ring, settled: L {replica["replica_low_ratio"]:.4f}, '
          f'H {replica["replica_high_ratio"]:.4f} (reference low in the replica deck, half high in the main-ring '
          f'deck); the cold-start ratios take these out, and the live counts see the '
          f'replicas {100 * (replica["replica_low_start"] - 1):+.3f}% (L) and {100 * (replica["replica_high_start"] - 1):+.3f}% (H) '
          f'off their settled period. Measured in band {band} only and used for every band')
    print(f'# detector offset {offset * 1e12:+.2f} ps (threshold search of the bbpd bench, this corner and sample)')
    print(f'# lock window {window * 1e12:.1f} ps: the lockdet bench figure at {corner} without mismatch stands in, '
          f'because its 16-run search would take most of this bench\'s 2 cpu minutes')
    print('# counts: the counter and phase capture are the logic\'s arithmetic in the model (tenths, floor of the '
          'ring position), which the counter bench\'s count_merge row holds the transistor counter to')
    print(f'# relock, worst over restart skews {", ".join(f"{s * 1e12:+.0f}" for s in SKEWS)} ps (the phasesync row\'s '
          f'bounds); {NEVER} means the flag is not held at the end of the {CYCLES}-cycle run')

    for (a, b), (worst, results) in relock_figures(params, seed).items():
        print(f'# relock {a} to {b}: ' + ', '.join('never' if r is None else str(r) for r in results))
        print(f'relock_cycles = {worst}')

    cold = [loop_model.cold_start(params.with_changes(restart_skew=skew), seed) for skew in SKEWS]
    worst_cold = max(NEVER + loop_model.cold_start_length() if c is None else c for c in cold)
    print(f'# cold start: band measurement {loop_model.cold_start_length()} cycles, then the first lock at N = 24')
    print(f'cold_start_cycles = {worst_cold}')

    wanders = {}
    for ratio in (12, 24):
        cycle, wanders[ratio] = loop_model.tracking_figures(params, ratio)
        print(f'# tracking at N = {ratio}: limit cycle {cycle:.2f} ps, modulator wander {wanders[ratio]:.2f} ps (model)')

    worst_hold = 0.0
    for ratio in (12, 24):
        peak, step, phase, kept = loop_model.hold_excursion(params, ratio)
        print(f'# hold at N = {ratio}: peak {peak * 1e12:.1f} ps after a step of {step:+d} fine LSB in lock at the '
              f'tracking floor, sdm_clk phase {phase}, worst of both steps and four phases'
              + ('' if kept else '; a case lost the flag or the window'))
        worst_hold = max(worst_hold, peak)
    print(f'# near window {params.near[0] * 1e12:+.1f} to {params.near[1] * 1e12:+.1f} ps: the lockdet bench figure '
          f'at {corner} without mismatch')
    print(f'hold_excursion_ps = {worst_hold * 1e12:.1f}')

    for name, figure, passed in listed_misses(params, seed, wanders[12]):
        print(f'# listed miss of the model tests, {name}: {figure}, {"passed" if passed else "missed"}')


if __name__ == '__main__':
    try:
        main()
    except (BenchError, ValueError, FileNotFoundError, KeyError) as error:
        print(f'model bench failed: {error}', file=sys.stderr)
        print(f'cpu_min = {fea_bench.cpu_minutes():.3f}')
        sys.exit(1)
    print(f'cpu_min = {fea_bench.cpu_minutes():.3f}')
