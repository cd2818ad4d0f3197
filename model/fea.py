"""Integer reference of the estimator arithmetic in rtl/fea.sv, bit for bit."""

from model import calibration

T = 127
COUNT_BITS = 13
RATIO_ONE = 1 << 14          # kL and kH are Q2.14
FINE_BITS = 6
FINE_MID = 32 << 6           # fine word 6.6 at mid-code
CF_RATIO = 141               # coarse step in fine LSB, Q2.6, as rislok_ctrl's default

# ring order after a p0 rise, as (ph0, ph1, ph2, ph3, ph4)
PHASE_PATTERN = (
    (1, 1, 0, 1, 0), (1, 0, 0, 1, 0), (1, 0, 1, 1, 0), (1, 0, 1, 0, 0), (1, 0, 1, 0, 1),
    (0, 0, 1, 0, 1), (0, 1, 1, 0, 1), (0, 1, 0, 0, 1), (0, 1, 0, 1, 1), (0, 1, 0, 1, 0),
)


def phase_bits(k):
    """Captured phases for k transitions since the last p0 rise, packed with ph0 as bit 0."""
    return sum(bit << i for i, bit in enumerate(PHASE_PATTERN[k]))


def decode_phase(ph):
    if not 0 <= ph < 32:
        raise ValueError(f"phase capture {ph!r} is not five bits")
    q = ph ^ 0b01010
    ones = bin(q).count("1")
    return ones - 1 if q & 1 else 9 - ones


def capture(transitions):
    """Counter reading (cnt, ph) for a ring that has made this many transitions, as the hardware reads it."""
    if transitions < 0:
        raise ValueError("negative ring position")
    rises, k = divmod(transitions, 10)
    cnt = rises if k < 5 else rises + 1
    return cnt % 1024, phase_bits(k)


def tenths(cnt, ph):
    if not 0 <= cnt < 1024:
        raise ValueError(f"count {cnt!r} is not ten bits")
    return 10 * cnt + decode_phase(ph) - (0 if ph & 1 else 10)


def advance(current, previous):
    return (current - previous) % 10240


def window_count(reads):
    """Tenths over the window from five consecutive (cnt, ph) reads, summed as differences."""
    if len(reads) != 5:
        raise ValueError(f"a four-period window needs five reads, got {len(reads)}")
    positions = [tenths(cnt, ph) for cnt, ph in reads]
    total = sum(advance(b, a) for a, b in zip(positions, positions[1:]))
    return total % (1 << COUNT_BITS)


def estimate(count_l, count_h, n, k_l=RATIO_ONE, k_h=RATIO_ONE, cf_ratio=CF_RATIO, bow=0):
    """Codes for ratio n from the window counts of replica L (code T) and H (code 0).

    Returns (status, coarse, fine) with status "ok", "fast" (40N at or above Rmax) or "slow"
    (40N at or below Rmin), coarse 0..T and fine as the 6.6 word.
    """
    for name, value in (("count_l", count_l), ("count_h", count_h)):
        if not 0 <= value < (1 << COUNT_BITS):
            raise ValueError(f"{name} {value} outside the counter width")
    return estimate_range(*corrected_range(count_l, count_h, k_l, k_h), n, cf_ratio, bow)


def corrected_range(count_l, count_h, k_l=RATIO_ONE, k_h=RATIO_ONE):
    """Rmin and Rmax in sixteenths of a tenth, the replica counts times the band's ratios."""
    return (count_l * k_l) >> 10, (count_h * k_h) >> 10


def estimate_range(r_min, r_max, n, cf_ratio=CF_RATIO, bow=0):
    """Codes for ratio n from a corrected range, with the band's bow taken off the quotient."""
    if not 12 <= n <= 24:
        raise ValueError(f"ratio {n} outside 12..24")
    target = 640 * n
    if target >= r_max:
        return "fast", 0, FINE_MID
    if target <= r_min:
        return "slow", T, FINE_MID
    num = T * r_min * (r_max - target)
    den = target * (r_max - r_min)
    quotient = (num << 7) // den
    quotient = min(max(quotient - calibration.bow_shift(bow, quotient), 0), 16383)
    code, frac = divmod(quotient, 128)
    return "ok", code, FINE_MID + ((frac * cf_ratio) >> 7)


def exact_code(count_l, count_h, n):
    """Real-valued code from the same counts, for error checks."""
    return T * count_l * (count_h - 40 * n) / (40 * n * (count_h - count_l))


def estimate_in_table(count_l, count_h, n, band, bands, left_band=None):
    """The estimate as the sequencer runs it from band `band`, with the stored ratios of every band.

    bands maps each name of calibration.band_counts and calibration.adjacent_ratios to a list by band.
    When 40N lies outside the corrected range, the range is moved to the adjacent band by the stored
    ratios and tried there, one band an edge, never turning back. left_band is the band the sequencer last
    stepped out of: an estimate that starts there or would move into it fails. Returns (status, band,
    coarse, fine, steps) with status "ok" or "fail".
    """
    r_min, r_max = corrected_range(count_l, count_h, bands["k_low"][band], bands["k_high"][band])
    direction = 0
    for steps in range(8):
        status, coarse, fine = estimate_range(r_min, r_max, n, bands["cf_ratio"][band], bands["bow"][band])
        if band == left_band:
            return "fail", band, coarse, fine, steps
        if status == "ok":
            return "ok", band, coarse, fine, steps
        step = 1 if status == "fast" else -1
        if direction == -step or band + step == left_band or not 0 <= band + step < 8:
            return "fail", band, coarse, fine, steps
        direction = step
        left_band = band
        prefix = "up" if step > 0 else "down"
        r_min, r_max = calibration.scale_to_band(r_min, r_max, bands[prefix + "_low"][band],
                                                 bands[prefix + "_high"][band])
        band += step
    raise AssertionError("band steps did not end")
