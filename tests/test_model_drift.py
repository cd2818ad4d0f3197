"""Band stepping after drift, and replicas counted before their supply has settled."""
import math

import numpy as np
import pytest

from model import dco_table
from model import drift
from model import rislok_model as model


def linear(corner='tt'):
    params = dco_table.placeholder(corner)
    bands = []
    for band in params.bands:
        middle = band.zero + (band.full - band.zero) * dco_table.COARSE_MID / dco_table.COARSE_TOP
        bands.append(dco_table.BandPeriods(band.zero, middle, band.full, band.fine_step, 1.0, 1.0))
    return params.with_changes(bands=tuple(bands))


def scaled(params, factor):
    """Every ring slower by factor, as after a drift to heat and low supply."""
    return params.with_changes(bands=tuple(
        dco_table.BandPeriods(b.zero * factor, b.middle * factor, b.full * factor, b.fine_step * factor,
                              b.replica_low_ratio, b.replica_high_ratio) for b in params.bands))


def test_counts_scaled_to_the_next_band_land_on_its_code():
    # N = 21 lies above the fast end of band 3 and inside band 4
    params = linear()
    calibration = model.calibrate(params.bands, np.random.default_rng(1))
    ratio, band = 21, 3
    here, there = params.bands[band], params.bands[band + 1]
    low = model.window_count(0.5, here.full, 160e-9)
    high = model.window_count(0.5, here.zero, 160e-9)
    assert model.fea_code(ratio, low, high, calibration, band)[0] == 'fast'
    status, found, coarse, word, moves = model.band_search(ratio, low, high, calibration, band)
    assert (status, found, moves) == ('ok', band + 1, 1)
    direct = model.fea_code(ratio, model.window_count(0.5, there.full, 160e-9),
                            model.window_count(0.5, there.zero, 160e-9), calibration, band + 1)
    code = coarse + (word - (32 << 6)) / 64 / (calibration.cf_ratio[band + 1] / 64)
    direct_code = direct[1] + (direct[2] - (32 << 6)) / 64 / (calibration.cf_ratio[band + 1] / 64)
    # within the quantisation of the four-period counts, about one coarse step here
    assert code == pytest.approx(direct_code, abs=1.0)
    assert abs(code - coarse) < 1


def test_stored_band_ratios_follow_the_count_ratio_either_way():
    zeros = [1000 * 13 ** band // 10 ** band for band in range(8)]
    fulls = [count * 3 // 4 for count in zeros]
    calibration = model.Calibration(zeros, fulls, [16384] * 8, [16384] * 8, [141] * 8)
    stored = calibration.stored
    assert stored['up_high'][1] == round(16384 * zeros[2] / zeros[1])
    assert stored['down_low'][2] == round(16384 * fulls[1] / fulls[2])
    assert stored['up_low'][7] == 20480 and stored['down_high'][0] == 13107
    assert stored['bow'] == [0] * 8


def stale_band_case():
    """Cold start on one table, every ring slower at the relock, so that N = 18 lies 1% past the fast end
    of its stored band."""
    cold = linear()
    calibration = model.calibrate(cold.bands, np.random.default_rng(1))
    stored = calibration.table[18]
    hot = scaled(cold, 1.01 * model.REF_PERIOD / 18 / cold.bands[stored].zero)
    fast_end = model.REF_PERIOD / 18 / hot.bands[stored].zero
    return cold, hot, stored, fast_end


def test_stale_entry_steps_to_the_next_band_without_a_second_count():
    cold, hot, stored, fast_end = stale_band_case()
    assert fast_end < 1, 'the case must leave 40N outside the stored band'
    trace = model.relock_trace(12, 18, hot, seed=1, cold=cold)
    assert (6, f'band {stored} to {stored + 1}') in trace.events
    assert 'cal_fail' not in [kind for _, kind in trace.events]
    # the move takes one more product edge, so the ring restarts at edge 9 and the flag is held from 12
    assert trace.band[9] != stored + 1 and trace.band[10] == stored + 1
    assert model.held_lock_cycle(trace.lock) == 12


def test_stale_entry_is_rewritten():
    cold, hot, stored, _ = stale_band_case()
    rng = np.random.default_rng(1)
    calibration = model.calibrate(cold.bands, rng)
    loop = model.Loop(hot, model.LogicSettings(), calibration, 12, rng)
    codes = model.exact_codes(hot, 12)
    loop.band = codes[0]
    loop.filter.load(codes[1], codes[2])
    loop.start_ring(0.0, restart=False)
    loop.ratio = 18
    loop.begin_estimate(0)
    loop.run(12)
    assert calibration.table[18] == stored + 1


@pytest.mark.xfail(strict=True, reason='listed miss: the logic moves the counts on band by band, so at 1.6 times '
                   'every period N = 24 reaches band 7 two moves after band 5 and locks at edge 13, where the plan '
                   'raised cal_fail after one step (see Band stepping as the logic runs it)')
def test_no_band_after_one_step_raises_cal_fail():
    cold = linear()
    hot = scaled(cold, 1.6)
    trace = model.relock_trace(12, 24, hot, seed=1, cold=cold)
    assert 'cal_fail' in [kind for _, kind in trace.events]
    assert model.relock(12, 24, hot, seed=1, cold=cold) is None


def bands_from(fraction, band_4=1.0):
    """Bands 25% apart with band 3's coarse-0 period at fraction of 40 ns / 18, band 4 scaled by band_4."""
    bands = []
    for band in range(8):
        zero = model.REF_PERIOD / 18 * fraction * 1.25 ** (3 - band) * (band_4 if band == 4 else 1.0)
        bands.append(dco_table.BandPeriods(zero, zero * (1 + 0.3 * 64 / 127), zero * 1.3, zero * 0.001))
    return dco_table.placeholder('tt').with_changes(bands=tuple(bands))


def near_fast_end():
    """Bands 25% apart, with 40 ns / 18 a tenth of a percent inside the fast end of band 3."""
    return bands_from(0.999)


def test_coarse_pinned_at_zero_steps_a_band_up():
    params = near_fast_end()
    assert model.exact_codes(params, 18, band=3)[1] == 0
    loop = tracking_loop(params)

    # every ring slows by 0.002% a cycle, which the tracking integral follows, until 2.6%
    for k in range(1, 1400):
        loop.params = params.with_changes(drift=0.00002 * min(k, 1300))
        loop.run(k)
    steps = [(edge, kind) for edge, kind in loop.events if kind.startswith('band')]
    assert [kind for _, kind in steps] == ['band 3 to 4']
    assert [kind for _, kind in loop.events] == ['band 3 to 4', 'estimate']
    assert loop.band == 4 and loop.calibration.table[18] == 4
    assert model.held_lock_cycle(loop.trace.lock) < steps[0][0] + 12


def test_filter_reports_the_band_end_either_way():
    pi = model.PiFilter(model.LogicSettings())
    pi.load(0, 8 * 64)
    pi.sample(0, True, 96)
    assert (pi.band_low, pi.band_high) == (False, True)
    pi.load(127, 56 * 64)
    pi.sample(1, True, 96)
    assert (pi.band_low, pi.band_high) == (True, False)
    pi.load(64, 32 * 64)
    pi.sample(1, True, 96)
    assert (pi.band_low, pi.band_high) == (False, False)


# band stepping as the logic runs it

def tracking_loop(params, calibration=None):
    """Loop in lock at N = 18 in band 3 at the tracking floor, ring started on reference edge 0."""
    band, coarse, word = model.exact_codes(params, 18, band=3)
    rng = np.random.default_rng(1)
    loop = model.Loop(params, model.LogicSettings(), calibration or model.calibrate(params.bands, rng), 18, rng)
    loop.band = band
    loop.filter.load(coarse, word)
    loop.filter.gear = 5
    loop.flag = True
    loop.hits = 2
    loop.start_ring(0.0, restart=False)
    return loop


def drift_run(loop, params, cycles, last):
    """Every ring slows by 0.002% a cycle up to edge last; returns the first edge whose status holds a band end."""
    first_end = None
    for k in range(1, cycles):
        loop.params = params.with_changes(drift=0.00002 * min(k, last))
        loop.run(k)
        if first_end is None and loop.status[k][2:] != (False, False):
            first_end = k
    return first_end


def test_counts_move_one_band_an_edge_until_a_band_holds():
    # at 1.6 times every period N = 24 lies two bands up from its stored band 5
    cold = linear()
    trace = model.relock_trace(12, 24, scaled(cold, 1.6), seed=1, cold=cold)
    assert trace.events == [(0, 'estimate'), (6, 'band 5 to 6'), (7, 'band 6 to 7')]
    assert math.isnan(trace.phase_error[10]) and not math.isnan(trace.phase_error[11])
    assert trace.band[10] != 7 and trace.band[11] == 7
    assert model.held_lock_cycle(trace.lock) == 13


def test_no_band_up_to_the_last_raises_cal_fail_and_freezes():
    cold = linear()
    trace = model.relock_trace(12, 24, scaled(cold, 2.0), seed=1, cold=cold)
    assert trace.events == [(0, 'estimate'), (6, 'band 5 to 6'), (7, 'band 6 to 7'), (8, 'cal_fail')]
    assert not any(trace.lock[9:])
    assert np.isfinite(np.asarray(trace.phase_error[20:], dtype=float)).any(), 'the ring must run on'


def test_band_end_only_past_the_swap_threshold_and_held():
    settings = model.LogicSettings()
    pi = model.PiFilter(settings)

    # the first gear's integral step is 3/4 fine LSB, so the level lands on 8 or 7
    pi.load(0, settings.fine_low * 64)
    pi.sample(1, True, 96)
    assert (pi.coarse, pi.integral >> pi.FRAC, pi.band_high) == (0, 8, False)
    pi.load(0, settings.fine_low * 64)
    pi.sample(0, True, 96)
    assert (pi.coarse, pi.integral >> pi.FRAC, pi.band_high) == (0, 7, True)
    pi.load(1, settings.fine_low * 64)
    pi.sample(0, True, 96)
    assert (pi.coarse, pi.band_high) == (0, False)

    # held once raised, until the ring side is cleared
    pi.load(0, settings.fine_low * 64)
    pi.sample(0, True, 96)
    for _ in range(8):
        pi.sample(1, True, 96)
    assert pi.integral >> pi.FRAC > settings.fine_low and pi.band_high
    pi.sync()
    assert not pi.band_high


def test_loop_locked_at_coarse_zero_takes_no_band_step():
    loop = tracking_loop(near_fast_end())
    loop.run(400)
    trace = loop.trace
    assert loop.events == [] and set(trace.coarse) == {0}
    assert all(trace.lock)


def test_band_end_reaches_the_sequencer_through_two_flops():
    params = near_fast_end()
    loop = tracking_loop(params)
    first = drift_run(loop, params, 1400, 1300)
    assert loop.events == [(first + 2, 'band 3 to 4'), (first + 2, 'estimate')]


def test_estimate_back_into_the_band_left_raises_cal_fail():
    # Band 4 has a gap below it and drifts less than band 3, so the ratio stored at cold start puts the
    # counts taken in band 4 back inside band 3.
    cold = bands_from(0.999, band_4=0.85)
    hot = bands_from(0.999, band_4=0.85 / 1.026)
    loop = tracking_loop(hot, model.calibrate(cold.bands, np.random.default_rng(1)))
    drift_run(loop, hot, 1600, 1300)
    step = loop.events[0][0]
    assert loop.events == [(step, 'band 3 to 4'), (step, 'estimate'), (step + 6, 'cal_fail')]
    assert loop.band == 3 and loop.calibration.table[18] == 3 and loop.running
    assert not any(loop.trace.lock[step + 7:])


def test_coarse_end_step_back_into_the_band_left_raises_cal_fail():
    params = near_fast_end()
    loop = tracking_loop(params)
    entry = loop.calibration.table[18]
    loop.flag = False
    loop.left_band = 4           # as after an estimate moved the counts from band 4, flag not seen since
    assert loop.begin_band_step(0, 1, loop.left_band)
    loop.run(20)
    assert loop.events == [(0, 'band 3 to 4'), (0, 'estimate'), (6, 'cal_fail')]
    assert loop.band == 3 and loop.left_band == 4 and loop.calibration.table[18] == entry


def test_flag_seen_in_tracking_drops_the_band_left():
    params = near_fast_end()
    loop = tracking_loop(params)
    loop.left_band = 4
    drift_run(loop, params, 1400, 1300)
    assert [kind for _, kind in loop.events] == ['band 3 to 4', 'estimate']
    assert loop.band == 4 and loop.left_band is None


@pytest.mark.parametrize('corner', ['tt', 'ff'])
@pytest.mark.parametrize('error', [-64, 64])
def test_drift_through_swaps_holds_the_flag(corner, error):
    # cf_ratio one fine LSB off leaves 0.1% of frequency error at every swap, the INL allowance
    params = bands_from(0.985).with_changes(window=dco_table.LOCK_WINDOWS[corner],
                                             near=dco_table.NEAR_WINDOWS[corner])
    calibration = model.calibrate(params.bands, np.random.default_rng(1))
    calibration.cf_ratio[3] += error
    loop = tracking_loop(params, calibration)
    drift_run(loop, params, 2800, 2600)
    trace = loop.trace
    step = loop.events[0][0]
    assert [kind for _, kind in loop.events] == ['band 3 to 4', 'estimate']
    assert trace.coarse[0] == 6 and trace.coarse[step - 1] == 0
    assert all(trace.lock[:step])
    assert np.nanmax(np.abs(np.asarray(trace.phase_error[5:step], dtype=float))) < params.window / 2


# replicas counted soon after their header turns on

def with_start(params, low, high):
    return params.with_changes(bands=tuple(
        dco_table.BandPeriods(b.zero, b.middle, b.full, b.fine_step, b.replica_low_ratio, b.replica_high_ratio,
                              low, high) for b in params.bands))


def test_settled_replicas_relock_on_schedule():
    assert model.relock(12, 24, with_start(linear(), 1.0, 1.0), seed=1) == 11


@pytest.mark.parametrize('low', [1.01, 0.99])
def test_replica_l_one_percent_off_in_the_count_costs_the_relock(low):
    # N = 24 lies at coarse 98 of band 5, where the estimate leans on replica L
    relock = model.relock(12, 24, with_start(linear(), low, 1.0), seed=1)
    assert relock is None or relock > 12


def test_slow_replica_h_in_the_count_lowers_the_code():
    settled = model.relock_trace(12, 24, with_start(linear(), 1.0, 1.0), seed=1)
    slow = model.relock_trace(12, 24, with_start(linear(), 1.0, 1.02), seed=1)
    assert slow.coarse[9] < settled.coarse[9]


def test_replica_start_columns_round_trip_and_default_to_one(tmp_path):
    params = with_start(linear(), 1.002, 0.999)
    rows = dco_table.band_rows(params)
    assert rows[3]['replica_low_start'] == 1.002
    for row in rows:
        del row['replica_low_start'], row['replica_high_start']
    path = tmp_path / 'old.csv'
    path.write_text(','.join(dco_table.BAND_COLUMNS) + '\n'
                    + ''.join(','.join(str(r[c]) for c in dco_table.BAND_COLUMNS) + '\n' for r in rows))
    loaded = dco_table.load_csv(path, 'tt', 0.5e-9)
    assert loaded.bands[3].replica_low_start == 1.0


def test_replica_start_must_be_positive():
    with pytest.raises(ValueError):
        dco_table.BandPeriods(2e-9, 2.3e-9, 2.6e-9, 2e-12, 1.0, 1.0, 0.0, 1.0)


# drift cases: lock window, movement of kL and kH, and the table

CORNERS = {'tt': ('tt', 25, 1.8), 'ss': ('ss', 125, 1.71), 'ff': ('ff', -40, 1.89)}
WINDOWS = {'tt': 502.9e-12, 'ss': 658.2e-12, 'ff': 395.3e-12}


@pytest.mark.parametrize('process, temp, vdd, corner', [
    ('tt', 25, 1.8, 'tt'), ('ss', 125, 1.71, 'ss'), ('ff', -40, 1.89, 'ff'),
    ('tt', 125, 1.71, 'tt'), ('tt', -40, 1.89, 'ff'),
    ('ss', 25, 1.8, 'tt'), ('ss', -40, 1.89, 'ff'),
    ('ff', 25, 1.8, 'ff'), ('ff', 125, 1.71, 'ff'),
])
def test_window_is_the_corner_or_the_narrower_near_one(process, temp, vdd, corner):
    assert drift.window_corner(process, temp, vdd, CORNERS, WINDOWS)[0] == corner


def test_window_takes_the_narrower_whichever_corner_it_is():
    wide_tt = dict(WINDOWS, tt=700e-12)
    assert drift.window_corner('tt', 125, 1.71, CORNERS, WINDOWS)[0] == 'tt'
    assert drift.window_corner('tt', 125, 1.71, CORNERS, wide_tt)[0] == 'ss'
    name, reason = drift.window_corner('tt', 125, 1.71, CORNERS, WINDOWS)
    assert '502.9' in reason and '658.2' in reason


def test_window_of_a_condition_near_no_corner_fails():
    with pytest.raises(ValueError):
        drift.window_corner('sf', 0, 1.75, CORNERS, WINDOWS)


@pytest.mark.parametrize('cold, here, expected', [(0.973, 0.995, -2.211), (0.995, 0.973, +2.261), (0.97, 0.97, 0.0)])
def test_movement_is_that_of_main_over_replica(cold, here, expected):
    # kH = main / replica H, so a replica that reads slower against the main ring lowers kH
    assert drift.movement(cold, here) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize('cold, here', [(0.0, 1.0), (1.0, -1.0), (float('nan'), 1.0)])
def test_movement_refuses_a_garbled_ratio(cold, here):
    with pytest.raises(ValueError):
        drift.movement(cold, here)


STEPS = [(12, 18), (24, 12)]


def cases():
    start = drift.Case('tt', 'cold start', 25, 1.8, settle_ns=21.2, cpu_min=1.3, cold_start=2239)
    met = drift.Case('tt', 'hot', 125, 1.71, 'tt', 502.9, 0.12, -0.05, 25.0, 1.5, {(12, 18): 11, (24, 12): 11})
    late = drift.Case('tt', 'cold', -40, 1.89, 'ff', 395.3, 0.02, 0.31, 24.0, 1.4, {(12, 18): 11, (24, 12): 41},
                      ['band 3 to 4'])
    broken = drift.Case('ss', 'cold start', 25, 1.8, cpu_min=0.4, failure='replica supply settles late')
    return [start, met, late, broken]


def test_verdict_names_the_relock_and_each_ratio_over_the_limit():
    case = drift.Case('tt', 'cold', -40, 1.89, 'ff', 395.3, -0.4, 0.5, 14.0, 1.0, {(12, 18): 11, (24, 12): 11})
    assert drift.verdict(case) == 'relock met, kL and kH over 0.3%'
    case.k_low = 0.1
    assert drift.verdict(case) == 'relock met, kH over 0.3%'


def test_a_case_misses_on_relock_movement_or_failure():
    start, met, late, broken = cases()
    assert not start.missed() and not met.missed()
    assert late.missed() and broken.missed()
    moved = drift.Case('tt', 'hot', 125, 1.71, 'tt', 502.9, -0.30, 0.0, 25.0, 1.5, {(12, 18): 11})
    assert moved.missed()


def test_table_names_its_command_and_every_miss():
    text = drift.markdown(cases(), STEPS, 'python3 benches/drift_relock.py --table doc/drift.md', 'commit abc1234')
    lines = text.splitlines()
    assert lines[0].startswith('# ')
    assert '`python3 benches/drift_relock.py --table doc/drift.md`' in lines[2] and 'commit abc1234' in lines[2]
    assert any('generated by benches/drift_relock.py' in line and 'make drift' in line for line in lines)
    rows = [line for line in lines if line.startswith('| tt') or line.startswith('| ss')]
    assert len(rows) == 4
    header = next(line for line in lines if line.startswith('| process'))
    assert '12 to 18' in header and '24 to 12' in header
    assert '2239' in rows[0]
    assert '| 11 | 11 |' in rows[1] and rows[1].endswith('| relock met |')
    assert '**41** missed' in rows[2] and '**+0.310** over' in rows[2]
    assert rows[2].endswith('| relock missed in 1 of 2, kH over 0.3% (band 3 to 4) |')
    assert 'bench failed: replica supply settles late' in rows[3]
