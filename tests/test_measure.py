import math

import numpy as np
import pytest

from model import measure


def square(period, duty, cycles, delay=0.0, points=200):
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    phase = ((time - delay) / period) % 1.0
    return time, np.where(phase < duty, 1.8, 0.0)


def sine(frequency, cycles, phase=0.0, points=400):
    time = np.linspace(0.0, cycles / frequency, cycles * points + 1)
    return time, 0.9 + 0.9 * np.sin(2 * math.pi * frequency * time + phase)


# crossings

def test_rising_crossings_of_a_sine_land_on_known_times():
    time, value = sine(500e6, 10)
    edges = measure.crossings(time, value, 0.9, 'rising')
    expected = np.arange(1, 10) * 2e-9
    assert edges.size == 9
    assert np.allclose(edges, expected, atol=0.2e-12)


def test_falling_crossings_sit_half_a_period_before_rising():
    time, value = sine(500e6, 10)
    rising = measure.crossings(time, value, 0.9, 'rising')
    falling = measure.crossings(time, value, 0.9, 'falling')
    assert falling[0] == pytest.approx(1e-9, abs=0.2e-12)
    assert np.allclose(rising - falling[:rising.size], 1e-9, atol=0.2e-12)


def test_threshold_moves_a_ramp_crossing():
    time = np.array([0.0, 1e-9])
    value = np.array([0.0, 1.8])
    assert measure.crossings(time, value, 0.9)[0] == pytest.approx(0.5e-9, abs=1e-15)
    assert measure.crossings(time, value, 0.45)[0] == pytest.approx(0.25e-9, abs=1e-15)
    assert measure.crossings(time, value, 0.9, 'falling').size == 0


def test_both_edges_in_time_order():
    time, value = square(4e-9, 0.5, 3, delay=1e-9, points=400)
    both = measure.crossings(time, value, 0.9, 'both')
    assert np.all(np.diff(both) > 0)
    assert both.size == measure.crossings(time, value, 0.9, 'rising').size + \
        measure.crossings(time, value, 0.9, 'falling').size


@pytest.mark.parametrize('time, value', [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float('nan'), 0.0]),
])
def test_garbled_waveform_is_refused(time, value):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.9)


def test_unknown_edge_name_is_refused():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.8], 0.9, 'up')


# period and frequency

def test_frequency_of_a_known_sine():
    time, value = sine(437e6, 20)
    edges = measure.crossings(time, value, 0.9)
    assert measure.frequency(edges) == pytest.approx(437e6, rel=1e-5)
    assert measure.mean_period(edges, skip=3) == pytest.approx(1 / 437e6, rel=1e-5)


def test_period_of_a_stepped_train_follows_the_edges():
    edges = np.concatenate([np.arange(5) * 2e-9, 8e-9 + np.arange(1, 6) * 3e-9])
    assert np.allclose(measure.periods(edges), [2e-9] * 4 + [3e-9] * 5)
    assert measure.mean_period(edges, skip=4) == pytest.approx(3e-9)


def test_too_few_edges_for_a_period():
    with pytest.raises(ValueError):
        measure.mean_period([1e-9])
    with pytest.raises(ValueError):
        measure.mean_period([1e-9, 2e-9, 3e-9], skip=2)


# phase error

def test_phase_error_sign_is_feedback_minus_reference():
    reference = np.arange(10) * 40e-9
    late = reference + 120e-12
    early = reference - 80e-12
    assert np.allclose(measure.phase_error(reference, late), 120e-12)
    assert np.allclose(measure.phase_error(reference, early), -80e-12)


def test_phase_error_picks_the_nearest_feedback_edge():
    reference = np.arange(5) * 40e-9
    feedback = np.sort(np.concatenate([reference + 50e-12, reference + 25e-9]))
    assert np.allclose(measure.phase_error(reference, feedback), 50e-12)


def test_reference_edge_without_feedback_gives_nan():
    reference = np.arange(4) * 40e-9
    feedback = np.array([0.1e-9, 40.2e-9])
    error = measure.phase_error(reference, feedback)
    assert error[0] == pytest.approx(0.1e-9)
    assert error[1] == pytest.approx(0.2e-9)
    assert np.isnan(error[2]) and np.isnan(error[3])


def test_phase_error_without_feedback_fails():
    with pytest.raises(ValueError):
        measure.phase_error(np.arange(4) * 40e-9, [])


# duty cycle

@pytest.mark.parametrize('duty', [0.3, 0.5, 0.62])
def test_duty_cycle_of_a_known_pulse(duty):
    time, value = square(5e-9, duty, 8, delay=0.7e-9, points=1000)
    assert measure.duty_cycle(time, value, 0.9) == pytest.approx(100 * duty, abs=0.2)


def test_duty_cycle_is_high_time_not_low_time():
    time, value = square(5e-9, 0.3, 8, delay=0.7e-9, points=1000)
    inverted = 1.8 - value
    assert measure.duty_cycle(time, value, 0.9) == pytest.approx(30, abs=0.2)
    assert measure.duty_cycle(time, inverted, 0.9) == pytest.approx(70, abs=0.2)


def test_duty_cycle_needs_whole_cycles():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        measure.duty_cycle(time, np.zeros(100), 0.9)


# worst value

@pytest.mark.parametrize('values, worst', [
    ([0.2, -0.7, 0.5], -0.7),
    ([0.5, -0.7, 0.2], -0.7),
    ([-0.3, 0.9], 0.9),
    ([0.9, -0.3], 0.9),
])
def test_worst_signed_keeps_the_sign_in_either_order(values, worst):
    assert measure.worst_signed(values) == worst


def test_worst_signed_refuses_nan_and_empty():
    with pytest.raises(ValueError):
        measure.worst_signed([])
    with pytest.raises(ValueError):
        measure.worst_signed([0.1, float('nan')])


# wrdata tables

def test_read_columns_reads_a_table(tmp_path):
    path = tmp_path / 'wave.txt'
    path.write_text(' 0.0  1.0\n 1e-9 1.5\n')
    table = measure.read_columns(path, 2)
    assert table.shape == (2, 2)
    assert table[1, 0] == pytest.approx(1e-9)


@pytest.mark.parametrize('text', ['0.0 1.0\n1e-9\n', '0.0 1.0\n1e-9 abc\n', '\n'])
def test_read_columns_refuses_garbled_tables(tmp_path, text):
    path = tmp_path / 'wave.txt'
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_columns(path, 2)


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_columns(tmp_path / 'none.txt', 2)


# deck text

TOP = """* two blocks
.subckt inner vdd vss a y
x1 vdd vss a y inv
.ends
.subckt outer vdd vss ref_in clk_out band0 band1
+ f0 f1 f2 early
x2 vdd vss ref_in early inner
.ends outer
"""


def test_subckt_ports_joins_continuation_lines():
    assert measure.subckt_ports(TOP, 'outer') == ['vdd', 'vss', 'ref_in', 'clk_out', 'band0', 'band1',
                                                 'f0', 'f1', 'f2', 'early']
    assert measure.subckt_ports(TOP, 'inner') == ['vdd', 'vss', 'a', 'y']


@pytest.mark.parametrize('text, name', [
    (TOP, 'missing'),
    (TOP + TOP, 'inner'),
    ('.subckt twice a b a\n.ends\n', 'twice'),
])
def test_subckt_ports_refuses_a_missing_doubled_or_garbled_block(text, name):
    with pytest.raises(ValueError):
        measure.subckt_ports(text, name)


def test_printed_values_takes_the_last_print_of_each_name():
    log = 'supply_current      =  -4.27e-03 from=  6.0e-09 to=  4.6e-08\nmain_mw = 7.69\nmain_mw = 7.70\n'
    assert measure.printed_values(log, ('supply_current', 'main_mw')) == {'supply_current': -4.27e-3,
                                                                           'main_mw': 7.70}


@pytest.mark.parametrize('log', ['other = 1\n', 'main_mw = failed\n', 'main_mw = nan\n', ''])
def test_printed_values_refuses_a_missing_or_garbled_figure(log):
    with pytest.raises(ValueError):
        measure.printed_values(log, ('main_mw',))
