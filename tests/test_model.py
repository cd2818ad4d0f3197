import json
import math

import numpy as np
import pytest

from model import calibration, dco_table, fea
from model import rislok_model as model

STEPS = [(a, b) for a in (12, 18, 24) for b in (12, 18, 24) if a != b]
CORNERS = ('tt', 'ss', 'ff')


def linear(corner='tt'):
    """Placeholder table with the bow removed, so the estimate is exact up to counting."""
    params = dco_table.placeholder(corner)
    bands = []
    for band in params.bands:
        middle = band.zero + (band.full - band.zero) * dco_table.COARSE_MID / dco_table.COARSE_TOP
        bands.append(dco_table.BandPeriods(band.zero, middle, band.full, band.fine_step, 1.0, 1.0))
    return params.with_changes(bands=tuple(bands))


# parameter table

def test_period_passes_through_the_three_measured_points():
    band = dco_table.BandPeriods(2.0e-9, 2.33e-9, 2.6e-9, 4e-12)
    assert band.period(0, 16) == pytest.approx(2.0e-9, rel=1e-12)
    assert band.period(64, 16) == pytest.approx(2.33e-9, rel=1e-12)
    assert band.period(127, 16) == pytest.approx(2.6e-9, rel=1e-12)
    assert band.period(64, 20) - band.period(64, 16) == pytest.approx(16e-12, rel=1e-9)


def test_bow_sign_follows_the_mid_point():
    straight = 2.0e-9 + 0.6e-9 * 64 / 127
    assert dco_table.BandPeriods(2.0e-9, straight + 3e-12, 2.6e-9, 4e-12).bow_fraction() == pytest.approx(0.005)
    assert dco_table.BandPeriods(2.0e-9, straight - 3e-12, 2.6e-9, 4e-12).bow_fraction() == pytest.approx(-0.005)


def test_json_table_round_trip(tmp_path):
    params = dco_table.placeholder('ss')
    path = tmp_path / 'table.json'
    path.write_text(json.dumps(dict(corner='ss', window_ps=750, bands=dco_table.band_rows(params))))
    loaded = dco_table.load_json(path)
    assert loaded.window == pytest.approx(750e-12)
    for a, b in zip(loaded.bands, params.bands):
        assert a.period(100, 3) == pytest.approx(b.period(100, 3), rel=1e-12)


def test_csv_table_with_a_missing_band_fails(tmp_path):
    rows = dco_table.band_rows(dco_table.placeholder())[:-1]
    path = tmp_path / 'table.csv'
    lines = [','.join(dco_table.BAND_COLUMNS)] + [','.join(str(r[c]) for c in dco_table.BAND_COLUMNS) for r in rows]
    path.write_text('\n'.join(lines) + '\n')
    with pytest.raises(ValueError):
        dco_table.load_csv(path, 'tt', 0.5e-9)


def test_csv_table_with_a_garbled_value_fails(tmp_path):
    rows = dco_table.band_rows(dco_table.placeholder())
    rows[3]['full_ns'] = 'n/a'
    path = tmp_path / 'table.csv'
    lines = [','.join(dco_table.BAND_COLUMNS)] + [','.join(str(r[c]) for c in dco_table.BAND_COLUMNS) for r in rows]
    path.write_text('\n'.join(lines) + '\n')
    with pytest.raises(ValueError):
        dco_table.load_csv(path, 'tt', 0.5e-9)


def test_periods_that_fall_with_code_are_refused():
    with pytest.raises(ValueError):
        dco_table.BandPeriods(2.6e-9, 2.3e-9, 2.0e-9, 4e-12)


# counting

def test_window_count_in_tenths():
    # 160 ns at 1.6 ns is 100 cycles, 1000 tenths whatever the start
    assert model.window_count(0.0, 1.6e-9, 160e-9) == 1000
    assert model.window_count(0.37, 1.6e-9, 160e-9) == 1000
    # 160 ns at 1.7 ns is 94.12 cycles: 941 or 942 tenths by start phase
    counts = {model.window_count(phase, 1.7e-9, 160e-9) for phase in np.linspace(0, 1, 101)}
    assert counts == {941, 942}


def test_live_count_matches_the_merged_counter_reads():
    for phase in (1000.0, 1000.05, 1023.93):
        direct = model.window_count(phase, 1.7e-9, 160e-9)
        assert model.live_count(phase, 1.7e-9) == direct


def test_cold_start_ratios_take_out_a_replica_offset():
    params = linear()
    slow = params.bands[4]
    replica = dco_table.BandPeriods(slow.zero, slow.middle, slow.full, slow.fine_step, 1.02, 0.97)
    result = model.calibrate([replica] * 8, np.random.default_rng(3))
    assert result.k_low[0] / 2 ** 14 == pytest.approx(1.02, abs=3e-4)
    assert result.k_high[0] / 2 ** 14 == pytest.approx(0.97, abs=3e-4)
    assert result.cf_ratio[0] / 64 == pytest.approx(slow.coarse_step / slow.fine_step, rel=0.03)


def test_ratio_rounds_to_nearest_and_refuses_zero():
    assert calibration.ratio_q14(10000, 10000) == 16384
    assert calibration.ratio_q14(10001, 10000) == 16386
    with pytest.raises(ValueError):
        calibration.ratio_q14(10000, 0)


# estimate, through the logic's arithmetic

def test_estimate_lands_on_the_exact_code():
    params = linear()
    band = params.bands[5]
    result = model.calibrate(params.bands, np.random.default_rng(1))
    ratio = 24
    assert result.band_for(ratio) is not None
    chosen = params.bands[result.band_for(ratio)]
    low = model.window_count(0.5, chosen.full, 160e-9)
    high = model.window_count(0.5, chosen.zero, 160e-9)
    status, coarse, word = model.fea_code(ratio, low, high, result, result.band_for(ratio))
    assert status == 'ok'
    exact = fea.exact_code(low, high, ratio)
    code = coarse + (word - fea.FINE_MID) / 64 / (result.cf_ratio[result.band_for(ratio)] / 64)
    assert code == pytest.approx(exact, abs=0.02)
    assert band.zero > 0


def test_band_table_refuses_a_ratio_outside_every_band():
    params = linear()
    result = model.calibrate(params.bands, np.random.default_rng(1))
    assert result.band_for(24) is not None
    narrow = [params.bands[0]] * 8
    assert model.calibrate(narrow, np.random.default_rng(1)).band_for(24) is None


# sigma-delta and filter

@pytest.mark.parametrize('word', [16 * 64 + 1, 16 * 64 + 21, 17 * 64 + 63])
def test_modulator_average_is_the_word(word):
    modulator = model.SigmaDelta()
    modulator.load(word)
    outputs = []
    for _ in range(64 * 8):
        modulator.step()
        outputs.append(modulator.output)
    assert np.mean(outputs) == pytest.approx(word / 64, abs=1 / 256)
    assert set(outputs) <= {word // 64 - 1, word // 64, word // 64 + 1, word // 64 + 2}


def test_filter_raises_the_word_when_early():
    pi = model.PiFilter(model.LogicSettings())
    pi.load(80, 16 * 64)
    pi.sample(1, False, 96)
    assert pi.word == 18 * 64 + 16
    pi.load(80, 16 * 64)
    pi.sample(0, False, 96)
    assert pi.word == 14 * 64 - 16


def test_filter_halves_kp_at_each_sign_change_with_the_integral_from_the_first_sample():
    pi = model.PiFilter(model.LogicSettings())
    pi.load(80, 16 * 64)
    pi.sample(1, False, 96)
    assert pi.gear == 0 and pi.integral == (16 << 12) + (1 << 10)
    pi.sample(0, False, 96)
    assert pi.gear == 1
    assert pi.proportional == -(1 << 12)
    assert pi.integral == (16 << 12) + (1 << 9)
    for early in (1, 0, 1, 0, 1):
        pi.sample(early, False, 96)
    assert pi.gear == 3
    for early in (0, 1):
        pi.sample(early, True, 96)
    assert pi.gear == 5
    before = pi.integral
    pi.sample(0, True, 96)
    assert pi.integral == before - 16 and pi.proportional == -256


def test_filter_swaps_a_coarse_step_near_the_top():
    pi = model.PiFilter(model.LogicSettings())
    pi.load(80, 27 * 64 + 63)
    pi.sample(1, False, 96)
    assert pi.coarse == 81
    assert pi.integral >> 12 == 26


# figures

@pytest.mark.parametrize('errors, settle', [
    ([300e-12, 100e-12, 20e-12, -10e-12, 5e-12], 2),
    ([5e-12, -10e-12, 20e-12, 100e-12, 300e-12], None),
    ([-30e-12, 24e-12, -26e-12, 0.0, 1e-12], 3),
    ([0.0, float('nan'), 0.0], 2),
])
def test_settling_cycle(errors, settle):
    assert model.settling_cycle(errors) == settle


@pytest.mark.parametrize('lock, held', [
    ([0, 0, 1, 1, 1], 2),
    ([1, 1, 1, 0, 0], None),
    ([0, 1, 0, 1, 1], 3),
])
def test_held_lock_cycle(lock, held):
    assert model.held_lock_cycle(lock) == held


def test_settling_band_is_25_ps_not_50():
    assert model.settling_cycle([40e-12, 40e-12]) is None


# loop

@pytest.mark.parametrize('step', STEPS)
def test_linear_dco_relocks_on_schedule(step):
    assert model.relock(*step, linear('tt'), seed=1) == 11


HALF_PERCENT_MISS = pytest.mark.xfail(strict=True, reason='listed miss: two reference periods of drift pass '
                                      'before the first correction acts, so a 0.5% residual leaves the window '
                                      'and the sync costs the schedule (see Acquisition after a relock)')


@pytest.mark.parametrize('corner, residual', [
    pytest.param('tt', 0.005, marks=HALF_PERCENT_MISS),
    pytest.param('tt', -0.005, marks=HALF_PERCENT_MISS),
    ('ss', 0.005),
    pytest.param('ss', -0.005, marks=HALF_PERCENT_MISS),
    pytest.param('ff', 0.005, marks=HALF_PERCENT_MISS),
    pytest.param('ff', -0.005, marks=HALF_PERCENT_MISS),
])
def test_half_percent_residual_locks_at_each_corner(corner, residual):
    params = linear(corner).with_changes(tracking_error=residual)
    assert all(model.relock(a, b, params, seed=1) is not None and model.relock(a, b, params, seed=1) <= 12
               for a, b in STEPS)


def test_relock_schedule_edges():
    trace = model.relock_trace(12, 24, linear('tt'), seed=1)
    assert math.isnan(trace.phase_error[8])
    assert not math.isnan(trace.phase_error[9])
    assert trace.lock[10] == 0 and trace.lock[11] == 1


@pytest.mark.parametrize('corner', [
    pytest.param('tt', marks=pytest.mark.xfail(strict=True, reason='listed miss: the first gear swings the '
                 '100 ps start out of the window, so the run syncs once at cycle 11 (see Loop filter gears and '
                 'integral)')),
    'ss',
    pytest.param('ff', marks=pytest.mark.xfail(strict=True, reason='listed miss: with the faster acquisition '
                 'integral the ff run still swings to 67 ps after cycle 100 (see Loop filter gears and '
                 'integral)')),
])
def test_n12_with_handover_latency_stays_in_lock(corner):
    params = linear(corner)
    codes = model.exact_codes(params, 12)
    trace = model.loop_run(12, codes, 100e-12, params, seed=1, cycles=150)
    assert model.held_lock_cycle(trace.lock) is not None
    assert np.nanmax(np.abs(trace.phase_error[100:])) < 40e-12
    assert not trace.events


def test_long_handover_latency_shows_as_instability():
    params = linear('tt')
    codes = model.exact_codes(params, 12)
    slow = model.LogicSettings(sync_edges=16)
    trace = model.loop_run(12, codes, 100e-12, params, seed=1, settings=slow, cycles=150)
    assert trace.events or np.nanmax(np.abs(trace.phase_error[100:])) > 100e-12


def longest_lock(lock):
    longest = run = 0
    for flag in lock:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return longest


@pytest.mark.parametrize('step', [(12, 24), (24, 18)])
def test_swapped_early_sign_never_holds_lock(step):
    swapped = model.LogicSettings(early_sign=-1)
    relock = model.relock(*step, linear('tt'), seed=1, settings=swapped)
    assert relock is None or relock > 12
    wrong = model.relock_trace(*step, linear('tt'), 1, swapped, cycles=100)
    right = model.relock_trace(*step, linear('tt'), 1, cycles=100)
    assert any(event == 'sync' for _, event in wrong.events)
    assert longest_lock(wrong.lock) < 40
    assert right.events == [(0, 'estimate')]
    assert longest_lock(right.lock) == 90


def test_half_window_loses_the_flag_at_edge_11():
    params = linear('tt').with_changes(tracking_error=0.004)
    right = model.relock_trace(12, 24, params, seed=1)
    narrow = model.relock_trace(12, 24, params.with_changes(window=params.window / 2), seed=1)
    assert right.lock[11] == 1
    assert narrow.lock[11] == 0


def test_double_window_keeps_the_flag_at_edge_11():
    params = linear('tt').with_changes(tracking_error=0.0075)
    right = model.relock_trace(12, 24, params, seed=1)
    wide = model.relock_trace(12, 24, params.with_changes(window=params.window * 2), seed=1)
    assert right.lock[11] == 0
    assert wide.lock[11] == 1


def test_cold_start_counts_the_band_measurement():
    cycles = model.cold_start(linear('tt'), seed=1)
    assert cycles == model.cold_start_length() + 11
    assert 2000 < cycles < 2200


@pytest.mark.parametrize('corner', CORNERS)
@pytest.mark.xfail(strict=True, reason='listed miss: the bang-bang loop with two periods of delay takes the '
                   'integral from the estimate residual to the tracking gear in more than the run, and the '
                   'modulator dither at N = 12 reaches the 25 ps band (see Loop filter gears and integral)')
def test_residual_at_fea_budget_settles_within_the_run(corner):
    for residual in (0.0042, -0.0042):
        params = linear(corner).with_changes(tracking_error=residual, restart_skew=50e-12)
        for step in ((24, 12), (12, 24)):
            trace = model.relock_trace(*step, params, seed=1)
            assert model.held_lock_cycle(trace.lock) is not None
            settle = model.settling_cycle(trace.phase_error)
            assert settle is not None and settle <= 30
