"""Measurement code of the model bench: replica settling, band fit and choice, worst relock, detector offset."""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location('model_bench', ROOT / 'benches' / 'model.py')
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()
CENTRES = (16.75e-9, 30.75e-9, 44.75e-9)


def relaxing(final, amplitude, tau):
    return [final + amplitude * math.exp(-(t - CENTRES[2]) / tau) for t in CENTRES]


# replica settling

@pytest.mark.parametrize('amplitude', [40e-12, -40e-12])
def test_settling_recovers_an_exponential_either_way(amplitude):
    final, tau = 2.0e-9, 60e-9
    settled, mean = bench.settling(relaxing(final, amplitude, tau), CENTRES)
    assert settled == pytest.approx(final, rel=1e-9)
    start, stop = bench.COUNT_START, bench.COUNT_STOP
    exact = final + amplitude * tau * (math.exp(-(start - CENTRES[2]) / tau)
                                       - math.exp(-(stop - CENTRES[2]) / tau)) / (stop - start)
    assert mean == pytest.approx(exact, rel=1e-9)
    # over the 160 ns count a 60 ns relaxation leaves about a third of its value at the count start
    assert (mean - final) / amplitude == pytest.approx(0.36, abs=0.02)


def test_settled_replica_is_its_last_window():
    assert bench.settling([2.0e-9, 2.0005e-9, 2.0002e-9], CENTRES) == (2.0002e-9, 2.0002e-9)


@pytest.mark.parametrize('periods', [[2.70956e-9, 2.70903e-9, 2.71216e-9], [2.66839e-9, 2.67023e-9, 2.66741e-9]])
def test_scatter_about_a_settled_period_is_its_mean(periods):
    # windows of two ff mismatch samples, which turn back by about 0.1%
    settled, mean = bench.settling(periods, CENTRES)
    assert settled == mean == pytest.approx(sum(periods) / 3, rel=1e-12)


def test_turning_back_beyond_the_scatter_fails():
    with pytest.raises(ValueError):
        bench.settling([2.0e-9, 2.005e-9, 1.9995e-9], CENTRES)


def test_settling_that_turns_back_fails():
    with pytest.raises(ValueError):
        bench.settling([2.0e-9, 2.02e-9, 2.0e-9], CENTRES)


def test_settling_that_does_not_slow_down_fails():
    with pytest.raises(ValueError):
        bench.settling([2.0e-9, 2.01e-9, 2.03e-9], CENTRES)


@pytest.mark.parametrize('periods', [[2e-9, float('nan'), 2e-9], [2e-9, -2e-9, 2e-9], [0.0, 2e-9, 2e-9]])
def test_garbled_replica_periods_fail(periods):
    with pytest.raises(ValueError):
        bench.settling(periods, CENTRES)


def test_unequal_window_spacing_fails():
    with pytest.raises(ValueError):
        bench.settling(relaxing(2e-9, 40e-12, 60e-9), (15e-9, 29e-9, 50e-9))


# band fit and choice

def test_fit_line_over_drive():
    fit = bench.fit_line([15, 24, 48], [0.4e-9 + 30e-9 / c for c in (15, 24, 48)])
    assert fit(35) == pytest.approx(0.4e-9 + 30e-9 / 35, rel=1e-9)


def test_fit_line_needs_two_drives():
    with pytest.raises(ValueError):
        bench.fit_line([24, 24], [2e-9, 2e-9])
    with pytest.raises(ValueError):
        bench.fit_line([15, 24], [2e-9, float('nan')])


def test_band_choice_takes_the_largest_margin():
    # 40 ns / 18 = 2.222 ns: 4.6% inside band 1 at its fast end, 12% inside band 2 at its slow end, and
    # 1.667 ns for N = 24 lies 2% inside band 3 but only 1% inside band 2
    ends = {0: (2.9e-9, 3.9e-9), 1: (2.125e-9, 2.9e-9), 2: (1.65e-9, 2.5e-9), 3: (1.2e-9, 1.7e-9)}
    choice, short = bench.choose_bands(ends, ratios=(12, 18, 24))
    assert choice == {12: 0, 18: 2, 24: 3} and short == []


def test_band_choice_without_a_band_names_the_ratio():
    assert bench.choose_bands({0: (1.0e-9, 1.3e-9), 1: (2.0e-9, 2.6e-9)}, ratios=(12,)) == ({12: 1}, [12])


# figures

@pytest.mark.parametrize('results', [[11, 13, 12], [12, 13, 11], [13, 11, 12]])
def test_worst_relock_in_any_order(results):
    assert bench.worst_relock(results) == 13


@pytest.mark.parametrize('results', [[11, None], [None, 11]])
def test_a_step_that_never_holds_the_flag_is_the_worst(results):
    assert bench.worst_relock(results) == bench.NEVER


def test_worst_relock_of_nothing_fails():
    with pytest.raises(ValueError):
        bench.worst_relock([])


def test_detector_offset_from_the_deck_output():
    text = 'source_skew_ps = 1.0e+00\noffset_ps = -2.800000e+00\ncpu_min = 0.1\n'
    assert bench.bbpd_offset(text) == pytest.approx(-2.8e-12)


@pytest.mark.parametrize('text', ['source_skew_ps = 1.0\n', 'offset_ps = nan\n', 'offset_ps = n/a\n'])
def test_missing_detector_offset_fails(text):
    with pytest.raises(ValueError):
        bench.bbpd_offset(text)


@pytest.mark.parametrize('threshold', [63.5, -63.5])
def test_detector_threshold_at_the_end_of_the_search_fails(threshold):
    text = f'offset_ps = {threshold + 1.0}\nthreshold_ps = {threshold}\n'
    with pytest.raises(ValueError):
        bench.bbpd_offset(text)


@pytest.mark.parametrize('threshold', [-12.5, 30.5])
def test_detector_threshold_inside_the_search_gives_the_offset(threshold):
    text = f'offset_ps = {threshold - 2.0}\nthreshold_ps = {threshold}\n'
    assert bench.bbpd_offset(text) == pytest.approx((threshold - 2.0) * 1e-12)


def test_model_search_narrows_the_bbpd_deck():
    text = (bench.ROOT / 'benches' / 'bbpd.sp').read_text()
    lines = [line.strip() for line in '\n'.join(bench.detector_search(text)).splitlines()]
    assert 'set lo = -6.4000e-11' in lines and 'set hi = 6.4000e-11' in lines
    assert 'while step < 8' in lines and 'print threshold_ps' in lines
    assert not any('cpu_min.sh' in line for line in lines)


def test_model_search_on_a_changed_deck_fails():
    text = (bench.ROOT / 'benches' / 'bbpd.sp').read_text().replace('while step < 11', 'while step < 12')
    with pytest.raises(bench.BenchError):
        bench.detector_search(text)


# bands asked for outside CI

def test_band_list_reads_commas_and_spaces():
    assert bench.band_list('5, 1,3') == [1, 3, 5]
    assert bench.band_list('') == []


@pytest.mark.parametrize('text', ['8', '-1', 'one', '1;3'])
def test_band_list_refuses_a_band_outside_or_garbled(text):
    with pytest.raises(ValueError):
        bench.band_list(text)


# replica supply

@pytest.mark.parametrize('low, high', [(20.5e-9, 25.5e-9), (25.5e-9, 20.5e-9)])
def test_settle_figure_is_the_later_replica_after_rep_en(low, high):
    assert bench.settle_figure({'low': low, 'high': high}) == pytest.approx(25e-9)


def test_settle_figure_fails_after_the_first_count():
    assert bench.settle_figure({'low': bench.COUNT_START, 'high': 1e-9}) == pytest.approx(40e-9)
    with pytest.raises(bench.BenchError):
        bench.settle_figure({'low': 1e-9, 'high': bench.COUNT_START + 0.1e-9})


# expected coarse-0 periods along the bands

DRIVES = [16, 20, 25, 29, 35, 39, 44, 48]


def test_zero_chain_walks_out_from_the_anchor_one_band_at_a_time():
    chain = bench.zero_chain('detail0', [1, 3, 4, 5, 6], {3: 1.8e-9}, DRIVES)
    assert [band for band, _ in chain] == [3, 4, 5, 6, 1]
    assert chain[0][1] == pytest.approx(1.8e-9)
    assert chain[1][1] == f'$fea_period_detail0_b3_zero * {29 / 35:.6f}'
    assert chain[3][1] == f'$fea_period_detail0_b5_zero * {39 / 44:.6f}'
    # band 1 is two bands from 3, the nearest it has
    assert chain[4][1] == f'$fea_period_detail0_b3_zero * {29 / 20:.6f}'


@pytest.mark.parametrize('missing, first', [([2, 6], 2), ([6, 2], 2)])
def test_zero_chain_starts_from_measured_bands_either_side(missing, first):
    chain = bench.zero_chain('detail1', missing, {1: 2.8e-9, 5: 1.3e-9}, DRIVES)
    assert chain[0] == (first, pytest.approx(2.8e-9 * 20 / 25))
    assert chain[1] == (6, pytest.approx(1.3e-9 * 39 / 44))


def test_zero_chain_needs_a_measured_band():
    with pytest.raises(ValueError):
        bench.zero_chain('detail0', [3], {}, DRIVES)
