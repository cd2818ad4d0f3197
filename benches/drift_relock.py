#!/usr/bin/env python3
"""Relock after drift: cold start at 25 C and 1.8 V, ratio steps at the ends of the temperature and supply range.

For each of the tt, ss and ff processes the model bench runs three times, one ngspice run at a time, and the
model then relocks with the band table and ratios of the cold start on the rings of each drifted condition.
Not part of CI; `make drift` runs it and writes doc/drift.md.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:] = [str(ROOT)] + [p for p in sys.path if Path(p or '.').resolve() != ROOT / 'benches']

from model import dco_table  # noqa: E402
from model import drift  # noqa: E402
from model import rislok_model as loop_model  # noqa: E402

PROCESSES = ('tt', 'ss', 'ff')
CONDITIONS = (('cold start', 25, 1.8), ('hot', 125, 1.71), ('cold', -40, 1.89))
RATIOS = (12, 18, 24)
STEPS = [(a, b) for a in RATIOS for b in RATIOS if a != b]
SKEWS = (-50e-12, 0.0, 50e-12)
CYCLES = 40
SEED = 1
LIMITS = ROOT / 'signoff' / 'rislok.limits.toml'


def locked_corners():
    """(process, temp, vdd) of each corner of the locked limits."""
    data = tomllib.loads(LIMITS.read_text())
    return {c['name']: (c['process'], c['temp'], c['vdd']) for c in data['corner']}


def run_bench(process, temp, vdd, folder, bands=(), replica_band=None, simulate=True):
    """The model bench at one process, temperature and supply, or the run already in folder; returns (table path,
    cpu_min, failure)."""
    stderr = ''
    if simulate:
        command = ['signoff', 'sim', 'signoff/rislok.toml', 'model', '--corner', process, '--samples', '0', '-j',
                   '1', '--at', f'temp={temp}', '--at', f'vdd={vdd}', '--out', str(folder)]
        environment = dict(os.environ, MODEL_BANDS=','.join(str(b) for b in bands),
                           MODEL_REPLICA_BAND='' if replica_band is None else str(replica_band))
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
        (folder.parent / f'{folder.name}.log').write_text(result.stdout + result.stderr)
        stderr = result.stderr
    logs = sorted(folder.glob('spec/model/*/command.log'))
    text = logs[0].read_text() if len(logs) == 1 else ''
    cpu = re.findall(r'^cpu_min = (\S+)', text, re.MULTILINE)
    cpu_min = float(cpu[-1]) if cpu else float('nan')
    tables = sorted(folder.glob('spec/model/*/model_table.json'))
    failed = re.search(r'^model bench failed: (.*)$', text + stderr, re.MULTILINE)
    if failed or len(tables) != 1:
        reason = failed.group(1) if failed else f'no model table under {folder} (see {folder.name}.log)'
        return None, cpu_min, reason
    return tables[0], cpu_min, ''


def worst(values):
    return max(CYCLES + 1 if v is None else v for v in values)


def measure_process(process, out, corners, simulate=True):
    """The three conditions of one process; each is a drift.Case, the cold start first."""
    cases, cold_params, stored = [], None, None
    for condition, temp, vdd in CONDITIONS:
        case = drift.Case(process, condition, temp, vdd)
        cases.append(case)
        if condition != 'cold start' and stored is None:
            case.failure = 'no cold start to relock from'
            continue
        folder = out / f'{process}-{condition.replace(" ", "-")}'
        bands = sorted(set(stored['choice'].values())) if stored else ()
        path, case.cpu_min, case.failure = run_bench(process, temp, vdd, folder, bands,
                                                     stored['replica_band'] if stored else None, simulate)
        if case.failure:
            print(f'{process}, {condition} ({temp} C, {vdd} V): model bench failed: {case.failure}')
            continue
        data = json.loads(path.read_text())
        case.settle_ns = float(data['replica_settle_ns'])
        case.window, reason = drift.window_corner(process, temp, vdd, corners, dco_table.LOCK_WINDOWS)
        params = dco_table.load_json(path, window=dco_table.LOCK_WINDOWS[case.window],
                                     near=dco_table.NEAR_WINDOWS[case.window])
        case.window_ps = params.window * 1e12
        print(f'# {process}, {condition} ({temp} C, {vdd} V): table {path.relative_to(ROOT)}, window '
              f'{case.window_ps:.1f} ps ({reason}), replica settle {case.settle_ns:.2f} ns, cpu_min {case.cpu_min:.2f}')

        if condition == 'cold start':
            cold_params, stored = params, data
            cold = [loop_model.cold_start(params.with_changes(restart_skew=s), SEED) for s in SKEWS]
            case.cold_start = max(CYCLES + 1 + loop_model.cold_start_length() if c is None else c for c in cold)
            print(f'{process}: cold start at {temp} C and {vdd} V: {case.cold_start} cycles (worst over skews)')
            continue

        band = stored['replica_band']
        case.k_low = drift.movement(cold_params.bands[band].replica_low_ratio, params.bands[band].replica_low_ratio)
        case.k_high = drift.movement(cold_params.bands[band].replica_high_ratio,
                                     params.bands[band].replica_high_ratio)
        calibration = loop_model.calibrate(cold_params.bands, np.random.default_rng(SEED))
        here = loop_model.calibrate(params.bands, np.random.default_rng(SEED))
        moved = [n for n in RATIOS if here.table[n] != calibration.table[n]]
        print(f'#   band table of the cold start: ' + ', '.join(f'N = {n}: {calibration.table[n]}' for n in RATIOS)
              + f'; a table filled here would differ at N = {moved or "none"}')
        events = set()
        for a, b in STEPS:
            results = []
            for skew in SKEWS:
                trace = loop_model.relock_trace(a, b, params.with_changes(restart_skew=skew), SEED, cycles=CYCLES,
                                                cold=cold_params)
                results.append(loop_model.held_lock_cycle(trace.lock))
                events.update(kind for _, kind in trace.events if kind != 'estimate')
            case.relock[(a, b)] = worst(results)
            figure = case.relock[(a, b)]
            print(f'{process}, {condition}: relock {a} to {b}: {figure} cycles '
                  f'({"met" if figure <= drift.RELOCK_LIMIT else "missed"}), '
                  f'skews {", ".join(str(r) for r in results)}')
        case.events = sorted(events)
        print(f'{process}, {condition}: kL moves {case.k_low:+.3f}%, kH {case.k_high:+.3f}% from the cold start')
    return cases


def made_on():
    head = subprocess.run(['git', 'rev-parse', '--short', 'HEAD'], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(['git', 'status', '--porcelain', '--untracked-files=no'], cwd=ROOT, capture_output=True,
                           text=True)
    if head.returncode != 0:
        return 'a tree outside git'
    return f'commit {head.stdout.strip()}' + (' with uncommitted changes' if dirty.stdout.strip() else '')


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument('--out', default='build/drift', help='folder for the model bench runs')
    parser.add_argument('--table', help='markdown table to write')
    parser.add_argument('--process', action='append', choices=PROCESSES, help='only these processes')
    parser.add_argument('--from-runs', action='store_true',
                        help='take the model bench runs already in --out instead of running them again')
    args = parser.parse_args()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    corners = locked_corners()

    # The table names the commit that the runs were made on, which a rebuild from runs reads back.
    stamp = out / 'made_on.txt'
    if args.from_runs:
        if not stamp.is_file():
            raise SystemExit(f'{stamp} is missing, so the runs in {out} cannot be dated')
        on = stamp.read_text().strip()
    else:
        on = made_on()
        stamp.write_text(on + '\n')

    cases = []
    for process in args.process or PROCESSES:
        cases += measure_process(process, out, corners, simulate=not args.from_runs)

    if args.table:
        command = ' '.join(['python3', 'benches/drift_relock.py'] + sys.argv[1:])
        Path(args.table).write_text(drift.markdown(cases, STEPS, command, on))
    missed = [case for case in cases if case.missed()]
    for case in missed:
        print(f'missed: {case.process}, {case.condition}' + (f' ({case.failure})' if case.failure else ''))
    print(f'drift cases: {len(cases) - len(missed)} of {len(cases)} met, '
          f'{sum(c.cpu_min for c in cases if c.cpu_min == c.cpu_min):.2f} cpu_min in the model bench runs')
    return 1 if missed else 0


if __name__ == '__main__':
    sys.exit(main())
