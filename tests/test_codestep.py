import numpy as np
import pytest

from model import codestep

VDD = 1.8
STEP = 2e-12
RAMP = 40e-12
PERIOD = 2e-9


def wave(t, edges, high_first=False):
    """Square wave with 40 ps ramps centred on the given edge times."""
    y = np.full(t.shape, VDD if high_first else 0.0)
    level = high_first
    for moment in sorted(edges):
        level = not level
        ramp = np.clip((t - (moment - RAMP / 2)) / RAMP, 0, 1)
        y = y + (ramp * VDD if level else -ramp * VDD)
    return y


def scenario(coarse=(12e-9, 0.0, {}), fine=(28e-9, 0.0, {}), length=46e-9):
    """Ring and twin at 500 MHz; each step is (instant, phase kick of the ring, line delays by line name)."""
    t = np.arange(0, length, STEP)
    rises = np.arange(0.5e-9, length - 1e-9, PERIOD)
    shift = np.zeros(rises.shape)
    for instant, kick, _ in (coarse, fine):
        shift[rises > instant + 0.5e-9] += kick
    ring = [x for r in rises + shift for x in (r, r + PERIOD / 2)]
    twin = [x for r in rises for x in (r, r + PERIOD / 2)]
    columns = {'time': t, 'v(vdd)': np.full(t.shape, VDD), 'v(pa)': wave(t, ring), 'v(pb)': wave(t, twin)}
    for (instant, _, delays), lines in ((coarse, codestep.COARSE_LINES), (fine, codestep.FINE_LINES)):
        for k, name in enumerate(lines):
            rising = k == len(lines) - 1
            columns[name] = wave(t, [instant + delays.get(name, 0.0)], high_first=not rising)
    return columns


def test_ideal_steps_give_no_kick_and_no_skew():
    steps, spread, period = codestep.step_figures(scenario())
    assert steps['coarse']['phase'] == pytest.approx(0, abs=0.05e-12)
    assert steps['fine']['phase'] == pytest.approx(0, abs=0.05e-12)
    assert steps['coarse']['skew'] == pytest.approx(0, abs=0.05e-12)
    assert spread == pytest.approx(0, abs=0.05e-12)
    assert period == pytest.approx(PERIOD, rel=1e-4)


@pytest.mark.parametrize('kick', [2.5e-12, -1.2e-12])
def test_kick_is_read_with_its_sign(kick):
    steps, _, _ = codestep.step_figures(scenario(coarse=(12e-9, kick, {})))
    assert steps['coarse']['phase'] == pytest.approx(kick, abs=0.05e-12)
    assert steps['fine']['phase'] == pytest.approx(0, abs=0.05e-12)


def test_second_kick_is_counted_from_the_first():
    steps, _, _ = codestep.step_figures(scenario(coarse=(12e-9, 3e-12, {}), fine=(28e-9, -1e-12, {})))
    assert steps['coarse']['phase'] == pytest.approx(3e-12, abs=0.05e-12)
    assert steps['fine']['phase'] == pytest.approx(-1e-12, abs=0.05e-12)


def test_steps_are_taken_in_time_order_whichever_group_comes_first():
    steps, _, _ = codestep.step_figures(scenario(coarse=(28e-9, 2e-12, {}), fine=(12e-9, -4e-12, {})))
    assert steps['fine']['phase'] == pytest.approx(-4e-12, abs=0.05e-12)
    assert steps['coarse']['phase'] == pytest.approx(2e-12, abs=0.05e-12)


def test_skew_is_the_spread_of_the_switching_lines():
    late = {'v(q6)': 30e-12, 'v(q0)': -12e-12}
    steps, _, _ = codestep.step_figures(scenario(coarse=(12e-9, 0.0, late), fine=(28e-9, 0.0, {'v(q9)': 7e-12})))
    assert steps['coarse']['skew'] == pytest.approx(42e-12, abs=0.2e-12)
    assert steps['fine']['skew'] == pytest.approx(7e-12, abs=0.2e-12)
    assert steps['coarse']['instant'] == pytest.approx(12.03e-9, abs=1e-12)


def test_a_drift_inside_a_window_shows_in_the_spread():
    columns = scenario()
    t = columns['time']
    rises = np.arange(0.5e-9, 45e-9, PERIOD)
    drifted = rises + np.where(rises > 40e-9, 2e-12, 0.0)
    columns['v(pa)'] = wave(t, [x for r in drifted for x in (r, r + PERIOD / 2)])
    _, spread, _ = codestep.step_figures(columns)
    assert spread == pytest.approx(2e-12, abs=0.1e-12)


def test_a_line_that_never_switches_fails():
    columns = scenario()
    columns['v(q3)'] = np.full(columns['time'].shape, VDD)
    with pytest.raises(codestep.StepError):
        codestep.step_figures(columns)


def test_a_line_that_switches_twice_fails():
    columns = scenario()
    columns['v(q8)'] = wave(columns['time'], [28e-9, 30e-9], high_first=True)
    with pytest.raises(codestep.StepError):
        codestep.step_figures(columns)


def test_too_few_late_edges_fail():
    with pytest.raises(codestep.StepError):
        codestep.step_figures(scenario(fine=(41e-9, 0.0, {})))


def test_a_stopped_twin_fails():
    columns = scenario()
    columns['v(pb)'] = np.zeros(columns['time'].shape)
    with pytest.raises(codestep.StepError):
        codestep.step_figures(columns)


def write(path, columns):
    names = ['time'] + list(codestep.COLUMNS)
    with open(path, 'w') as handle:
        handle.write(' '.join(names) + '\n')
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt='%.12e')


def test_file_round_trip_keeps_the_kick(tmp_path):
    path = tmp_path / 'dco_step.dat'
    write(path, scenario(coarse=(12e-9, 1.5e-12, {})))
    steps, _, _ = codestep.step_figures(codestep.load(path))
    assert steps['coarse']['phase'] == pytest.approx(1.5e-12, abs=0.05e-12)


def test_repeated_time_point_is_kept_once(tmp_path):
    path = tmp_path / 'dco_step.dat'
    write(path, scenario())
    lines = path.read_text().splitlines()
    lines.insert(500, lines[500])
    path.write_text('\n'.join(lines) + '\n')
    assert codestep.load(path)['time'].size == len(lines) - 2


@pytest.mark.parametrize('damage', ['missing', 'column', 'garbled', 'backwards'])
def test_damaged_file_fails(tmp_path, damage):
    path = tmp_path / 'dco_step.dat'
    if damage != 'missing':
        write(path, scenario())
        lines = path.read_text().splitlines()
        if damage == 'column':
            lines[0] = lines[0].replace('v(q12)', 'v(qx)')
        elif damage == 'garbled':
            lines[300] = lines[300].replace('e', 'x', 1)
        else:
            lines[300], lines[301] = lines[301], lines[300]
        path.write_text('\n'.join(lines) + '\n')
    with pytest.raises(codestep.StepError):
        codestep.load(path)
