import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'benches'))

import loop  # noqa: E402
from model import loopmeasure  # noqa: E402

VDD = 1.8
EDGE = 50e-12


def pulses(times, width=5e-9):
    points = [(0.0, 0.0)]
    for t in times:
        points += [(t, 0.0), (t + EDGE, VDD), (t + width, VDD), (t + width + EDGE, 0.0)]
    return ' '.join(f'{t:.6e} {v:g}' for t, v in points)


def monitored_run(tmp_path, errors, held=None, run_low=()):
    """ngspice on ideal sources: a reference edge per period and a feedback edge moved by errors[k]."""
    if shutil.which('ngspice') is None:
        pytest.fail('ngspice is not installed')
    cycles = len(errors) - 1
    reference = [loop.FIRST_EDGE + k * loop.REF_PERIOD for k in range(loop.LEAD_EDGES + len(errors))]
    feedback = [reference[loop.LEAD_EDGES + k] + error for k, error in enumerate(errors) if k not in run_low]
    run = [(0.0, VDD)]
    for k in run_low:
        t = reference[loop.LEAD_EDGES + k]
        run += [(t - 5e-9, VDD), (t - 5e-9 + EDGE, 0.0), (t + 5e-9, 0.0), (t + 5e-9 + EDGE, VDD)]
    monitor = loop.Monitor('test run, tt', tmp_path / 'progress.txt', cycles, loop.LEAD_EDGES, 0.0, VDD, held=held)
    stop = reference[-1] + 3e-9
    deck = ['monitor test', f'vref ref_m 0 pwl({pulses(reference, 20e-9)})', f'vfb fb 0 pwl({pulses(feedback)})',
            f'vlock lock 0 {VDD}', f'vrun run 0 pwl({" ".join(f"{t:.6e} {v:g}" for t, v in run)})',
            'rref ref_m 0 1k', 'rfb fb 0 1k', '.control', 'set num_threads=1', 'save v(ref_m) v(fb) v(lock) v(run)']
    deck += monitor.control(20e-12, stop)
    deck += ['echo loop_run_done', '.endc', '.end']
    path = tmp_path / 'monitor.sp'
    path.write_text('\n'.join(deck) + '\n')
    with open(path.with_suffix('.log'), 'w') as log:
        subprocess.run(['ngspice', '-b', str(path)], stdout=log, stderr=subprocess.STDOUT, cwd=tmp_path, check=True)
    lines = (tmp_path / 'progress.txt').read_text().splitlines()
    return loop.monitor_last_cycle(path), lines


def printed_errors(lines):
    values = []
    for line in lines:
        if ' cycle ' in line and 'phase error' in line:
            text = line.split('phase error')[1].split()[0]
            values.append(np.nan if text == 'none' else float(text))
    return np.array(values)


def test_monitor_prints_each_cycle_with_sign(tmp_path):
    errors = [-700e-12, 300e-12, -30e-12, 12e-12]
    last, lines = monitored_run(tmp_path, errors)
    assert last == 3
    assert lines[0] == 'test run tt: running'
    assert printed_errors(lines) == pytest.approx([-700, 300, -30, 12], abs=0.1)
    assert all(line.endswith('lock 1') for line in lines[1:])


def test_monitor_ends_after_six_edges_in_band(tmp_path):
    # in the band from cycle 3; the excursion at cycle 5 starts the count again at 6
    errors = [400e-12, -90e-12, 30e-12, 20e-12, -10e-12, 26e-12, 5e-12, -24e-12, 3e-12, 1e-12, 2e-12, 0.0, 4e-12, 9e-12,
              60e-12, 1e-12]
    last, lines = monitored_run(tmp_path, errors, held=6)
    assert last == 11
    assert 'run ends at cycle 11' in lines[-1]
    printed = printed_errors(lines)
    assert len(printed) == 12
    assert loopmeasure.settle_cycle(printed * 1e-12) == 6


def test_monitor_runs_to_its_length_when_never_held(tmp_path):
    errors = [100e-12, 10e-12, 10e-12, -40e-12, 10e-12, 10e-12]
    last, lines = monitored_run(tmp_path, errors, held=6)
    assert last == 5
    assert printed_errors(lines) == pytest.approx([100, 10, 10, -40, 10, 10], abs=0.1)


def test_monitor_counts_a_stopped_ring_as_outside(tmp_path):
    errors = [5e-12, 5e-12, 5e-12, 5e-12, 5e-12, 5e-12, 5e-12, 5e-12]
    last, lines = monitored_run(tmp_path, errors, held=6, run_low=(2,))
    printed = printed_errors(lines)
    assert np.isnan(printed[2])
    assert last == 7


def test_monitor_last_cycle_missing_fails(tmp_path):
    deck = tmp_path / 'run.sp'
    deck.with_suffix('.log').write_text('loop_run_done\n')
    with pytest.raises(loop.BenchError):
        loop.monitor_last_cycle(deck)


def test_monitor_lets_hold_no_redirection():
    # ngspice takes < and > in a let as redirections and writes stray files
    monitor = loop.Monitor('run, tt', Path('/tmp/progress.txt'), 30, 2, 0.0, 1.8, held=6)
    for line in monitor.control(1e-10, 1e-6):
        if line.strip().startswith(('let', 'if', 'while')):
            assert '<' not in line and '>' not in line and '&' not in line.replace('$&', ''), line


def band_table(zeros, tops):
    return {band: (zero, top) for band, (zero, top) in enumerate(zip(zeros, tops))}


@pytest.mark.parametrize('ratio', [12, 24])
def test_pick_band_matches_a_search_of_all_bands(ratio):
    # eight bands 12% apart, each spanning 40%; band index up is faster
    zeros = [3.6e-9 / 1.12 ** b for b in range(8)]
    tops = [z * 1.4 for z in zeros]
    table = band_table(zeros, tops)
    measured = []
    best = max(range(8), key=lambda b: loop.band_margins(table, ratio)[b])
    for start in range(8):
        measured.clear()
        band, _ = loop.pick_band(ratio, 'tt', lambda b: (measured.append(b), table[b])[1], start=start)
        assert band == best
        assert len(set(measured)) <= abs(start - best) + 2


def test_pick_band_refuses_a_ratio_no_band_holds():
    table = band_table([1e-9] * 8, [1.1e-9] * 8)
    with pytest.raises(loop.BenchError):
        loop.pick_band(24, 'tt', lambda b: table[b], start=3)
