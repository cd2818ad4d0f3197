"""Integer reference of the estimator arithmetic in rtl/fea.sv, bit for bit."""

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


def estimate(count_l, count_h, n, k_l=RATIO_ONE, k_h=RATIO_ONE, cf_ratio=CF_RATIO):
    """Codes for ratio n from the window counts of replica L (code T) and H (code 0).

    Returns (status, coarse, fine) with status "ok", "fast" (40N at or above Rmax) or "slow"
    (40N at or below Rmin), coarse 0..T and fine as the 6.6 word.
    """
    if not 12 <= n <= 24:
        raise ValueError(f"ratio {n} outside 12..24")
    for name, value in (("count_l", count_l), ("count_h", count_h)):
        if not 0 <= value < (1 << COUNT_BITS):
            raise ValueError(f"{name} {value} outside the counter width")
    r_min = (count_l * k_l) >> 10
    r_max = (count_h * k_h) >> 10
    target = 640 * n
    if target >= r_max:
        return "fast", 0, FINE_MID
    if target <= r_min:
        return "slow", T, FINE_MID
    num = T * r_min * (r_max - target)
    den = target * (r_max - r_min)
    quotient = (num << 7) // den
    code, frac = divmod(quotient, 128)
    return "ok", code, FINE_MID + ((frac * cf_ratio) >> 7)


def exact_code(count_l, count_h, n):
    """Real-valued code from the same counts, for error checks."""
    return T * count_l * (count_h - 40 * n) / (40 * n * (count_h - count_l))
