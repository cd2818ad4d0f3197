import numpy as np
import pytest

from model import loopmeasure as lm

PERIOD = 40e-9


def write_columns(path, names, rows):
    lines = ['time ' + ' '.join(names)] + [' '.join(f'{x:.12e}' for x in row) for row in rows]
    path.write_text('\n'.join(lines) + '\n')


def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.8, 1.8, 0.0, 1.8])
    assert lm.rising_edges(time, value, 0.9) == pytest.approx([0.5, 3.5])


def test_phase_error_sign_and_size():
    reference = np.array([0.0, 40e-9, 80e-9])
    feedback = np.array([-100e-12, 40.25e-9, 80e-9])
    errors = lm.phase_errors(reference, feedback, PERIOD)
    assert errors == pytest.approx([-100e-12, 250e-12, 0.0], abs=1e-15)


def test_phase_error_missing_edge_is_nan():
    errors = lm.phase_errors(np.array([0.0, 40e-9]), np.array([0.1e-9]), PERIOD)
    assert errors[0] == pytest.approx(0.1e-9)
    assert np.isnan(errors[1])


def test_lock_cycle_held_to_the_end():
    assert lm.lock_cycle([0, 0, 1, 0, 1, 1, 1]) == 4
    assert lm.lock_cycle([1, 1, 1]) == 0
    assert lm.lock_cycle([1, 1, 0]) is None
    assert lm.lock_cycle([]) is None


def test_settle_cycle():
    errors = np.array([2e-9, -300e-12, 30e-12, 10e-12, -24e-12, 5e-12])
    assert lm.settle_cycle(errors) == 3
    assert lm.settle_cycle(errors[:-1] * 0 + 1e-12) == 0
    assert lm.settle_cycle(np.array([0.0, 0.0, 60e-12])) is None
    assert lm.settle_cycle(np.array([np.nan, 0.0, 0.0])) == 1


def test_count_errors_catch_one_extra_cycle():
    ring = np.arange(0, 100) * 1.0
    feedback = np.array([0.5, 24.5, 48.5, 73.5])
    assert list(lm.count_errors(feedback, ring, 24)) == [0, 0, 1]
    assert list(lm.count_errors(feedback, ring, 12)) == [12, 12, 13]


def test_wrong_sign_both_orders():
    # late feedback (positive error) needs a lower fine code
    errors = np.array([100e-12, -100e-12, 30e-12, 100e-12])
    right = np.array([-1.0, +1.0, +1.0, 0.0])
    assert lm.wrong_sign_corrections(errors, right) == 0
    assert lm.wrong_sign_corrections(errors, -right) == 2
    assert lm.wrong_sign_corrections(errors[::-1], -right[::-1]) == 2
    assert lm.wrong_sign_corrections(np.array([-100e-12, 100e-12]), np.array([-0.5, 0.5])) == 2


def test_wrong_sign_rejects_missing_values():
    with pytest.raises(lm.MeasureError):
        lm.wrong_sign_corrections([1e-10, np.nan], [1.0, 1.0])
    with pytest.raises(lm.MeasureError):
        lm.wrong_sign_corrections([1e-10], [1.0, 1.0])


def test_settle_error_pct():
    assert lm.settle_error_pct(12, 10) == pytest.approx(20.0)
    assert lm.settle_error_pct(10, 12) == pytest.approx(-16.6667, abs=1e-3)
    with pytest.raises(lm.MeasureError):
        lm.settle_error_pct(None, 10)
    with pytest.raises(lm.MeasureError):
        lm.settle_error_pct(5, 0)


def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / 'run.dat'
    write_columns(path, ['v(fb)', 'v(ref_m)'], [[0.0, 0.0, 1.8], [1e-9, 1.8, 0.0]])
    data = lm.read_wrdata(path, ['v(fb)', 'v(ref_m)'])
    assert list(data['v(fb)']) == [0.0, 1.8]
    assert list(data['time']) == [0.0, 1e-9]


def test_read_wrdata_failures(tmp_path):
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(tmp_path / 'absent.dat', ['v(fb)'])
    path = tmp_path / 'run.dat'
    write_columns(path, ['v(fb)'], [[0.0, 0.0], [1e-9, 1.8]])
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(path, ['v(ref_m)'])
    path.write_text('time v(fb)\n0 0\n1e-9 garbled\n2e-9 1.8\n')
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(path, ['v(fb)'])
    path.write_text('time v(fb)\n0 0\n1e-9\n2e-9 1.8\n')
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(path, ['v(fb)'])


def test_read_vcd(tmp_path):
    path = tmp_path / 'logic.vcd'
    path.write_text('$timescale 1ps $end\n$scope module top $end\n$var wire 11 ! word [10:0] $end\n'
                    '$var wire 1 " lock $end\n$upscope $end\n$enddefinitions $end\n'
                    '#0\nb10000000000 !\n0"\n#40000\nb10000000100 !\n1"\n')
    changes = lm.read_vcd(path, ['word', 'lock'])
    times, values = changes['word']
    assert list(times) == pytest.approx([0.0, 40e-9])
    assert values == [1024, 1028]
    assert changes['lock'][1] == [0, 1]
    with pytest.raises(lm.MeasureError):
        lm.read_vcd(path, ['absent'])
    with pytest.raises(lm.MeasureError):
        lm.read_vcd(tmp_path / 'none.vcd', ['word'])



def test_read_vcd_by_scope_path(tmp_path):
    # two signals named fine in different scopes: the bare name is refused, each path picks its own
    path = tmp_path / 'logic.vcd'
    path.write_text('$timescale 1ns $end\n$scope module top $end\n$var wire 12 ! fine [11:0] $end\n'
                    '$scope module loop_filter $end\n$var wire 12 # fine [11:0] $end\n$upscope $end\n'
                    '$upscope $end\n$enddefinitions $end\n#0\nb100000000000 !\nb100000000001 #\n'
                    '#3\nb100000000010 #\n')
    inner = lm.read_vcd(path, ['loop_filter.fine'])['loop_filter.fine']
    assert list(inner[0]) == pytest.approx([0.0, 3e-9]) and inner[1] == [2049, 2050]
    outer = lm.read_vcd(path, ['top.fine'])['top.fine']
    assert outer[1] == [2048]
    with pytest.raises(lm.MeasureError):
        lm.read_vcd(path, ['fine'])
    with pytest.raises(lm.MeasureError):
        lm.read_vcd(path, ['filter.fine'])

def test_mean_period():
    edges = 1e-9 + 1.6e-9 * np.arange(12)
    assert lm.mean_period(edges) == pytest.approx(1.6e-9)
    assert lm.mean_period(np.concatenate([[0.1e-9, 0.5e-9], edges]), after=0.9e-9) == pytest.approx(1.6e-9)
    stretched = np.concatenate([edges, edges[-1] + 3.2e-9 * np.arange(1, 4)])
    assert lm.mean_period(stretched, before=edges[-1] + 1e-12) == pytest.approx(1.6e-9)
    assert lm.mean_period(stretched, after=edges[-1] - 1e-12) == pytest.approx(3.2e-9)
    with pytest.raises(lm.MeasureError):
        lm.mean_period(edges[:2])
    with pytest.raises(lm.MeasureError):
        lm.mean_period(edges, after=edges[-2])


def test_bus_value_lsb_first():
    time = np.array([0.0, 1e-9])
    high, low = np.array([1.8, 1.8]), np.array([0.0, 0.0])
    assert lm.bus_value(time, [low, high, high, low], 0.5e-9, 0.9) == 6
    assert lm.bus_value(time, [high, low, low, low], 0.5e-9, 0.9) == 1
    assert lm.bus_value(time, [low, low, low, high], 0.5e-9, 0.9) == 8
    with pytest.raises(lm.MeasureError):
        lm.bus_value(time, [], 0.5e-9, 0.9)


def restart_edges(period, latency, reference_delay):
    start = 41e-9
    ring = start + 0.1e-9 + period * np.arange(30)
    feedback = np.array([start + 24 * period + latency, start + 48 * period + latency])
    reference = np.array([1e-9, 41e-9, 81e-9]) + reference_delay
    return [start], reference, feedback, ring


def test_restart_timing_known_answer():
    period, latency, skew = lm.restart_timing(*restart_edges(1.66e-9, 300e-12, 320e-12), 24, PERIOD)
    assert period == pytest.approx(1.66e-9)
    assert latency == pytest.approx(300e-12)
    # fb at 41 + 24 T + 0.30 ns, matched reference at 81.32 ns: -20 ps beyond the frequency error
    assert skew == pytest.approx(-20e-12)
    _, _, skew = lm.restart_timing(*restart_edges(1.66e-9, 340e-12, 320e-12), 24, PERIOD)
    assert skew == pytest.approx(20e-12)
    _, latency, _ = lm.restart_timing(*restart_edges(1.70e-9, 150e-12, 320e-12), 24, PERIOD)
    assert latency == pytest.approx(150e-12)


def test_restart_timing_missing_edges():
    enable, reference, feedback, ring = restart_edges(1.66e-9, 300e-12, 320e-12)
    with pytest.raises(lm.MeasureError):
        lm.restart_timing([], reference, feedback, ring, 24, PERIOD)
    with pytest.raises(lm.MeasureError):
        lm.restart_timing(enable, reference, [], ring, 24, PERIOD)
    with pytest.raises(lm.MeasureError):
        lm.restart_timing(enable, reference[:1], feedback, ring, 24, PERIOD)


def in_lock_case(extra_cycle_at=None):
    period = PERIOD / 24
    reference = 1e-9 + PERIOD * np.arange(8)
    ring = 1e-9 - 5e-12 + period * np.arange(8 * 24 + 24)
    feedback = reference - 5e-12
    if extra_cycle_at is not None:
        feedback[extra_cycle_at:] += period
    errors = np.array([-2e-9, -1e-9, 60e-12, -50e-12, 45e-12, 10e-12, -10e-12, 0.0])
    lock = [0, 0, 0, 1, 1, 1, 1, 1]
    return reference, feedback, ring, errors, lock


def test_in_lock_figures_right_signs():
    reference, feedback, ring, errors, lock = in_lock_case()
    # early (negative error) must raise the code, late must lower it
    code = [16, 16, 16, 16, 16.5, 16.25, 16.25, 16.25]
    assert lm.in_lock_figures(reference, feedback, ring, errors, lock, code, 24, PERIOD) == (3, 0, 0)
    wrong = [16, 16, 16, 16, 15.5, 15.75, 15.75, 15.75]
    assert lm.in_lock_figures(reference, feedback, ring, errors, lock, wrong, 24, PERIOD) == (3, 0, 2)


def test_in_lock_figures_count_and_failures():
    reference, feedback, ring, errors, lock = in_lock_case(extra_cycle_at=5)
    code = [16] * 8
    assert lm.in_lock_figures(reference, feedback, ring, errors, lock, code, 24, PERIOD)[1] == 1
    with pytest.raises(lm.MeasureError):
        lm.in_lock_figures(reference, feedback, ring, errors, [1, 1, 1, 1, 1, 1, 1, 0], code, 24, PERIOD)
    with pytest.raises(lm.MeasureError):
        lm.in_lock_figures(reference, feedback[:3], ring, errors, lock, code, 24, PERIOD)



def test_in_lock_peak_takes_the_last_five_in_either_order():
    errors = [300e-12, -250e-12, 10e-12, -40e-12, 20e-12, 35e-12, -5e-12]
    assert lm.in_lock_peak(errors) == pytest.approx(40e-12)
    assert lm.in_lock_peak(errors[:2] + errors[2:][::-1]) == pytest.approx(40e-12)
    assert lm.in_lock_peak(errors, last=7) == pytest.approx(300e-12)


def test_in_lock_peak_failures():
    with pytest.raises(lm.MeasureError):
        lm.in_lock_peak([1e-12, 2e-12, 3e-12])
    with pytest.raises(lm.MeasureError):
        lm.in_lock_peak([1e-12, 2e-12, np.nan, 3e-12, 4e-12, 5e-12])


def test_turn_back_cycle():
    assert lm.turn_back_cycle([-75e-12, -83e-12, 53e-12, -17e-12, 25e-12]) == 2
    assert lm.turn_back_cycle([-20e-12, -45e-12, -70e-12, -96e-12]) is None
    assert lm.turn_back_cycle([-96e-12, -70e-12, -45e-12, -20e-12]) == 1
    # a dip that the error grows out of again is not a turn
    assert lm.turn_back_cycle([-20e-12, -60e-12, -50e-12, -90e-12, -40e-12]) == 4
    with pytest.raises(lm.MeasureError):
        lm.turn_back_cycle([10e-12, np.nan, 5e-12])
    with pytest.raises(lm.MeasureError):
        lm.turn_back_cycle([10e-12])

def test_codes_for_period():
    # 1500 ps + 34 coarse steps of 4 ps + 15.25 fine steps of 2 ps = 1666.5 ps
    coarse, fine = lm.codes_for_period(1666.5e-12, 1500e-12, 4e-12, 2e-12)
    assert (coarse, fine) == (34, 976)
    # a longer target needs more code, never less
    coarse_long, fine_long = lm.codes_for_period(1700e-12, 1500e-12, 4e-12, 2e-12)
    assert coarse_long * 4 + fine_long / 64 * 2 > coarse * 4 + fine / 64 * 2
    with pytest.raises(lm.MeasureError):
        lm.codes_for_period(1400e-12, 1500e-12, 4e-12, 2e-12)
    with pytest.raises(lm.MeasureError):
        lm.codes_for_period(1666.5e-12, 1500e-12, -4e-12, 2e-12)


def test_decision_latency_known_answer():
    period = 1.6e-9
    feedback = np.array([10e-9, 50e-9])
    strobes = np.array([5e-9, 10e-9 + 4 * period, 50e-9 + 3 * period])
    banks = np.array([10e-9 + 1 * period, 10e-9 + 6 * period, 50e-9 + 5 * period])
    strobe, bank = lm.decision_latency(feedback, strobes, banks, period)
    assert strobe == pytest.approx([4.0, 3.0])
    assert bank == pytest.approx([6.0, 5.0])
    # a bank change before the strobe is not the decision's
    strobe, bank = lm.decision_latency(feedback[:1], strobes, banks[:1], period)
    assert strobe == pytest.approx([4.0]) and np.isnan(bank[0])


def test_decision_latency_missing_and_garbled():
    strobe, bank = lm.decision_latency(np.array([10e-9, 50e-9]), np.array([]), np.array([]), 1.6e-9)
    assert np.all(np.isnan(strobe)) and np.all(np.isnan(bank))
    with pytest.raises(lm.MeasureError):
        lm.decision_latency(np.array([10e-9]), np.array([11e-9]), np.array([12e-9]), 0.0)


def test_rise_time_known_answer():
    # ramps of 100 ps and 40 ps from 0 to 1.8 V: 10 to 90% is 80 and 32 ps, median over 100, 40, 100
    time, value = [0.0], [0.0]
    for start, ramp in ((1e-9, 100e-12), (3e-9, 40e-12), (5e-9, 100e-12)):
        time += [start, start + ramp, start + 1e-9, start + 1e-9 + ramp]
        value += [0.0, 1.8, 1.8, 0.0]
    time, value = np.array(time), np.array(value)
    assert lm.rise_time(time, value, 1.8) == pytest.approx(80e-12)
    assert lm.rise_time(time, value, 1.8, after=2e-9) == pytest.approx(56e-12)
    assert lm.rise_time(time, value, 1.8, after=4e-9) == pytest.approx(80e-12)


def test_rise_time_failures():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(lm.MeasureError):
        lm.rise_time(time, np.array([0.0, 0.0, 0.0]), 1.8)
    with pytest.raises(lm.MeasureError):
        lm.rise_time(time, np.array([0.0, 1.8, 1.8]), 0.0)
    # reaches 10% but never 90%
    with pytest.raises(lm.MeasureError):
        lm.rise_time(time, np.array([0.0, 0.5, 0.5]), 1.8)
