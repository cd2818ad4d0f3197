#!/usr/bin/env python3
"""Relock after drift: cold start at 25 C and 1.8 V, ratio steps at the ends of the temperature and supply range.

Runs the model bench three times at the tt process (one ngspice run at a time), then the model with the band
table and ratios of the cold start and the rings of the drifted table. Not part of CI.
"""
import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:] = [str(ROOT)] + [p for p in sys.path if Path(p or '.').resolve() != ROOT / 'benches']

from model import dco_table  # noqa: E402
from model import rislok_model as loop_model  # noqa: E402

RATIOS = (12, 18, 24)
STEPS = [(a, b) for a in RATIOS for b in RATIOS if a != b]
SKEWS = (-50e-12, 0.0, 50e-12)
CYCLES = 40
SEED = 1

# The lock window is the lockdet bench's figure at a process corner. Hot and low supply takes the tt figure,
# which is narrower than that of ss at the same temperature and supply; cold and high supply takes the ff
# figure, which is narrower than tt at -40 C.
CONDITIONS = {
    'cold-start': dict(temp=25, vdd=1.8, window='tt'),
    'hot': dict(temp=125, vdd=1.71, window='tt'),
    'cold': dict(temp=-40, vdd=1.89, window='ff'),
}


def measure(name, out, bands=(), replica_band=None):
    """The model bench at the tt process and one temperature and supply, simulating the given bands and
    replica band besides its own picks; returns its parameter table."""
    condition = CONDITIONS[name]
    folder = out / name
    command = ['signoff', 'sim', 'signoff/rislok.toml', 'model', '--corner', 'tt', '--samples', '0', '-j', '1',
               '--at', f'temp={condition["temp"]}', '--at', f'vdd={condition["vdd"]}', '--out', str(folder)]
    environment = dict(os.environ, MODEL_BANDS=','.join(str(b) for b in bands),
                       MODEL_REPLICA_BAND='' if replica_band is None else str(replica_band))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    tables = sorted(folder.glob('**/model_table.json'))
    if len(tables) != 1:
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit(f'{name}: expected one model table under {folder}, found {len(tables)}')
    params = dco_table.load_json(tables[0], window=dco_table.LOCK_WINDOWS[condition['window']])
    logs = sorted(folder.glob('**/command.log'))
    return params, tables[0], logs[0] if logs else None


def worst(values):
    return max(CYCLES + 1 if v is None else v for v in values)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument('--out', default='build/drift', help='folder for the three model bench runs')
    out = ROOT / parser.parse_args().out
    # The drifted runs simulate the bands of the cold start's table and its replica band as well as their own,
    # so that the rings the stored entries point at are measured, not filled.
    tables = {'cold-start': measure('cold-start', out)}
    stored = json.loads(tables['cold-start'][1].read_text())
    bands = sorted(set(stored['choice'].values()))
    for name in ('hot', 'cold'):
        tables[name] = measure(name, out, bands, stored['replica_band'])
    cold_start_params = tables['cold-start'][0]

    for name, (params, path, log) in tables.items():
        condition = CONDITIONS[name]
        print(f'# {name}: tt process, {condition["temp"]} C, {condition["vdd"]} V, table {path.relative_to(ROOT)}, '
              f'window {params.window * 1e12:.1f} ps (lockdet at {condition["window"]}), detector offset '
              f'{params.detector_offset * 1e12:+.2f} ps')
        calibration = loop_model.calibrate(cold_start_params.bands, np.random.default_rng(SEED))
        here = loop_model.calibrate(params.bands, np.random.default_rng(SEED))
        drifted = [n for n in RATIOS if here.table[n] != calibration.table[n]]
        print('#   band table of the cold start: ' + ', '.join(f'N = {n}: {calibration.table[n]}' for n in RATIOS)
              + f'; a table filled here would differ at N = {drifted or "none"}')

    cycles = [loop_model.cold_start(cold_start_params.with_changes(restart_skew=s), SEED) for s in SKEWS]
    print(f'cold start at 25 C and 1.8 V: {worst(cycles)} cycles (worst over skews)')

    for name in ('hot', 'cold'):
        params = tables[name][0]
        for a, b in STEPS:
            results, events = [], set()
            for skew in SKEWS:
                trace = loop_model.relock_trace(a, b, params.with_changes(restart_skew=skew), SEED, cycles=CYCLES,
                                                cold=cold_start_params)
                results.append(loop_model.held_lock_cycle(trace.lock))
                events.update(kind for _, kind in trace.events if kind != 'estimate')
            figure = worst(results)
            print(f'{name}: relock {a} to {b}: {figure} cycles ({"met" if figure <= 12 else "missed"}), '
                  f'skews {", ".join(str(r) for r in results)}' + (f'; {", ".join(sorted(events))}' if events else ''))


if __name__ == '__main__':
    main()
