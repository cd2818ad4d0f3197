"""Cold-start calibration arithmetic of the logic: replica ratios and the coarse/fine step ratio."""

COARSE_TOP = 127
RATIO_BITS = 14          # kL, kH in Q2.14
CF_BITS = 6              # coarse/fine step ratio in Q2.6


def ratio_q14(main_count, replica_count):
    """Replica correction ratio main/replica in Q2.14, rounded to nearest."""
    if main_count <= 0 or replica_count <= 0:
        raise ValueError('counts must be positive')
    value = (main_count * (1 << RATIO_BITS) + replica_count // 2) // replica_count
    if value >= 1 << 16:
        raise ValueError('ratio does not fit Q2.14')
    return value


def cf_ratio_q6(count_zero, count_full, count_fine_mid, count_fine_zero, fine_span=16):
    """Fine LSB per coarse step in Q2.6 from main-ring counts over equal windows.

    Periods go as the inverse of the counts, so the coarse step is (1/Cfull - 1/Czero)/T and the fine step
    (1/Cmid16 - 1/Cmid0)/fine_span, both at the same window length.
    """
    numerator = fine_span * (count_zero - count_full) * count_fine_mid * count_fine_zero << CF_BITS
    denominator = COARSE_TOP * count_zero * count_full * (count_fine_zero - count_fine_mid)
    if denominator <= 0 or numerator <= 0:
        raise ValueError('counts do not describe a ring that slows with code')
    value = (numerator + denominator // 2) // denominator
    if value >= 1 << 8:
        raise ValueError('coarse/fine ratio does not fit Q2.6')
    return value


# Cold start, as rtl/cold_start.sv does it

WINDOW_PERIODS = 64
FINE_SPAN = 32           # fine codes from 0 to mid-code, the cold start's fine step
BOW_BITS = 14            # bow in 2^-14 of the band span
BOW_LIMIT = 2047
BANDS = 8
RATIOS = range(12, 25)
SETTINGS = ((0, 2048), (64, 2048), (COARSE_TOP, 2048), (64, 0))   # coarse, fine word 6.6 of each window
BAND_UP = 20480          # stand-ins of the adjacent-band ratios, Q2.14
BAND_DOWN = 13107
DIVIDER_CYCLES = (18, 18, 10, 14, 18, 18, 18, 18)   # load, one cycle a quotient bit, store


def cold_start_cycles():
    """Reference edges from the start edge to the edge that flags the tables complete.

    The start edge, four windows of 65 edges a band, the last read one edge after the last window, one
    edge to start the divider on the last band and its divisions, and one edge for each ratio of the band
    table, the last of which flags the end.
    """
    return 1 + BANDS * len(SETTINGS) * (WINDOW_PERIODS + 1) + 1 + 1 + sum(DIVIDER_CYCLES) + len(RATIOS)


def bow_q14(count_zero, count_mid, count_full):
    """Mid-code bow of a band from main-ring counts at coarse 0, 64 and T over equal windows.

    The bow is the period at code 64 less the straight line through the end periods at that code, as a
    share of the band's period span, in 2^-14, rounded to nearest away from zero and limited to +-2047.
    It is positive when the period at code 64 sits above the line. The shape factor 4 u (1 - u) at
    u = 64/127 is 0.99994 and is taken as 1.
    """
    if count_zero <= count_full or min(count_zero, count_mid, count_full) <= 0:
        raise ValueError('counts do not describe a ring that slows with code')
    numerator = COARSE_TOP * count_zero * count_full - count_mid * (63 * count_full + 64 * count_zero)
    denominator = COARSE_TOP * count_mid * (count_zero - count_full)
    magnitude = min(((abs(numerator) << BOW_BITS) + denominator // 2) // denominator, BOW_LIMIT)
    return -magnitude if numerator < 0 else magnitude


def bow_shift(bow, quotient):
    """Correction subtracted from the estimate's quotient (1/128 code) for a band's bow.

    A bowed band has the period tau0 + span (u + 4 bow u (1 - u)) at u = F/T, so the linear estimate is
    moved by 4 bow u (1 - u) T codes. The logic takes 1/(2^14 T) as 16513 / 2^40.
    """
    span = COARSE_TOP * 128
    shape = quotient * (span - quotient) if 0 <= quotient < span else 0
    return (bow * shape * 16513) >> 40


def band_counts(zero, mid, full, fine_zero, low, high):
    """kL, kH, coarse/fine ratio and bow of one band from its six 64-period counts."""
    return dict(k_low=ratio_q14(full, low), k_high=ratio_q14(zero, high),
                cf_ratio=cf_ratio_q6(zero, full, mid, fine_zero, FINE_SPAN), bow=bow_q14(zero, mid, full))


def adjacent_ratios(zeros, fulls):
    """Rmin and Rmax of the next band up and down over each band's own, Q2.14, stand-ins at the ends."""
    up_low = [ratio_q14(fulls[b + 1], fulls[b]) for b in range(BANDS - 1)] + [BAND_UP]
    up_high = [ratio_q14(zeros[b + 1], zeros[b]) for b in range(BANDS - 1)] + [BAND_UP]
    down_low = [BAND_DOWN] + [ratio_q14(fulls[b - 1], fulls[b]) for b in range(1, BANDS)]
    down_high = [BAND_DOWN] + [ratio_q14(zeros[b - 1], zeros[b]) for b in range(1, BANDS)]
    return dict(up_low=up_low, up_high=up_high, down_low=down_low, down_high=down_high)


def margin(ratio, count_zero, count_full):
    """Margin of 40N inside a band's main range, in 64-period tenths (640N against the counts)."""
    target = 640 * ratio
    return min(count_zero - target, target - count_full)


def band_choice(ratio, zeros, fulls):
    """(band, holds): the band of the largest margin, the lowest on a tie, and whether 40N is inside it."""
    margins = [margin(ratio, zero, full) for zero, full in zip(zeros, fulls)]
    best = max(range(len(margins)), key=lambda band: (margins[band], -band))
    return best, margins[best] > 0


def band_table(zeros, fulls):
    return {ratio: band_choice(ratio, zeros, fulls) for ratio in RATIOS}


def scale_to_band(r_min, r_max, ratio_low, ratio_high):
    """Corrected four-period range moved to an adjacent band by its stored ratios, as the estimator does."""
    if min(r_min, r_max, ratio_low, ratio_high) < 0:
        raise ValueError('negative count or ratio')
    return (r_min * ratio_low) >> 14, (r_max * ratio_high) >> 14
