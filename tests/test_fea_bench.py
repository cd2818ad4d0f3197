"""Window periods, netlist pieces and ties of the fea bench."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location('fea_bench', ROOT / 'benches' / 'fea.py')
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def two_rate_ring(first, second, switch, stop, points=400000):
    """Square wave at one period until switch and another after it, phase continuous."""
    time = np.linspace(0.0, stop, points + 1)
    phase = np.where(time < switch, time / first, switch / first + (time - switch) / second)
    return time, np.where((phase % 1.0) < 0.5, 1.8, 0.0)


# window periods

@pytest.mark.parametrize('first, second', [(2.0e-9, 2.1e-9), (2.1e-9, 2.0e-9), (3.3e-9, 3.2e-9)])
def test_window_period_counts_each_half_at_its_own_rate(first, second):
    start = bench.MAIN_START
    middle = start + bench.WINDOW / 2
    time, wave = two_rate_ring(first, second, middle, bench.stop_time(start))
    expected = bench.WINDOW / (bench.WINDOW / 2 / first + bench.WINDOW / 2 / second)
    period = bench.window_period(time, wave, 0.9, start, 0.0)
    assert period == pytest.approx(expected, rel=1e-4)


def test_window_period_of_a_stopped_ring_fails():
    time = np.linspace(0.0, bench.stop_time(bench.MAIN_START), 10001)
    wave = np.where(time < 3e-9, 0.0, 1.8)
    with pytest.raises(bench.BenchError):
        bench.window_period(time, wave, 0.9, bench.MAIN_START, 0.0)


def test_window_period_ignores_edges_before_the_given_instant():
    start = bench.REPLICA_START
    time, wave = two_rate_ring(2.5e-9, 2.5e-9, 0.0, bench.stop_time(start))
    wave = np.where((time > 9e-9) & (time < 9.07e-9), 1.8, wave)
    assert bench.window_period(time, wave, 0.9, start, start) == pytest.approx(2.5e-9, rel=1e-4)


def test_run_periods_refuses_a_run_that_stops_early(tmp_path):
    start = bench.MAIN_START
    time, wave = two_rate_ring(2e-9, 2e-9, 0.0, bench.stop_time(start) / 2, points=20000)
    np.savetxt(tmp_path / 'short.txt', np.column_stack([time, wave]))
    with pytest.raises(bench.BenchError):
        bench.run_periods(tmp_path, bench.Run('short', 0), 2e-9 / 50, 1, 0.9, start)


@pytest.mark.parametrize('steps, good', [(50, True), (48, True), (30, False), (80, False)])
def test_run_periods_holds_the_step_to_a_50th_of_the_period(tmp_path, steps, good):
    start = bench.MAIN_START
    time, wave = two_rate_ring(2e-9, 2e-9, 0.0, bench.stop_time(start), points=40000)
    np.savetxt(tmp_path / 'ring.txt', np.column_stack([time, wave]))
    if good:
        period, = bench.run_periods(tmp_path, bench.Run('ring', 0), 2e-9 / steps, 1, 0.9, start)
        assert period == pytest.approx(2e-9, rel=1e-4)
    else:
        with pytest.raises(bench.BenchError):
            bench.run_periods(tmp_path, bench.Run('ring', 0), 2e-9 / steps, 1, 0.9, start)


def test_run_periods_checks_the_fastest_of_two_rings(tmp_path):
    start = bench.REPLICA_START
    window = bench.REPLICA_WINDOW
    time, slow = two_rate_ring(3e-9, 3e-9, 0.0, bench.stop_time(start, window), points=40000)
    _, fast = two_rate_ring(2e-9, 2e-9, 0.0, bench.stop_time(start, window), points=40000)
    np.savetxt(tmp_path / 'pair.txt', np.column_stack([time, slow, fast]))
    periods = bench.run_periods(tmp_path, bench.Run('pair', 0), 2e-9 / 50, 2, 0.9, start, start, window)
    assert periods == pytest.approx([3e-9, 2e-9], rel=1e-4)
    with pytest.raises(bench.BenchError):
        bench.run_periods(tmp_path, bench.Run('pair', 0), 3e-9 / 50, 2, 0.9, start, start, window)


@pytest.mark.parametrize('text', ['0.0 1.0\n1e-9\n', '0.0 1.0\n1e-9 abc\n'])
def test_run_periods_refuses_a_garbled_table(tmp_path, text):
    (tmp_path / 'bad.txt').write_text(text)
    with pytest.raises(ValueError):
        bench.run_periods(tmp_path, bench.Run('bad', 0), 2e-11, 1, 0.9, bench.MAIN_START)


# netlist pieces

def test_fine_ports_follow_the_model_width():
    assert bench.fine_ports('x') == [f'xf{k}' for k in range(bench.FINE_TOP.bit_length())]
    assert bench.dco_ports()[-len(bench.fine_ports()):] == bench.fine_ports()


def test_subcircuit_joins_continuations_and_drops_comments():
    text = '* title\n.subckt blk a b\nx1 a\n+ b cell $ note\n* comment\nc1 a b 1f\n.ends\n'
    ports, body = bench.subcircuit(text, 'blk')
    assert ports == ['a', 'b']
    assert body == ['x1 a b cell', 'c1 a b 1f']


def test_pick_names_a_missing_instance():
    with pytest.raises(bench.BenchError, match='xgone'):
        bench.pick(['x1 a b cell'], ('x1', 'xgone'), 'block')


def test_the_fronts_come_from_the_block_netlists():
    lines = bench.fronts()
    assert lines.count('.subckt counter_front vdd vss ref p0 p1 p2 p3 p4') == 1
    assert sum(line.split()[-1] == 'cnt_capture' for line in lines) == 5


def test_replica_ties_are_checked_against_the_logic():
    ports = ['vdd', 'vss', 'en'] + bench.dco_ports() + [f'p{k}' for k in range(5)]
    lines = bench.replica_lines('low', ports)
    assert lines[0].startswith('.subckt fea_replica_low ')
    with pytest.raises(bench.BenchError):
        bench.replica_lines('low', ports[:3] + ports[3:][::-1])


def test_band_drives_count_the_stage_0_legs():
    _, body = bench.subcircuit(bench.block_text('dco'), 'dco')
    assert bench.band_drives(body) == [15, 19, 24, 28, 35, 39, 44, 48]
    with pytest.raises(bench.BenchError):
        bench.band_drives([line for line in body if 'band2' not in line.split()])


# deck

def test_deck_alters_every_code_and_runs_to_the_window_end():
    run = bench.Run('one', 5, 64, 3, period=2e-9)
    text = bench.deck('probe', ['header.spice'], ['r1 a 0 1'], [run], bench.code_sources(1.8), ['v(a)'], 0.9,
                      bench.MAIN_START)
    assert 'alter vband0 dc = 1.8' in text and 'alter vband1 dc = 0' in text and 'alter vband2 dc = 1.8' in text
    assert 'alter vc6 dc = 1.8' in text and 'alter vc0 dc = 0' in text
    assert 'alter vf0 dc = 1.8' in text and 'alter vf1 dc = 1.8' in text and 'alter vf2 dc = 0' in text
    assert f'let fea_step = 2.000000e-09 / {bench.STEPS_PER_CYCLE}' in text
    assert f'tran $&fea_step {bench.stop_time(bench.MAIN_START):.4e} 0 $&fea_step' in text
    assert 'wrdata one.txt v(a)' in text and 'set fea_period_one = $&fea_period' in text


def test_a_later_run_takes_its_step_from_an_earlier_one():
    runs = [bench.Run('first', 7, probe=True), bench.Run('second', 6, period='$fea_period_first * 1.1')]
    text = bench.deck('probe', [], ['r1 a 0 1'], runs, bench.band_sources(1.8), ['v(a)'], 0.9, bench.MAIN_START)
    assert text.index('set fea_period_first') < text.index('let fea_step = $fea_period_first * 1.1 / 50')
    assert f'tran $&fea_step {bench.PROBE_STOP:.4e} 0 $&fea_step' in text
