"""Known answers for the cold-start arithmetic in model/calibration.py and the band steps in model/fea.py."""

import pytest

from model import calibration, fea

WINDOW = 1_000_000          # counts scale: a period of 1.0 gives this many tenths


def counts_of(periods):
    return [round(WINDOW / period) for period in periods]


def band_periods(fast=1.0, span=0.28, bow=0.0):
    """Periods at coarse 0, 64 and T of a band whose mid-code point sits bow x span off the line."""
    mid = fast + span * 64 / 127 + bow * span
    return fast, mid, fast + span


# bow

def test_straight_band_has_no_bow():
    zero, mid, full = counts_of(band_periods())
    assert abs(calibration.bow_q14(zero, mid, full)) <= 1


@pytest.mark.parametrize("bow", [0.01, -0.01, 0.003])
def test_bow_known_answer_with_its_sign(bow):
    zero, mid, full = counts_of(band_periods(bow=bow))
    assert calibration.bow_q14(zero, mid, full) == pytest.approx(bow * 2 ** 14, abs=2)


def test_bow_is_limited():
    zero, mid, full = counts_of(band_periods(bow=0.2))
    assert calibration.bow_q14(zero, mid, full) == calibration.BOW_LIMIT
    zero, mid, full = counts_of(band_periods(bow=-0.2))
    assert calibration.bow_q14(zero, mid, full) == -calibration.BOW_LIMIT


def test_bow_refuses_a_ring_that_speeds_up_with_code():
    with pytest.raises(ValueError):
        calibration.bow_q14(1000, 1100, 1200)
    with pytest.raises(ValueError):
        calibration.bow_q14(1200, 0, 1000)


def test_bow_shift_is_largest_at_mid_code_and_zero_at_the_ends():
    span = 127 * 128
    bow = round(0.01 * 2 ** 14)
    assert calibration.bow_shift(bow, 0) == 0
    assert calibration.bow_shift(bow, span) == 0
    # 4 x 0.01 x 1/4 x T codes at mid-code, in 1/128 code
    assert calibration.bow_shift(bow, span // 2) == pytest.approx(0.01 * span, abs=1)
    assert calibration.bow_shift(-bow, span // 2) == pytest.approx(-0.01 * span, abs=1)
    assert calibration.bow_shift(bow, span // 4) == pytest.approx(0.01 * span * 0.75, abs=1)


def test_bow_correction_lands_on_the_code_of_a_bowed_band():
    # a band with a bow of 1%: the period at code F is tau0 + S (u + 4 b u (1 - u)), u = F / T
    fast, span, bow = 1.0, 0.28, 0.01
    code = 40.0
    u = code / 127
    period = fast + span * (u + 4 * bow * u * (1 - u))
    ratio = 18
    target_tenths = 40 * ratio
    # four-period counts for the ends, scaled so that 40N sits at this period
    scale = target_tenths * period
    count_h = round(16 * scale / fast) // 16
    count_l = round(16 * scale / (fast + span)) // 16
    straight = fea.estimate(count_l, count_h, ratio)
    bowed = fea.estimate(count_l, count_h, ratio, bow=round(bow * 2 ** 14))
    assert straight[0] == bowed[0] == "ok"
    straight_code = straight[1] + (straight[2] - fea.FINE_MID) / fea.CF_RATIO
    bowed_code = bowed[1] + (bowed[2] - fea.FINE_MID) / fea.CF_RATIO
    assert abs(bowed_code - code) < 0.3
    assert straight_code - bowed_code == pytest.approx(4 * bow * u * (1 - u) * 127, abs=0.3)


# ratios

def test_band_counts_take_out_replica_offsets_and_give_the_step_ratio():
    fast, span = 1.0, 0.28
    zero, mid, full = counts_of(band_periods(fast, span))
    fine_zero = round(WINDOW / (fast + span * 64 / 127 - 32 * 0.001))
    low = round(WINDOW / ((fast + span) * 1.02))
    high = round(WINDOW / (fast * 0.97))
    result = calibration.band_counts(zero, mid, full, fine_zero, low, high)
    assert result["k_low"] / 2 ** 14 == pytest.approx(1.02, abs=2e-4)
    assert result["k_high"] / 2 ** 14 == pytest.approx(0.97, abs=2e-4)
    # coarse step 0.28/127 over a fine step of 0.001
    assert result["cf_ratio"] / 64 == pytest.approx(0.28 / 127 / 0.001, abs=0.02)
    assert abs(result["bow"]) <= 1


def test_adjacent_ratios_up_and_down_with_stand_ins_at_the_ends():
    zeros = [round(10000 * 1.25 ** b) for b in range(8)]
    fulls = [round(8000 * 1.2 ** b) for b in range(8)]
    ratios = calibration.adjacent_ratios(zeros, fulls)
    assert ratios["up_high"][0] == 20480 and ratios["down_high"][1] == 13107
    assert ratios["up_low"][2] == pytest.approx(1.2 * 2 ** 14, abs=2)
    assert ratios["down_low"][2] == pytest.approx(2 ** 14 / 1.2, abs=2)
    assert ratios["up_low"][7] == calibration.BAND_UP and ratios["down_low"][0] == calibration.BAND_DOWN


def test_scale_to_band_known_answer():
    assert calibration.scale_to_band(10000, 12800, 20480, 13107) == (12500, 10239)
    with pytest.raises(ValueError):
        calibration.scale_to_band(-1, 12800, 20480, 20480)


# band table

def test_band_of_the_larger_margin_in_an_overlap():
    # 40N x 16 = 640N = 11520 at N = 18: band 0 holds it 20 inside, band 1 holds it 300 inside
    zeros, fulls = [11540, 14000], [9000, 11220]
    assert calibration.band_choice(18, zeros, fulls) == (1, True)
    assert calibration.band_choice(18, zeros[::-1], fulls[::-1]) == (0, True)


def test_equal_margins_take_the_lower_band():
    assert calibration.band_choice(18, [11620, 11620], [11420, 11420]) == (0, True)


def test_ratio_outside_every_band_is_not_held():
    band, holds = calibration.band_choice(24, [10000, 12000], [8000, 9500])
    assert not holds and band == 1


def test_band_table_covers_every_ratio():
    table = calibration.band_table([640 * 25] * 8, [640 * 11] * 8)
    assert sorted(table) == list(range(12, 25)) and all(holds for _, holds in table.values())


def test_cold_start_length():
    # start, 32 windows of 65, last read, divider start, 132 divider cycles, 13 table entries
    assert calibration.cold_start_cycles() == 1 + 32 * 65 + 1 + 1 + 132 + 13 == 2228


# estimate with band steps

def tables(ratio_up=20480, ratio_down=13107):
    return dict(k_low=[16384] * 8, k_high=[16384] * 8, cf_ratio=[141] * 8, bow=[0] * 8,
                up_low=[ratio_up] * 8, up_high=[ratio_up] * 8, down_low=[ratio_down] * 8, down_high=[ratio_down] * 8)


def test_estimate_in_range_takes_no_step():
    assert fea.estimate_in_table(500, 640, 14, 3, tables())[:2] == ("ok", 3)


def test_target_above_the_band_moves_up_without_a_second_count():
    # 40N = 720 is above Rmax = 700 in band 3; scaled by 1.25 the range is 600 to 875
    status, band, coarse, fine, steps = fea.estimate_in_table(480, 700, 18, 3, tables())
    assert (status, band, steps) == ("ok", 4, 1)
    assert (coarse, fine) == fea.estimate(600, 875, 18)[1:]


def test_target_below_the_band_moves_down():
    status, band, _, _, steps = fea.estimate_in_table(800, 1000, 18, 3, tables())
    assert (status, band, steps) == ("ok", 2, 1)


def test_no_band_up_to_the_last_fails_there():
    status, band, _, _, steps = fea.estimate_in_table(100, 120, 24, 4, tables())
    assert (status, band, steps) == ("fail", 7, 3)


def test_steps_never_turn_back():
    # up by 1.25 overshoots past the target, and down again would be a reversal
    status, band, _, _, steps = fea.estimate_in_table(500, 550, 14, 3, tables(ratio_up=40000))
    assert (status, band, steps) == ("fail", 4, 1)


def test_move_back_into_the_band_left_fails():
    # 40N = 720 is below Rmin = 800 in band 4, and band 3 below it is the band just left
    assert fea.estimate_in_table(800, 1000, 18, 4, tables())[:2] == ("ok", 3)
    status, band, _, _, steps = fea.estimate_in_table(800, 1000, 18, 4, tables(), left_band=3)
    assert (status, band, steps) == ("fail", 4, 0)


def test_estimate_in_the_band_left_fails_even_in_range():
    status, band, _, _, steps = fea.estimate_in_table(500, 640, 14, 3, tables(), left_band=3)
    assert (status, band, steps) == ("fail", 3, 0)


def test_moves_away_from_the_band_left_go_on():
    # up from 3 to 6 with band 2 recorded: each move leaves only the band behind it
    status, band, _, _, steps = fea.estimate_in_table(300, 400, 18, 3, tables(), left_band=2)
    assert (status, band, steps) == ("ok", 6, 3)
