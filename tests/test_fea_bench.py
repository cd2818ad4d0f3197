"""Window periods, netlist pieces and ties of the fea bench."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import supply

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


DCO_PORTS = ['vdd', 'vss', 'en'] + bench.dco_ports() + [f'p{k}' for k in range(5)]


def cell_of(line):
    """Cell and multiplier of an instance, or the value of a capacitor."""
    words = line.split()
    if words[0].startswith('c'):
        return words[-1]
    plain = [word for word in words[1:] if '=' not in word]
    return ' '.join([plain[-1]] + [word for word in words if word.startswith('m=')])


def test_replica_ties_are_checked_against_the_logic():
    lines = bench.replica_lines('low', DCO_PORTS)
    assert lines[0].startswith('.subckt fea_replica_low ')
    with pytest.raises(bench.BenchError):
        bench.replica_lines('low', DCO_PORTS[:3] + DCO_PORTS[3:][::-1])


@pytest.mark.parametrize('side', ['low', 'high'])
def test_replicas_carry_the_main_ring_loads_cut_like_the_main_ring(side):
    lines = bench.replica_lines(side, DCO_PORTS)
    cells = [cell_of(line) for line in lines[1:-1] if line.startswith('x')]
    assert cells.count('counter_front') == 1 and cells.count('divider_front') == 1
    assert 'counter' not in cells and 'divider' not in cells
    for cell in ('sync_inv', 'sync_nand3', 'sync_inv m=4', 'ob_nor2', 'ob_inv m=3'):
        assert cell in cells
    counter = next(line for line in lines if line.startswith('xcnt'))
    assert counter.split()[1:9] == ['vddr', 'vss', 'clk_ref', 'ring0', 'ring1', 'ring2', 'ring3', 'ring4']


def test_replica_copies_of_the_phase_sync_and_buffer_match_the_blocks():
    """The replicas hold their own copies of the cells that the main ring's p0 drives in the phase sync and
    the output buffer; those copies must keep the blocks' cells and sizes."""
    _, sync = bench.subcircuit(bench.block_text('phasesync'), 'phasesync')
    _, buffer = bench.subcircuit(bench.block_text('outbuf'), 'outbuf')

    blocks = {line.split()[0]: line for line in sync + buffer}
    pairs = {'xstop': 'xpb', 'xgate': 'xen', 'xen': 'xed', 'xclamp': 'xcl', 'xbuf1': 'xs1', 'xbuf2': 'xs2',
             'cbuf1': 'cn1', 'cbuf2': 'cn2'}
    for side in ('low', 'high'):
        _, body = bench.subcircuit(bench.block_text('rislok_analog'), bench.REPLICAS[side][0])
        own = {line.split()[0]: line for line in body}
        for copy, original in pairs.items():
            assert cell_of(own[copy]) == cell_of(blocks[original]), (side, copy)


def running_copy(**changes):
    loads = {'xgate': 'xgate vddr vss vss vss ring0 gate sync_nand3', 'xen': 'xen vdd vss vss en sync_inv m=4',
             'xclamp': 'xclamp vdd vss en clamp sync_inv', 'xbuf1': 'xbuf1 vddr vss ring0 clamp buf1 ob_nor2'}
    loads.update(changes)
    return list(loads.values())


def test_running_ties_pass_the_replica_as_drawn():
    bench.running_ties('replica', 'en', running_copy())


@pytest.mark.parametrize('changes', [
    dict(xgate='xgate vddr vss vddr vss ring0 gate sync_nand3'),
    dict(xen='xen vdd vss vdd en sync_inv m=4'),
    dict(xen='xen vdd vss vss enx sync_inv m=4'),
    dict(xbuf1='xbuf1 vddr vss ring0 vddr buf1 ob_nor2'),
])
def test_running_ties_refuse_a_copy_held_as_in_a_stopped_ring(changes):
    with pytest.raises(bench.BenchError):
        bench.running_ties('replica', 'en', running_copy(**changes))


def test_main_ring_is_enabled_through_the_phase_sync_driver():
    lines = bench.main_lines()
    assert lines[0].split()[2:5] == ['vdd', 'vss', 'enb']
    assert 'xenable vdd vss enb en clamp enable_front' in lines
    assert 'xout vdd vss p0 clamp outbuf_front' in lines
    assert any(line.startswith('cen en vss') for line in lines)


@pytest.mark.parametrize('inverted, levels', [(False, ('0', '{vdd}')), (True, ('{vdd}', '0'))])
def test_enable_source_polarity(inverted, levels):
    source = bench.enable_source('enb', inverted)[0]
    values = source[source.index('(') + 1:-1].split()
    assert (values[1], values[-1]) == levels


def test_band_drives_count_the_stage_0_legs():
    _, body = bench.subcircuit(bench.block_text('dco'), 'dco')
    assert bench.band_drives(body) == [8, 10, 12, 14, 18, 20, 22, 24]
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

def header_supply(settled, tau, turn_on=8e-9, off=0.57, stop=None, period=2e-9, ripple=2e-3, points=40001):
    """Supply held at its off level until turn_on, then rising to settled with time constant tau, with a
    triangular ripple of the given share once a cycle of the ring, whose rising edges come with it."""
    time = np.linspace(0.0, stop or bench.SUPPLY_STOP, points)
    rise = np.where(time < turn_on, 0.0, 1 - np.exp(-(time - turn_on) / tau))
    phase = (time / period) % 1.0
    level = off + (settled - off) * rise
    ring = np.where(phase < 0.5, 1.8, 0.0)
    return time, level * (1 + ripple * (np.abs(2 * phase - 1) - 0.5)), ring


@pytest.mark.parametrize('tau', [2e-9, 3.5e-9])
def test_settle_time_of_a_header_start(tau):
    time, level, ring = header_supply(1.70, tau)
    # a ring cycle's mean enters the band within one cycle of the exponential itself
    reached = 8e-9 + tau * np.log((1.70 - 0.57) / (bench.SUPPLY_TOLERANCE * 1.70))
    assert reached - 2e-9 < bench.settle_time(time, level, ring, 0.9) < reached + 2e-9


def test_settle_time_looks_through_the_ring_ripple():
    time, level, ring = header_supply(1.70, 1e-9, ripple=4e-3)
    assert bench.settle_time(time, level, ring, 0.9) < 20e-9


def test_settle_time_waits_for_a_late_dip():
    time, level, ring = header_supply(1.70, 1e-9)
    level = np.where((time > 30e-9) & (time < 30.5e-9), 1.60, level)
    assert bench.settle_time(time, level, ring, 0.9) == pytest.approx(32e-9, abs=0.01e-9)


@pytest.mark.parametrize('off', [1.50, 1.90])
def test_settle_time_takes_a_sag_as_well_as_a_rise(off):
    time, level, ring = header_supply(1.70, 3e-9, off=off)
    reached = 8e-9 + 3e-9 * np.log(0.2 / (bench.SUPPLY_TOLERANCE * 1.70))
    assert reached - 2e-9 < bench.settle_time(time, level, ring, 0.9) < reached + 2e-9


@pytest.mark.parametrize('tau, stop', [(25e-9, None), (1e-9, 60e-9)])
def test_settle_time_fails_on_a_supply_still_rising_or_a_short_run(tau, stop):
    time, level, ring = header_supply(1.70, tau, stop=stop)
    with pytest.raises(bench.BenchError):
        bench.settle_time(time, level, ring, 0.9)


def test_settle_time_fails_on_a_stopped_ring():
    time, level, _ = header_supply(1.70, 1e-9)
    with pytest.raises(bench.BenchError):
        bench.settle_time(time, level, np.zeros_like(time), 0.9)


@pytest.mark.parametrize('settle, start', [(5e-9, bench.REPLICA_START), (13e-9, 13e-9), (30e-9, 30e-9)])
def test_replica_start_is_the_later_of_the_fixed_start_and_the_settled_supply(settle, start):
    assert bench.replica_start(settle) == pytest.approx(start)


@pytest.mark.parametrize('settle', [27.6671e-9, 21.7049e-9, 33.12e-9])
def test_replica_window_opens_on_the_grid_after_the_settled_supply(settle):
    start = bench.replica_start(settle)
    assert settle - 1e-15 <= start < settle + 10e-12
    assert float(f'{bench.stop_time(start, bench.REPLICA_WINDOW):.4e}') == pytest.approx(
        bench.stop_time(start, bench.REPLICA_WINDOW), rel=1e-9)


def test_replica_start_fails_after_the_first_count():
    assert bench.FIRST_COUNT == pytest.approx(bench.ENABLE + 40e-9)
    assert bench.replica_start(bench.FIRST_COUNT) == pytest.approx(bench.FIRST_COUNT)
    with pytest.raises(bench.BenchError):
        bench.replica_start(bench.FIRST_COUNT + 0.1e-9)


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


def test_supply_deck_runs_into_the_count_and_writes_every_probe():
    run = bench.Run('supply_b3', 3)
    text = bench.supply_deck('supply', [], ['r1 a 0 1'], run, bench.band_sources(1.8), ['v(a)', 'v(b)', 'v(r)'])
    assert 'alter vband0 dc = 1.8' in text and 'alter vband2 dc = 0' in text
    assert bench.SUPPLY_STOP == pytest.approx(bench.ENABLE + 60e-9)
    assert f'tran $&fea_step {bench.SUPPLY_STOP:.4e} 0 $&fea_step' in text
    assert 'wrdata supply_b3.txt v(a) v(b) v(r)' in text and 'echo fea_step supply_b3 $&fea_step' in text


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


# supply over ring cycles

def test_cycle_means_of_a_ramp_sit_at_each_cycle_middle():
    time = np.linspace(0.0, 10e-9, 10001)
    starts, stops, means = supply.cycle_means(time, 1.0 + time / 10e-9, [1e-9, 3e-9, 6e-9])
    assert list(starts) == [1e-9, 3e-9] and list(stops) == [3e-9, 6e-9]
    assert means == pytest.approx([1.2, 1.45], rel=1e-9)


def test_cycle_means_need_two_edges_on_the_trace():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(ValueError):
        supply.cycle_means(time, np.ones_like(time), [5e-9, 12e-9])


@pytest.mark.parametrize('bad', [float('nan'), None])
def test_cycle_means_refuse_a_garbled_trace(bad):
    time = np.linspace(0.0, 10e-9, 101)
    level = np.ones_like(time)
    if bad is None:
        time = time[::-1]
    else:
        level[50] = bad
    with pytest.raises(ValueError):
        supply.cycle_means(time, level, [1e-9, 3e-9, 5e-9])


def test_settle_instant_ends_the_last_cycle_outside_the_band():
    time = np.linspace(0.0, 40e-9, 40001)
    level = np.where(time < 9.5e-9, 1.70 * (1 - 2e-3), 1.70)
    edges = np.arange(1, 40) * 1e-9
    instant, final = supply.settle_instant(time, level, edges, 5e-4, 30e-9)
    assert final == pytest.approx(1.70, rel=1e-9)
    # the cycle from 9 to 10 ns averages 0.1% low, the next one is clean
    assert instant == pytest.approx(10e-9)


def test_settle_instant_refuses_a_tail_still_moving():
    time = np.linspace(0.0, 40e-9, 40001)
    level = 1.70 * (1 + 2e-3 * time / 40e-9)
    with pytest.raises(ValueError):
        supply.settle_instant(time, level, np.arange(1, 40) * 1e-9, 5e-4, 20e-9)


def test_settle_instant_needs_two_cycles_in_the_tail():
    time = np.linspace(0.0, 40e-9, 40001)
    edges = np.arange(1, 40) * 1e-9
    # the slow replica L at ff, 125 C holds under four cycles in the 20 ns tail, and two are enough
    assert supply.settle_instant(time, np.ones_like(time), edges, 5e-4, 37e-9)[0] == pytest.approx(1e-9)
    with pytest.raises(ValueError):
        supply.settle_instant(time, np.ones_like(time), edges, 5e-4, 38e-9)
