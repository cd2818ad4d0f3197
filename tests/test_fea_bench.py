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


# replica supply

def header_supply(settled, tau, turn_on=8e-9, off=0.57, stop=None, points=20001):
    """Supply held at its off level until turn_on, then rising to settled with time constant tau."""
    time = np.linspace(0.0, stop or bench.SUPPLY_STOP, points)
    rise = np.where(time < turn_on, 0.0, 1 - np.exp(-(time - turn_on) / tau))
    return time, off + (settled - off) * rise


@pytest.mark.parametrize('tau', [1e-9, 2e-9])
def test_settle_time_of_a_header_start(tau):
    time, supply = header_supply(1.70, tau)
    expected = 8e-9 + tau * np.log((1.70 - 0.57) / ((1 - bench.SUPPLY_LEVEL) * 1.70))
    assert bench.settle_time(time, supply) == pytest.approx(expected, rel=2e-3)


def test_settle_time_waits_for_a_late_dip():
    time, supply = header_supply(1.70, 1e-9)
    supply = np.where((time > 20e-9) & (time < 20.5e-9), 1.60, supply)
    assert bench.settle_time(time, supply) == pytest.approx(20.5e-9, abs=0.01e-9)


def test_settle_time_of_a_supply_up_from_the_start():
    time, supply = header_supply(1.70, 1e-9, turn_on=0.0, off=1.70)
    assert bench.settle_time(time, supply) == 0.0


@pytest.mark.parametrize('tau, stop', [(12e-9, None), (1e-9, 20e-9)])
def test_settle_time_fails_on_a_supply_still_rising_or_a_short_run(tau, stop):
    time, supply = header_supply(1.70, tau, stop=stop)
    with pytest.raises(bench.BenchError):
        bench.settle_time(time, supply)


@pytest.mark.parametrize('settle, start', [(5e-9, bench.REPLICA_START), (13e-9, 15e-9), (30e-9, 32e-9)])
def test_replica_start_is_the_later_of_the_fixed_start_and_the_settled_supply(settle, start):
    assert bench.replica_start(settle) == pytest.approx(start)


def test_replica_start_fails_after_the_first_count():
    with pytest.raises(bench.BenchError):
        bench.replica_start(bench.SUPPLY_STOP - 1e-9)


@pytest.mark.parametrize('slope', [0.01, -0.01])
def test_supply_drift_has_the_sign_and_size_of_a_ramp(slope):
    start, window = 15e-9, bench.REPLICA_WINDOW
    time = np.linspace(0.0, 30e-9, 30001)
    supply = 1.7 * (1 + slope * (time - start) / window)
    expected = (1 + slope * 7 / 8) / (1 + slope / 8) - 1
    assert bench.supply_drift(time, supply, start) == pytest.approx(expected, rel=1e-3)


def test_supply_drift_fails_on_a_trace_that_misses_the_window():
    time = np.linspace(0.0, 20e-9, 2001)
    with pytest.raises(bench.BenchError):
        bench.supply_drift(time, np.full_like(time, 1.7), 15e-9)


def test_supply_deck_runs_to_the_first_count_and_writes_both_supplies():
    run = bench.Run('supply_b3', 3)
    text = bench.supply_deck('supply', [], ['r1 a 0 1'], run, bench.band_sources(1.8), ['v(a)', 'v(b)'])
    assert 'alter vband0 dc = 1.8' in text and 'alter vband2 dc = 0' in text
    assert f'tran $&fea_step {bench.SUPPLY_STOP:.4e} 0 $&fea_step' in text
    assert 'wrdata supply_b3.txt v(a) v(b)' in text and 'echo fea_step supply_b3 $&fea_step' in text


def test_deck_writes_the_supplies_of_every_run_apart():
    runs = [bench.Run('one', 2, period=2e-9), bench.Run('two', 3, period=2e-9)]
    text = bench.deck('replicas', [], ['r1 a 0 1'], runs, bench.band_sources(1.8), ['v(a)'], 0.9, 15e-9,
                      bench.REPLICA_WINDOW, ['v(s)'])
    assert 'save v(a) v(s)' in text
    assert 'wrdata one_supply.txt v(s)' in text and 'wrdata two_supply.txt v(s)' in text
    assert f'tran $&fea_step {bench.stop_time(15e-9, bench.REPLICA_WINDOW):.4e} 0 $&fea_step' in text


def test_the_scan_takes_the_top_band_span_from_its_probes():
    runs = {run.name: run for run in bench.scan_runs([15, 19, 24, 28, 35, 39, 44, 48])}
    assert runs['scan_probe'].probe and runs['scan_probe_full'].probe
    assert (runs['scan_probe_full'].band, runs['scan_probe_full'].coarse) == (7, bench.COARSE_TOP)
    assert runs['scan_b7_full'].period == ('$fea_period_scan_b7_zero * $fea_period_scan_probe_full'
                                           ' / $fea_period_scan_probe')
    assert runs['scan_b6_full'].period == ('$fea_period_scan_b6_zero * $fea_period_scan_b7_full'
                                           ' / $fea_period_scan_b7_zero')
    assert runs['scan_b3_zero'].period == f'$fea_period_scan_b4_zero * {35 / 28:.6f}'
    names = list(runs)
    assert names.index('scan_probe_full') < names.index('scan_b7_full')
