import json
import math
import numpy as np
import pytest

from model import calibration, dco_table, fea
from model import rislok_model as model

STEPS = [(a, b) for a in (12, 18, 24) for b in (12, 18, 24) if a != b]
CORNERS = ('tt', 'ss', 'ff')
MID = dco_table.FINE_MID << 6


def linear(corner='tt'):
    """Placeholder table with the bow removed, so the estimate is exact up to counting."""
    params = dco_table.placeholder(corner)
    bands = []
    for band in params.bands:
        middle = band.zero + (band.full - band.zero) * dco_table.COARSE_MID / dco_table.COARSE_TOP
        bands.append(dco_table.BandPeriods(band.zero, middle, band.full, band.fine_step, 1.0, 1.0))
    return params.with_changes(bands=tuple(bands))


def on_code(ratio, fine_step=2e-12, coarse_step=4e-12):
    """Straight bands where 40 ns / N falls on coarse 50 and fine code 33 exactly."""
    zero = model.REF_PERIOD / ratio - 50.5 * coarse_step
    band = dco_table.BandPeriods(zero, zero + 64 * coarse_step, zero + 127 * coarse_step, fine_step)
    return dco_table.placeholder('tt').with_changes(bands=(band,) * 8)


# parameter table

def test_period_passes_through_the_three_measured_points():
    band = dco_table.BandPeriods(2.0e-9, 2.33e-9, 2.6e-9, 2e-12)
    assert band.period(0, 32) == pytest.approx(2.0e-9, rel=1e-12)
    assert band.period(64, 32) == pytest.approx(2.33e-9, rel=1e-12)
    assert band.period(127, 32) == pytest.approx(2.6e-9, rel=1e-12)
    assert band.period(64, 40) - band.period(64, 32) == pytest.approx(16e-12, rel=1e-9)


def test_six_bit_fine_bank_with_a_step_near_a_thousandth():
    assert (dco_table.FINE_MID, dco_table.FINE_TOP) == (32, 63)
    for corner in CORNERS:
        params = dco_table.placeholder(corner)
        for ratio in range(12, 25):
            band, coarse, word = model.exact_codes(params, ratio)
            step = params.bands[band].fine_step * ratio / model.REF_PERIOD
            assert 0.0009 < step < 0.00115, (corner, ratio)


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


def test_exact_codes_take_the_band_of_the_largest_margin():
    params = linear('tt')
    # 3.333 ns lies 5.8% inside band 1 and 1.1% inside band 2
    assert model.exact_codes(params, 12)[0] == 1
    band, coarse, word = model.exact_codes(params, 12)
    assert params.bands[band].period(coarse, word / 64) == pytest.approx(model.REF_PERIOD / 12, abs=0.1e-12)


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
    result = model.calibrate(params.bands, np.random.default_rng(1))
    ratio = 24
    band = result.band_for(ratio)
    assert band is not None
    chosen = params.bands[band]
    low = model.window_count(0.5, chosen.full, 160e-9)
    high = model.window_count(0.5, chosen.zero, 160e-9)
    status, coarse, word = model.fea_code(ratio, low, high, result, band)
    assert status == 'ok'
    exact = fea.exact_code(low, high, ratio)
    code = coarse + (word - MID) / result.cf_ratio[band]
    assert code == pytest.approx(exact, abs=0.02)


def test_band_table_refuses_a_ratio_outside_every_band():
    params = linear()
    result = model.calibrate(params.bands, np.random.default_rng(1))
    assert result.band_for(24) is not None
    narrow = [params.bands[0]] * 8
    assert model.calibrate(narrow, np.random.default_rng(1)).band_for(24) is None


# sigma-delta and filter

@pytest.mark.parametrize('word', [MID + 1, MID + 21, MID + 64 + 63])
def test_modulator_average_is_the_word(word):
    modulator = model.SigmaDelta()
    outputs = []
    for _ in range(64 * 8):
        modulator.step(word)
        outputs.append(model.bank_fine(word, modulator.delta))
    assert np.mean(outputs) == pytest.approx(word / 64, abs=1 / 256)
    assert set(outputs) <= {word // 64 - 1, word // 64, word // 64 + 1, word // 64 + 2}


def test_modulator_at_one_half_repeats_zero_one_one_zero():
    modulator = model.SigmaDelta()
    deltas = []
    for _ in range(8):
        modulator.step(MID + 32)
        deltas.append(modulator.delta)
    assert deltas == [0, 1, 1, 0, 0, 1, 1, 0]


def test_first_gear_is_three_fine_codes_with_a_quarter_of_it_integral():
    pi = model.PiFilter(model.LogicSettings())
    pi.load(80, MID)
    pi.sample(1, False, 96)
    assert pi.word == MID + 3 * 64 + 48
    assert pi.integral == (32 << 12) + (3 << 10)
    pi.load(80, MID)
    pi.sample(0, False, 96)
    assert pi.word == MID - 3 * 64 - 48


def test_gains_halve_only_at_sign_changes_down_to_the_floor_of_the_flag():
    settings = model.LogicSettings(acquisition_gear=1, tracking_gear=5)
    pi = model.PiFilter(settings)
    pi.load(80, MID)

    # no sign change, no halving, with or without the flag
    for lock in (False, False, True, True):
        pi.sample(1, lock, 96)
    assert pi.gear == 0

    # before the flag the halving stops at the acquisition floor
    for early in (0, 1, 0, 1):
        pi.sample(early, False, 96)
    assert pi.gear == 1

    # the flag only lowers the floor
    pi.sample(1, True, 96)
    assert pi.gear == 1
    for early in (0, 1, 0, 1, 0, 1):
        pi.sample(early, True, 96)
    assert pi.gear == 5
    kp, ki = pi.gains(5)
    assert kp == (3 << 12) >> 5 and ki == kp >> 2
    before = pi.integral
    pi.sample(0, True, 96)
    assert pi.integral == before - ki and pi.proportional == -kp



def test_near_miss_sets_the_second_gear_and_sign_changes_lower_it_again():
    pi = model.PiFilter(model.LogicSettings())
    pi.load(80, MID)
    for early in (1, 0, 1, 0, 1, 0):
        pi.sample(early, True, 96)
    assert pi.gear == 5

    # a miss without a sign change raises the gains at once, and a second miss keeps them
    pi.sample(0, True, 96, near=False)
    assert pi.gear == 2 and pi.proportional == -((3 << 12) >> 2)
    pi.sample(0, True, 96, near=False)
    assert pi.gear == 2

    # inside the near window only sign changes lower the gear, to the floor and no further
    pi.sample(0, True, 96)
    assert pi.gear == 2
    for early in (1, 0, 1, 0):
        pi.sample(early, True, 96)
    assert pi.gear == 5


def test_near_miss_never_lowers_the_gains_of_the_first_gears():
    pi = model.PiFilter(model.LogicSettings())
    pi.load(80, MID)
    pi.sample(1, False, 96, near=False)
    assert pi.gear == 0
    pi.sample(0, True, 96, near=True)
    assert pi.gear == 1
    pi.sample(0, True, 96, near=False)
    assert pi.gear == 1

def test_sync_keeps_the_integral_and_restarts_the_first_gear():
    pi = model.PiFilter(model.LogicSettings())
    pi.load(80, MID)
    for early in (1, 0, 1, 0):
        pi.sample(early, True, 96)
    integral = pi.integral
    pi.sync()
    assert pi.integral == integral and pi.gear == 0 and pi.proportional == 0
    assert pi.word == (integral + 32) >> 6


def test_filter_swaps_a_coarse_step_near_the_top():
    pi = model.PiFilter(model.LogicSettings())
    pi.load(80, 55 * 64 + 63)
    pi.sample(1, False, 96)
    assert pi.coarse == 81
    assert pi.integral >> 12 == 55


# ring-domain timing

@pytest.mark.parametrize('ratio', [12, 24])
@pytest.mark.parametrize('phase', range(4))
def test_decision_reaches_the_bank_4_5_to_7_5_ring_cycles_after_its_feedback_edge(ratio, phase):
    settings = model.LogicSettings(prescaler_phase=phase)
    trace = model.restart_trace(ratio, linear('tt'), settings=settings, cycles=16)
    assert [edge for edge, _, _ in trace.decisions[:7]] == list(range(9, 16))
    assert {(strobe, bank) for _, strobe, bank in trace.decisions} == {(2.5 + phase, 4.5 + phase)}


def test_strobe_moves_with_the_feedback_edge_when_n_is_not_a_multiple_of_four():
    trace = model.restart_trace(13, linear('tt'), cycles=16)
    assert {(strobe, bank) for _, strobe, bank in trace.decisions} == {(2.5, 4.5), (3.5, 5.5), (4.5, 6.5),
                                                                       (5.5, 7.5)}


@pytest.mark.parametrize('latency', [4, 5.5, 7, 12])
def test_fixed_latency_puts_the_bank_latch_where_it_is_asked(latency):
    settings = model.LogicSettings(latency=latency)
    trace = model.restart_trace(12, linear('tt'), settings=settings, cycles=14)
    assert {(strobe, bank) for _, strobe, bank in trace.decisions} == {(latency - 2, latency)}


def test_latency_below_the_strobe_is_refused():
    with pytest.raises(ValueError):
        model.restart_trace(12, linear('tt'), settings=model.LogicSettings(latency=1.5))


def test_flag_at_edge_11_with_the_latest_strobe_at_n12():
    settings = model.LogicSettings(prescaler_phase=3)
    trace = model.relock_trace(24, 12, linear('tt'), seed=1, settings=settings)
    strobe = {edge: delay for edge, delay, _ in trace.decisions}
    assert strobe[10] == 5.5
    # 5.5 ring cycles at N = 12 is 18.3 ns, inside the period after edge 10
    assert trace.lock[10] == 0 and trace.lock[11] == 1
    assert model.held_lock_cycle(trace.lock) == 11


def test_restart_status_is_dropped_and_the_flag_clears_while_run_is_low():
    params = linear('tt')
    settings = model.LogicSettings()
    rng = np.random.default_rng(1)
    loop = model.Loop(params, settings, model.calibrate(params.bands, rng), 12, rng)
    codes = model.exact_codes(params, 12)
    loop.band = codes[0]
    loop.filter.load(codes[1], codes[2])
    loop.start_ring(0.0, restart=False)
    loop.run(4)
    assert loop.detector[2] == 1 and loop.flag

    # run low at edge 5, restart at 7: edges 8 and 9 set the flag, seen at 10
    loop.begin_sync(5)
    loop.run(12)
    trace = loop.trace
    assert trace.lock[:6] == [0, 0, 1, 1, 1, 1]
    assert trace.lock[6:11] == [0, 0, 0, 0, 1]
    assert trace.events == [(5, 'sync')]


def test_first_gear_alone_keeps_the_window_at_n12_with_the_latest_strobe():
    for corner in CORNERS:
        params = linear(corner)
        settings = model.LogicSettings(latency=7.5, tracking_gear=0)
        trace = model.loop_run(12, model.exact_codes(params, 12), 100e-12, params, settings=settings, cycles=60)
        assert not trace.events, corner
        assert np.nanmax(np.abs(trace.phase_error)) < params.window, corner


def test_first_gear_limit_cycle_grows_with_the_latency():
    params = linear('tt')
    peaks = []
    for latency in (4, 12):
        settings = model.LogicSettings(latency=latency, tracking_gear=0)
        trace = model.loop_run(12, model.exact_codes(params, 12), 100e-12, params, settings=settings, cycles=60)
        peaks.append(np.nanmax(np.abs(trace.phase_error[20:])))
    assert peaks[1] > 2 * peaks[0]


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


def fake_trace(errors, lock):
    nan = [math.nan] * (model.RESTART_EDGE + 1)
    return model.Trace(phase_error=nan + errors, lock=[0] * len(nan) + lock)


@pytest.mark.parametrize('errors', [[100e-12, -300e-12, 50e-12], [50e-12, -300e-12, 100e-12]])
def test_relock_case_takes_the_largest_error_in_either_order(errors):
    peak, kept, held = model.relock_case(fake_trace(errors, [0, 1, 1]), 350e-12)
    assert peak == pytest.approx(300e-12)
    assert kept and held


def test_relock_case_sees_a_lost_window_and_a_late_flag():
    peak, kept, held = model.relock_case(fake_trace([100e-12, 360e-12, 50e-12, 0.0], [0, 0, 0, 1]), 350e-12)
    assert not kept and not held


def test_relock_case_without_feedback_edges_fails():
    with pytest.raises(ValueError):
        model.relock_case(fake_trace([math.nan, math.nan], [0, 0]), 350e-12)


# tracking figures

@pytest.mark.parametrize('latency, ring_cycles', [(4, 16), (5, 14), (None, 15)])
def test_limit_cycle_by_hand(latency, ring_cycles):
    # Gear 3 on a 2 ps fine step: Kp = 3/8 and Ki = 3/32 fine codes. With the integral loaded Ki/2 below the
    # exact word the decisions alternate, each word is Kp + Ki/2 = 27/64 codes off, and a word holds for
    # L ring cycles into the next period, so the error swings 2 ps x 27/64 x (N - 2L) peak to peak.
    params = on_code(24)
    settings = model.LogicSettings(tracking_gear=3, latency=latency)
    trace = model.tracking_trace(params, 24, settings, cycles=60, word=33 * 64 - 3, phase_error=-3e-12)
    errors = np.asarray(trace.phase_error[20:])
    assert np.ptp(errors) == pytest.approx(2e-12 * 27 / 64 * ring_cycles, abs=0.01e-12)
    assert trace.early[20:26] in ([1, 0, 1, 0, 1, 0], [0, 1, 0, 1, 0, 1])


def test_wander_at_one_half_by_hand():
    # The bank takes 0, 1, 1, 0 for four ring cycles each, half a cycle after the ring edges, so the
    # feedback edge every 12 cycles lands at -2.5, -4, -2 and -0.5 fine steps: 1.75 steps either side.
    params = on_code(12)
    assert model.wander(params, 12, 33 * 64 + 32) == pytest.approx(1.75 * 2e-12, rel=1e-6)
    assert model.wander(params, 12, 33 * 64) == pytest.approx(0.0, abs=1e-18)


def test_wander_grows_with_the_fine_step():
    small = model.wander(on_code(12, fine_step=1e-12, coarse_step=2e-12), 12, 33 * 64 + 32)
    large = model.wander(on_code(12, fine_step=2e-12), 12, 33 * 64 + 32)
    assert large == pytest.approx(2 * small, rel=1e-6)


WANDER_MISS = pytest.mark.xfail(strict=True, reason='listed miss: modulator wander at N = 12 on the placeholder '
                                'tables is 12.6 ps at tt, 12.5 ps at ss and 11.2 ps at ff against about 11 ps, '
                                'because the fine step there is 0.097 to 0.11% of the period (see Fine loop in the ring '
                                'domain)')


@pytest.mark.parametrize('corner, ratio', [
    pytest.param('tt', 12, marks=WANDER_MISS),
    pytest.param('ss', 12, marks=WANDER_MISS),
    pytest.param('ff', 12, marks=WANDER_MISS),
    ('tt', 24), ('ss', 24), ('ff', 24),
])
def test_tracking_figures_on_the_placeholder_tables(corner, ratio):
    limit_cycle, wander = model.tracking_figures(dco_table.placeholder(corner), ratio)
    assert limit_cycle <= 10.0
    assert wander <= 11.0


def test_tracking_limit_cycle_within_10_ps_at_n12():
    for corner in CORNERS:
        params = dco_table.placeholder(corner)
        assert model.limit_cycle(params, 12) <= 10e-12, corner


def test_tracking_figures_take_the_band_they_are_given():
    params = dco_table.placeholder('tt')
    chosen = model.exact_codes(params, 24)[0]
    assert model.tracking_figures(params, 24, band=chosen) == model.tracking_figures(params, 24)
    assert model.exact_codes(params, 24, band=chosen - 1)[0] == chosen - 1



@pytest.mark.parametrize('ratio', (12, 24))
def test_frequency_step_held_inside_half_the_window_at_tt(ratio):
    params = dco_table.placeholder('tt')
    peak, step, phase, kept = model.hold_excursion(params, ratio)
    assert kept and 60e-12 < peak < 190e-12


def test_frequency_step_without_the_near_window_runs_out_of_the_window():
    params = dco_table.placeholder('tt').with_changes(near=(-1.0, 1.0))
    peak, _, _, kept = model.hold_excursion(params, 12)
    assert not kept and peak > 2.5 * 190e-12


def test_frequency_step_walks_the_error_the_way_of_its_sign():
    params = dco_table.placeholder('tt')
    for step, sign in ((1, 1), (-1, -1)):
        trace = model.hold_trace(params, 24, step)
        errors = np.asarray(trace.phase_error[model.HOLD_SETTLE:], dtype=float)
        assert sign * errors[np.argmax(np.abs(errors))] > 60e-12
        assert max(trace.gear[model.HOLD_SETTLE:]) == 5 and min(trace.gear[model.HOLD_SETTLE:]) == 2
        assert trace.gear[-1] == 5 and all(trace.lock[model.HOLD_SETTLE:])


def test_near_window_edges_must_hold_zero():
    with pytest.raises(ValueError):
        dco_table.placeholder('tt').with_changes(near=(20e-12, 80e-12))
    with pytest.raises(ValueError):
        dco_table.placeholder('tt').with_changes(near=(-80e-12, math.nan))
    with pytest.raises(ValueError):
        dco_table.CornerParams('nokit', dco_table.placeholder('tt').bands, 500e-12)

def test_tracking_figures_fail_when_the_loop_leaves_the_window():
    params = dco_table.placeholder('tt').with_changes(tracking_error=0.05)
    with pytest.raises(ValueError):
        model.limit_cycle(params, 24)


# loop

@pytest.mark.parametrize('step', STEPS)
def test_linear_dco_relocks_on_schedule(step):
    assert model.relock(*step, linear('tt'), seed=1) == 11


HALF_PERCENT_MISS = pytest.mark.xfail(strict=True, reason='listed miss: at ff the relocks 12 to 18 and 24 to 18 '
                                      'with +0.5% peak at 432 ps and 18 to 12 and 24 to 12 with -0.5% at 468 ps '
                                      'against the 395 ps window, so the sync at edge 17 puts the held flag at '
                                      'edge 21 (see Acquisition after a relock)')


@pytest.mark.parametrize('corner, residual', [
    ('tt', 0.005),
    ('tt', -0.005),
    ('ss', 0.005),
    ('ss', -0.005),
    pytest.param('ff', 0.005, marks=HALF_PERCENT_MISS),
    pytest.param('ff', -0.005, marks=HALF_PERCENT_MISS),
])
def test_half_percent_residual_locks_at_each_corner(corner, residual):
    params = linear(corner).with_changes(tracking_error=residual)
    for a, b in STEPS:
        relock = model.relock(a, b, params, seed=1)
        assert relock is not None and relock <= 12, (a, b, relock)


def test_relock_schedule_edges():
    trace = model.relock_trace(12, 24, linear('tt'), seed=1)
    assert math.isnan(trace.phase_error[8])
    assert not math.isnan(trace.phase_error[9])
    assert trace.lock[10] == 0 and trace.lock[11] == 1


@pytest.mark.parametrize('corner', CORNERS)
def test_n12_with_handover_latency_stays_in_lock(corner):
    params = linear(corner)
    codes = model.exact_codes(params, 12)
    trace = model.loop_run(12, codes, 100e-12, params, seed=1, cycles=150)
    assert model.held_lock_cycle(trace.lock) is not None
    assert np.nanmax(np.abs(trace.phase_error[100:])) < 40e-12
    assert not trace.events


def test_phase_start_outside_the_window_resyncs_with_the_integral_kept():
    params = linear('tt')
    codes = model.exact_codes(params, 24)
    trace = model.loop_run(24, codes, 2e-9, params, seed=1)
    assert trace.events == [(3, 'sync')]
    assert math.isnan(trace.phase_error[5]) and abs(trace.phase_error[6]) < 100e-12
    assert model.held_lock_cycle(trace.lock) == 8
    assert model.settling_cycle(trace.phase_error) is not None

    # with edge 0's status dropped, the loss and the sync come one edge later
    late = model.loop_run(24, codes, 2e-9, params, seed=1, first_status=False)
    assert late.events == [(4, 'sync')]
    assert late.phase_error[7:12] == pytest.approx(trace.phase_error[6:11], abs=1e-15)


def test_frequency_start_moves_the_fine_word_only():
    params = linear('tt')
    codes = model.exact_codes(params, 24)
    trace = model.loop_run(24, codes, 0.0, params, seed=1, frequency_offset=0.003)
    step = params.bands[codes[0]].fine_step * 24 / model.REF_PERIOD
    assert trace.fine[0] - codes[2] == 64 * round(0.003 / step)
    assert trace.coarse[0] == codes[1] and trace.phase_error[0] == 0.0
    assert trace.phase_error[3] > 100e-12
    assert not trace.events


def test_second_loss_starts_a_new_estimate():
    trace = model.restart_trace(12, linear('tt'), residual=0.02)
    assert [kind for _, kind in trace.events[:2]] == ['sync', 'estimate']


def longest_lock(lock):
    longest = run = 0
    for flag in lock:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return longest


@pytest.mark.parametrize('step', [(12, 24), (24, 18)])
def test_swapped_early_sign_never_holds_lock(step, monkeypatch):
    right = model.relock_trace(*step, linear('tt'), 1, cycles=100)
    sample = model.PiFilter.sample
    monkeypatch.setattr(model.PiFilter, 'sample',
                        lambda pi, early, lock, cf, near=True: sample(pi, 1 - early, lock, cf, near))
    relock = model.relock(*step, linear('tt'), seed=1)
    assert relock is None or relock > 12
    wrong = model.relock_trace(*step, linear('tt'), 1, cycles=100)
    assert any(event == 'sync' for _, event in wrong.events)
    assert longest_lock(wrong.lock) < 40
    assert right.events == [(0, 'estimate')]
    assert longest_lock(right.lock) == 90


def test_half_window_loses_the_flag_at_edge_11():
    params = linear('tt').with_changes(tracking_error=0.005)
    right = model.relock_trace(12, 24, params, seed=1)
    narrow = model.relock_trace(12, 24, params.with_changes(window=params.window / 2), seed=1)
    assert right.lock[11] == 1
    assert narrow.lock[11] == 0


def test_double_window_keeps_the_flag_at_edge_11():
    params = linear('tt').with_changes(tracking_error=0.01)
    right = model.relock_trace(12, 24, params, seed=1)
    wide = model.relock_trace(12, 24, params.with_changes(window=params.window * 2), seed=1)
    assert right.lock[11] == 0
    assert wide.lock[11] == 1


def test_cold_start_counts_the_band_measurement():
    cycles = model.cold_start(linear('tt'), seed=1)
    assert cycles == model.cold_start_length() + 11
    assert cycles == 2228 + 11


def test_budget_extremes_keep_the_window_and_flag_by_edge_11():
    results = model.budget_sweep(model.budget_tables(), ratios=(12, 13, 18, 24),
                                 residuals=(-0.0042, -0.0021, 0.0, 0.0021, 0.0042), skews=(-50e-12, 50e-12),
                                 latencies=(4, 7, 7.5))
    for result, params in zip(results, model.budget_tables()):
        assert result.cases == 120
        assert result.lost == 0 and result.late_flag == 0, result
        assert 200e-12 < result.worst_peak < params.window, result


def test_budget_sweep_sees_a_window_that_is_too_narrow():
    narrow = [dco_table.placeholder('ff').with_changes(window=250e-12)]
    result, = model.budget_sweep(narrow, ratios=(12,), residuals=(-0.0042, 0.0042), skews=(50e-12,),
                                 latencies=(7,))
    assert result.lost == 2 and result.late_flag >= 1


@pytest.mark.parametrize('corner', [
    'tt',
    pytest.param('ss', marks=pytest.mark.xfail(strict=True, reason='listed miss: the relock 24 to 12 at -0.42% '
                 'with 50 ps of skew settles within 25 ps only from cycle 38 of 40 (see Loop filter gears and '
                 'integral)')),
    'ff',
])
def test_residual_at_fea_budget_settles_within_the_run(corner):
    for residual in (0.0042, -0.0042):
        params = linear(corner).with_changes(tracking_error=residual, restart_skew=50e-12)
        for step in ((24, 12), (12, 24)):
            trace = model.relock_trace(*step, params, seed=1)
            assert model.held_lock_cycle(trace.lock) is not None
            settle = model.settling_cycle(trace.phase_error)
            assert settle is not None and settle <= 30, (residual, step, settle)

