"""Band stepping after drift, and replicas counted before their supply has settled."""
import numpy as np
import pytest

from model import dco_table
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
    params = linear()
    calibration = model.calibrate(params.bands, np.random.default_rng(1))
    ratio, band = 24, 4
    here, there = params.bands[band], params.bands[band + 1]
    low = model.window_count(0.5, here.full, 160e-9)
    high = model.window_count(0.5, here.zero, 160e-9)
    status, coarse, word = model.fea_code(ratio, low, high, calibration, band, band + 1)
    assert status == 'ok'
    direct = model.fea_code(ratio, model.window_count(0.5, there.full, 160e-9),
                            model.window_count(0.5, there.zero, 160e-9), calibration, band + 1)
    code = coarse + (word - (32 << 6)) / 64 / (calibration.cf_ratio[band + 1] / 64)
    direct_code = direct[1] + (direct[2] - (32 << 6)) / 64 / (calibration.cf_ratio[band + 1] / 64)
    # within the quantisation of the four-period counts, about one coarse step here
    assert code == pytest.approx(direct_code, abs=1.0)
    assert abs(code - coarse) < 1 and coarse != model.fea_code(ratio, low, high, calibration, band)[1]


def test_scaled_ratio_follows_the_count_ratio_either_way():
    counts = [1000, 1300, 1690]
    assert model.Calibration.scaled(16384, counts, 1, 2) == round(16384 * 1.3)
    assert model.Calibration.scaled(16384, counts, 2, 1) == round(16384 / 1.3)
    with pytest.raises(ValueError):
        model.Calibration.scaled(16384, counts, 2, 8)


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
    assert trace.band[9] == stored + 1
    assert model.held_lock_cycle(trace.lock) == 11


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


def test_no_band_after_one_step_raises_cal_fail():
    cold = linear()
    hot = scaled(cold, 1.6)
    trace = model.relock_trace(12, 24, hot, seed=1, cold=cold)
    assert 'cal_fail' in [kind for _, kind in trace.events]
    assert model.relock(12, 24, hot, seed=1, cold=cold) is None


def near_fast_end():
    """Bands 25% apart, with 40 ns / 18 a tenth of a percent inside the fast end of band 3."""
    bands = []
    for band in range(8):
        zero = model.REF_PERIOD / 18 * 0.999 * 1.25 ** (3 - band)
        bands.append(dco_table.BandPeriods(zero, zero * (1 + 0.3 * 64 / 127), zero * 1.3, zero * 0.001))
    return dco_table.placeholder('tt').with_changes(bands=tuple(bands))


def test_coarse_pinned_at_zero_steps_a_band_up():
    params = near_fast_end()
    band, coarse, word = model.exact_codes(params, 18, band=3)
    assert coarse == 0
    rng = np.random.default_rng(1)
    loop = model.Loop(params, model.LogicSettings(), model.calibrate(params.bands, rng), 18, rng)
    loop.band = band
    loop.filter.load(coarse, word)
    loop.filter.gear = 5
    loop.flag = True
    loop.hits = 2
    loop.start_ring(0.0, restart=False)

    # every ring slows by 0.002% a cycle, which the tracking integral follows, until 2.6%
    for k in range(1, 1400):
        loop.params = params.with_changes(drift=0.00002 * min(k, 1300))
        loop.run(k)
    steps = [(edge, kind) for edge, kind in loop.events if kind.startswith('band')]
    assert [kind for _, kind in steps] == ['band 3 to 4']
    assert [kind for _, kind in loop.events] == ['band 3 to 4', 'estimate']
    assert loop.band == 4 and loop.calibration.table[18] == 4
    assert model.held_lock_cycle(loop.trace.lock) < steps[0][0] + 12


def test_filter_reports_the_pinned_end_either_way():
    pi = model.PiFilter(model.LogicSettings())
    pi.load(0, 8 * 64)
    pi.sample(0, True, 96)
    assert pi.pinned == 1
    pi.load(127, 56 * 64)
    pi.sample(1, True, 96)
    assert pi.pinned == -1
    pi.load(64, 32 * 64)
    pi.sample(1, True, 96)
    assert pi.pinned == 0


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
