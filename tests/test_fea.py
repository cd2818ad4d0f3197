"""Known answers for the estimator reference in model/fea.py."""

import csv
from pathlib import Path

import pytest

from model import fea

CASES = Path(__file__).parent / "cases" / "fea_windows.csv"


def reads(start, steps):
    positions = [start]
    for step in steps:
        positions.append(positions[-1] + step)
    return [fea.capture(position) for position in positions]


def test_phase_table_matches_the_counting_rule():
    # k = 0, 4, 5 and 9 written as ph0..ph4
    for k, text in ((0, "11010"), (4, "10101"), (5, "00101"), (9, "01010")):
        bits = sum(int(c) << i for i, c in enumerate(text))
        assert fea.phase_bits(k) == bits
        assert fea.decode_phase(bits) == k


@pytest.mark.parametrize("k", range(10))
def test_decode_tolerates_one_bubble(k):
    # a flop that has not yet taken the next transition reads k + 1 as k, and a wrong
    # bit among ph1..ph4 moves the decode by one tenth at most
    bits = fea.phase_bits(k)
    following = fea.phase_bits((k + 1) % 10)
    assert fea.decode_phase(bits) == k
    assert fea.decode_phase(following) == (k + 1) % 10
    for bit in range(1, 5):
        assert (fea.decode_phase(bits ^ (1 << bit)) - k) % 10 in (1, 9)


def test_capture_reads_one_ahead_in_the_second_half():
    assert fea.capture(1234) == (123, fea.phase_bits(4))
    assert fea.capture(1235) == (124, fea.phase_bits(5))
    assert fea.tenths(*fea.capture(1235)) == 1235
    assert fea.tenths(*fea.capture(1234)) == 1234


def test_window_count_is_the_sum_of_steps():
    assert fea.window_count(reads(1000, [100, 101, 99, 103])) == 403
    assert fea.window_count(reads(1000, [103, 99, 101, 100])) == 403


def test_window_count_across_the_counter_wrap():
    assert fea.window_count(reads(10200, [104, 104, 103, 105])) == 416
    assert fea.window_count(reads(10239, [1, 1, 1, 1])) == 4


def test_window_count_needs_five_reads():
    with pytest.raises(ValueError):
        fea.window_count(reads(0, [100, 100, 100]))


@pytest.mark.parametrize("bad", [(1024, 0), (-1, 0), (5, 32), (5, -1)])
def test_garbled_read_fails(bad):
    with pytest.raises(ValueError):
        fea.tenths(*bad)


def test_code_at_the_ends_of_the_band():
    # 40N equal to Rmax is code 0 and 40N equal to Rmin is code T, both outside the open range
    assert fea.estimate(480, 600, 15)[0] == "fast"
    assert fea.estimate(480, 600, 12)[0] == "slow"
    assert fea.estimate(480, 600, 14)[0] == "ok"


def test_midpoint_known_answer():
    # Rmin 400, Rmax 600 and 40N 480: F = 127 * 400 * 120 / (480 * 200) = 63.5
    status, coarse, fine = fea.estimate(400, 600, 12)
    assert (status, coarse) == ("ok", 63)
    assert fine == fea.FINE_MID + ((64 * fea.CF_RATIO) >> 7)


def test_code_falls_as_the_ratio_rises():
    codes = [fea.estimate(600, 1000, n)[1] for n in (16, 18, 20, 22, 24)]
    assert codes == sorted(codes, reverse=True) and codes[0] > codes[-1]


def test_swapped_replicas_are_refused():
    # high and low counts swapped put 40N outside the range rather than giving a code
    assert fea.estimate(600, 400, 12)[0] != "ok"


@pytest.mark.parametrize("k_l, k_h", [(1.01, 1.0), (1.0, 1.01)])
def test_ratio_correction_moves_the_right_end(k_l, k_h):
    plain = fea.estimate(400, 600, 12)
    corrected = fea.estimate(400, 600, 12, round(k_l * fea.RATIO_ONE), round(k_h * fea.RATIO_ONE))
    exact = fea.exact_code(400 * k_l, 600 * k_h, 12)
    whole = corrected[1] + (corrected[2] - fea.FINE_MID) / fea.CF_RATIO
    assert abs(whole - exact) < 0.05
    assert corrected != plain


def test_fraction_scales_with_the_step_ratio():
    _, _, fine_single = fea.estimate(400, 600, 12, cf_ratio=64)
    _, _, fine_double = fea.estimate(400, 600, 12, cf_ratio=128)
    assert fine_double - fea.FINE_MID == 2 * (fine_single - fea.FINE_MID)


def test_bench_cases_agree_with_the_real_formula():
    rows = list(csv.DictReader(CASES.open()))
    assert {int(row["n"]) for row in rows} >= {12, 24}
    for row in rows:
        low = [fea.capture(int(row[f"l{i}"])) for i in range(5)]
        high = [fea.capture(int(row[f"h{i}"])) for i in range(5)]
        count_l, count_h = fea.window_count(low), fea.window_count(high)
        status, coarse, fine = fea.estimate(count_l, count_h, int(row["n"]))
        exact = fea.exact_code(count_l, count_h, int(row["n"]))
        if status == "ok":
            # integer code plus the fine remainder within one fine LSB of the real code
            assert abs(coarse + (fine - fea.FINE_MID) / fea.CF_RATIO - exact) < 2 / fea.CF_RATIO, row["name"]
        else:
            assert (exact < 0) == (status == "fast"), row["name"]


def test_fine_word_is_six_point_six_around_mid_code():
    # mid-code 32 of a 6-bit bank with six fraction bits, and a remainder of just under one coarse step
    # lands less than cf_ratio / 64 fine codes above it
    assert fea.FINE_BITS == 6 and fea.FINE_MID == 2048
    _, _, fine = fea.estimate(400, 600, 12, cf_ratio=141)
    assert fine == 2048 + ((64 * 141) >> 7) == 2118
    for n in range(12, 25):
        status, _, fine = fea.estimate(420, 1100, n)
        if status == "ok":
            assert fea.FINE_MID <= fine < fea.FINE_MID + fea.CF_RATIO
            assert fine < 1 << (fea.FINE_BITS + 6)


def test_ratio_outside_range_fails():
    with pytest.raises(ValueError):
        fea.estimate(400, 600, 11)
    with pytest.raises(ValueError):
        fea.estimate(400, 1 << 13, 12)
