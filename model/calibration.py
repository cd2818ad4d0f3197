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
