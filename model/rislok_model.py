"""Edge-by-edge model of the Rislok loop: rings, counters, replicas, divider, detectors and the logic."""
import heapq
import math
from dataclasses import dataclass, field, replace

import numpy as np

from model import calibration as cal
from model import fea
from model.dco_table import COARSE_MID, COARSE_TOP, FINE_MID, FINE_TOP, BANDS, placeholder

REF_PERIOD = 40e-9
SETTLE_BAND = 25e-12
ESTIMATE_PERIODS = 4
CALIBRATION_PERIODS = 64
CALIBRATION_SETTINGS = ((0, FINE_MID), (COARSE_MID, FINE_MID), (COARSE_TOP, FINE_MID), (COARSE_MID, 0))


@dataclass(frozen=True)
class LogicSettings:
    lock_count: int = 2            # K
    loss_count: int = 4            # L
    first_kp: float = 3.0          # fine LSB, 0.3% of the period at a 0.1% fine step
    integral_shift: int = 2        # Ki = Kp/4 in every gear
    acquisition_gear: int = 0      # the first gear holds until the flag, see the note on the gear floors
    tracking_gear: int = 5
    near_gear: int = 2             # set by a miss of the near window, Kp 3/4 fine LSB
    fine_low: int = 8
    fine_high: int = 55
    status_flops: int = 2          # synchroniser of the lock flag and the loss into clk_ref
    latency: float = None          # ring cycles from feedback edge to bank; None follows sdm_clk
    prescaler_phase: int = 0       # ring cycles from a restart to the first rising sdm_clk, less one half


# Schedule of a relock, in reference edges after the ratio change
CAPTURE_FIRST = 1
CAPTURE_LAST = 5
STOP_EDGE = 7
RESTART_EDGE = 8
SYNC_EDGES = 2                     # a re-sync, from the edge that sees the loss to the restart


# counters

def position_tenths(phase_cycles):
    """Counter and phase capture merged into tenths: whole ring transitions since the count origin."""
    return math.floor(10.0 * phase_cycles)


def window_count(start_phase, period, window):
    """Tenths counted over a window by a ring of constant period that stood at start_phase (cycles)."""
    return position_tenths(start_phase + window / period) - position_tenths(start_phase)


# logic: estimate

def bank_word(word):
    """A 6.6 word of the estimator reference re-based on the bank's mid-code."""
    return word - fea.FINE_MID + (FINE_MID << 6)


def fea_code(ratio, count_low, count_high, calibration, band):
    """The logic's estimate in a band: (status, coarse, fine word 6.6) with status ok, fast or slow."""
    status, coarse, word = fea.estimate(count_low, count_high, ratio, calibration.k_low[band],
                                        calibration.k_high[band], calibration.cf_ratio[band])
    return status, coarse, bank_word(word)


def band_search(ratio, count_low, count_high, calibration, band, left_band=None):
    """The estimate from the counts taken in band, as the sequencer's product edges run it.

    Where 40N lies outside the corrected range, the range is scaled to the adjacent band by the stored band
    ratios and tried again on the next edge, never turning back and never into left_band. Returns (status,
    band, coarse, fine word 6.6, moves) with status ok or cal_fail; each move is one more edge.
    """
    status, band, coarse, word, moves = fea.estimate_in_table(count_low, count_high, ratio, band,
                                                              calibration.stored, left_band)
    return ('ok' if status == 'ok' else 'cal_fail'), band, coarse, bank_word(word), moves


def live_count(start_phase, period):
    """Four-period count as the logic sums it from five reads of the counter and its phase capture."""
    reads = [fea.capture(position_tenths(start_phase + k * REF_PERIOD / period))
             for k in range(ESTIMATE_PERIODS + 1)]
    return fea.window_count(reads)


@dataclass
class Calibration:
    main_zero: list
    main_full: list
    k_low: list
    k_high: list
    cf_ratio: list
    table: dict = field(default_factory=dict)

    def __post_init__(self):
        self.fill_table()

    def fill_table(self):
        """Band table entry of every ratio, as cold start leaves it; None where no band holds 40N."""
        if len(self.main_zero) == BANDS:
            self.table = {ratio: self.band_for(ratio) for ratio in range(12, 25)}

    @property
    def stored(self):
        """The per-band registers that the estimator reads, the band ratios from the 64-period counts.

        The model keeps no bow term yet, so every band's bow is zero.
        """
        return dict(k_low=self.k_low, k_high=self.k_high, cf_ratio=self.cf_ratio, bow=[0] * len(self.k_low),
                    **cal.adjacent_ratios(self.main_zero, self.main_full))

    def margin(self, ratio, band):
        """Margin of 40N inside the band, in sixteenths of a tenth of a four-period count."""
        target = 640 * ratio
        return min(self.main_zero[band] - target, target - self.main_full[band])

    def nearest_band(self, ratio):
        return max(range(BANDS), key=lambda band: self.margin(ratio, band))

    def band_for(self, ratio):
        """Band where 40N sits deepest inside the main ring's range; None when no band holds it."""
        best = self.nearest_band(ratio)
        return best if self.margin(ratio, best) > 0 else None


def calibrate(bands, rng):
    """Cold-start counts over 64 periods at random ring phases, and the ratios the logic keeps."""
    window = CALIBRATION_PERIODS * REF_PERIOD
    result = Calibration([], [], [], [], [])
    for band in bands:
        main = {setting: window_count(rng.random(), band.period(*setting), window)
                for setting in CALIBRATION_SETTINGS}
        low = window_count(rng.random(), band.period(COARSE_TOP, FINE_MID) * band.replica_low_ratio, window)
        high = window_count(rng.random(), band.period(0, FINE_MID) * band.replica_high_ratio, window)
        zero, full = main[(0, FINE_MID)], main[(COARSE_TOP, FINE_MID)]
        result.main_zero.append(zero)
        result.main_full.append(full)
        result.k_low.append(cal.ratio_q14(full, low))
        result.k_high.append(cal.ratio_q14(zero, high))
        result.cf_ratio.append(cal.cf_ratio_q6(zero, full, main[(COARSE_MID, FINE_MID)],
                                                    main[(COARSE_MID, 0)], FINE_MID))
    result.fill_table()
    return result


def cold_start_length():
    """Reference cycles of the logic's cold start, from reset release to the band table filled."""
    return cal.cold_start_cycles()


# logic: PI filter, mirrors the integer filter of the logic

class PiFilter:
    FRAC = 12

    def __init__(self, settings):
        self.settings = settings
        self.first = round(settings.first_kp * (1 << self.FRAC))
        self.load(0, FINE_MID << 6)

    def load(self, coarse, fine_word):
        self.coarse = coarse
        self.integral = fine_word << (self.FRAC - 6)
        self.proportional = 0
        self.gear = 0
        self.last_valid = False
        self.last_early = False
        self.clear_band_ends()

    def sync(self):
        self.proportional = 0
        self.gear = 0
        self.last_valid = False
        self.clear_band_ends()

    def clear_band_ends(self):
        self.band_low = False
        self.band_high = False

    def gains(self, gear):
        kp = self.first >> gear
        return kp, kp >> self.settings.integral_shift

    def sample(self, early, lock, cf_ratio, near=True):
        s = self.settings
        change = self.last_valid and early != self.last_early
        floor_gear = s.tracking_gear if lock else s.acquisition_gear
        if not near and self.gear > s.near_gear:
            gear = s.near_gear
        elif change and self.gear < floor_gear:
            gear = self.gear + 1
        else:
            gear = self.gear
        kp, ki = self.gains(gear)
        stepped = self.integral + (ki if early else -ki)
        level = stepped >> self.FRAC

        # band ends, held until the ring side is cleared
        self.band_low = self.band_low or (level > s.fine_high and self.coarse == COARSE_TOP)
        self.band_high = self.band_high or (level < s.fine_low and self.coarse == 0)

        # re-centring swap of one coarse step
        swap = cf_ratio << (self.FRAC - 6)
        if level > s.fine_high and self.coarse < COARSE_TOP:
            self.coarse += 1
            stepped -= swap
        elif level < s.fine_low and self.coarse > 0:
            self.coarse -= 1
            stepped += swap

        self.gear = gear
        self.last_valid = True
        self.last_early = early
        self.proportional = kp if early else -kp
        self.integral = stepped

    @property
    def word(self):
        total = self.integral + self.proportional
        rounded = (total + (1 << (self.FRAC - 7))) >> (self.FRAC - 6)
        return min(max(rounded, 0), (FINE_TOP << 6) + 63)


# sigma-delta, MASH 1-1 on falling sdm_clk

class SigmaDelta:
    """Registered output delta; the bank latch adds it to the integer part of the word."""

    def __init__(self):
        self.load()

    def load(self):
        self.acc1 = 0
        self.acc2 = 0
        self.carry2 = 0
        self.delta = 0

    def step(self, word):
        total1 = self.acc1 + (word & 63)
        carry1, self.acc1 = total1 >> 6, total1 & 63
        total2 = self.acc2 + self.acc1
        carry2, self.acc2 = total2 >> 6, total2 & 63
        self.delta = carry1 + carry2 - self.carry2
        self.carry2 = carry2


def bank_fine(word, delta):
    return min(max((word >> 6) + delta, 0), FINE_TOP)


# the loop

@dataclass
class Trace:
    phase_error: list = field(default_factory=list)
    early: list = field(default_factory=list)
    in_window: list = field(default_factory=list)
    in_near: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    band: list = field(default_factory=list)
    coarse: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    gear: list = field(default_factory=list)
    events: list = field(default_factory=list)
    decisions: list = field(default_factory=list)   # (edge, ring cycles to strobe, ring cycles to bank)


class Loop:
    """Main ring, divider, detectors and logic.

    The ring is stepped from event to event in half ring cycles: feedback edges on whole cycles, sdm_clk
    edges half a cycle off them. The sequencer runs on the reference edges, the fine loop on sdm_clk.
    """

    def __init__(self, params, settings, calibration, ratio, rng, ideal_bank=False):
        self.params = params
        self.settings = settings
        self.calibration = calibration
        self.ratio = ratio
        self.rng = rng
        self.ideal_bank = ideal_bank
        self.filter = PiFilter(settings)
        self.modulator = SigmaDelta()
        self.events = []
        self.errors = {}
        self.records = []
        self.decisions = []

        # ring, divider and sdm_clk
        self.running = False
        self.ring_time = 0.0
        self.half = 0
        self.half_period = 0.0
        self.origin = 0
        self.fb_count = 0
        self.fb_next = 0
        self.fb_half = 0
        self.sdm_next = 0
        self.sdm_rising = True
        self.fb_waiting = None
        self.fb_seen = None
        self.decision = None
        self.queue = []
        self.sequence = 0

        # bank latch, with the word of the last decision when the latency is fixed
        self.forced = None
        self.band = 0
        self.bank_coarse = 0
        self.bank_fine = FINE_MID

        # detector outputs: (ready time, early, in_window, in_near) of the latest edge and the values before it
        self.detector = (0.0, 0, 0, 0)
        self.detector_before = (0, 0, 0)

        # lock filter, on the strobe
        self.flag = False
        self.lost = False
        self.hits = 0
        self.misses = 0
        self.ignore = 0
        self.hold = False

        # sequencer, on clk_ref
        self.edge = 0
        self.run_from = 0
        self.status = {}
        self.losses = 0
        self.estimate_at = None
        self.estimate_band = None
        self.left_band = None
        self.stop_at = None
        self.restart_at = None
        self.new_codes = None

    # ring

    def latch(self):
        """Bank latch: coarse code and the word's integer part plus the modulator output."""
        self.bank_coarse, word = self.forced or (self.filter.coarse, self.filter.word)
        self.bank_fine = min(word / 64, FINE_TOP) if self.ideal_bank else bank_fine(word, self.modulator.delta)
        band = self.params.bands[self.band]
        period = band.period(self.bank_coarse, self.bank_fine)
        self.half_period = period * (1 + self.params.drift) * (1 + self.params.tracking_error) / 2

    def direct_load(self):
        """While run is low the modulator is cleared and the latch follows the word."""
        self.modulator.load()
        if self.settings.latency is not None:
            self.forced = (self.filter.coarse, self.filter.word)
        self.latch()

    def start_ring(self, time, restart=True, phase_error=0.0):
        """Ring and divider start together; a restart's own status is dropped, a free start is feedback edge 0."""
        latency = self.settings.latency
        if latency is not None and latency < 2:
            raise ValueError(f'latency {latency} ring cycles puts the strobe ahead of the feedback edge')
        self.direct_load()
        self.running = True
        self.half = 0
        self.origin = self.edge
        self.fb_count = 0
        self.fb_next = 2 * self.ratio
        self.sdm_next = 1 + 2 * self.settings.prescaler_phase
        self.sdm_rising = True
        self.fb_waiting = None
        self.fb_seen = None
        self.decision = None
        self.queue = []
        if restart:
            self.ring_time = time
            self.ignore = 1
            self.restart_status()
        else:
            self.ring_time = time + phase_error - self.params.restart_skew
            self.feedback_edge()

    def stop_ring(self):
        """Run low: the ring stops and the ring-domain lock state clears."""
        self.running = False
        self.flag = self.lost = False
        self.hits = self.misses = 0
        self.direct_load()

    def restart_status(self):
        if self.settings.latency is None:
            self.fb_waiting, self.fb_half = 0, 0
        else:
            self.schedule(round(2 * (self.settings.latency - 2)), 'strobe', (0, 0))

    def schedule(self, half, kind, data):
        self.sequence += 1
        heapq.heappush(self.queue, (half, self.sequence, kind, data))

    def feedback_edge(self):
        time = self.ring_time + self.params.restart_skew
        reference = (self.origin + self.fb_count) * REF_PERIOD
        error = time - reference
        if self.estimate_at is None:
            self.errors[self.origin + self.fb_count] = error
        self.detector_before = self.detector[1:]
        self.detector = (max(time, reference), int(error < self.params.detector_offset),
                         int(abs(error) < self.params.window), self.near(error))
        if self.settings.latency is None:
            self.fb_waiting, self.fb_half = self.fb_count, self.half
        else:
            self.schedule(self.half + round(2 * (self.settings.latency - 2)), 'strobe', (self.fb_count, self.half))

    def sdm_edge(self):
        if self.sdm_rising:
            self.latch()
            if self.decision is not None:
                self.record_decision(*self.decision)
                self.decision = None
            if self.fb_waiting is not None:
                self.fb_seen, self.fb_waiting = (self.fb_waiting, self.fb_half), None
        else:
            self.modulator.step((self.forced or (0, self.filter.word))[1])
            if self.fb_seen is not None:
                count, fb_half = self.fb_seen
                self.fb_seen = None
                if self.strobe():
                    self.decision = (self.origin + count, fb_half, self.half)
        self.sdm_next += 4
        self.sdm_rising = not self.sdm_rising

    def queued_event(self):
        """Strobe and bank latch of a fixed latency."""
        _, _, kind, data = heapq.heappop(self.queue)
        latency = self.settings.latency
        if kind == 'strobe':
            count, fb_half = data
            if self.strobe():
                word = (self.filter.coarse, self.filter.word)
                self.schedule(fb_half + round(2 * latency), 'latch', (word, self.origin + count, fb_half, self.half))
        else:
            self.forced, edge, fb_half, strobe_half = data
            self.latch()
            self.record_decision(edge, fb_half, strobe_half)

    def record_decision(self, edge, fb_half, strobe_half):
        self.decisions.append((edge, (strobe_half - fb_half) / 2, (self.half - fb_half) / 2))

    def advance(self, until):
        while self.running:
            half = min(self.fb_next, self.sdm_next, self.queue[0][0] if self.queue else self.sdm_next)
            time = self.ring_time + (half - self.half) * self.half_period
            if time >= until:
                return
            self.ring_time, self.half = time, half
            if half == self.fb_next:
                self.fb_count += 1
                self.fb_next += 2 * self.ratio
                self.feedback_edge()
            while self.queue and self.queue[0][0] == half:
                self.queued_event()
            if half == self.sdm_next:
                self.sdm_edge()

    # fine loop and lock filter, on the strobe

    def strobe(self):
        """Lock filter and PI filter update; False when the status is dropped."""
        if self.ignore:
            self.ignore -= 1
            return False
        if self.hold:
            return False
        ready, early, in_window, in_near = self.detector
        if self.ring_time < ready:
            early, in_window, in_near = self.detector_before
        s = self.settings
        lock = self.flag

        if not self.lost:
            if in_window:
                self.hits += 1
                self.misses = 0
                self.flag = self.flag or self.hits >= s.lock_count
            else:
                self.hits = 0
                self.misses += 1
                if not self.flag or self.misses >= s.loss_count:
                    self.flag = False
                    self.lost = True

        self.filter.sample(early, lock, self.calibration.cf_ratio[self.band], in_near)
        return True

    def near(self, error):
        early, late = self.params.near
        return int(early < error < late)

    # sequencer

    def begin_estimate(self, edge, band=None):
        """Relock sequence in the table entry's band, or in the band that a coarse end asks for."""
        self.losses = 0
        self.hold = True
        self.filter.clear_band_ends()
        self.estimate_at = edge
        self.estimate_band = self.calibration.table.get(self.ratio) if band is None else band
        self.stop_at = edge + STOP_EDGE
        self.restart_at = edge + RESTART_EDGE
        self.events.append((edge, 'estimate'))

    def new_ratio(self, edge, ratio):
        self.ratio = ratio
        self.left_band = None
        self.begin_estimate(edge)

    def begin_sync(self, edge):
        # The logic lowers run on this edge and raises it on the next, and the phase sync restarts the ring
        # on the edge after that.
        self.filter.clear_band_ends()
        self.stop_at = edge
        self.restart_at = edge + SYNC_EDGES
        self.events.append((edge, 'sync'))

    def replica_counts(self, band):
        periods = self.params.bands[band]
        common = 1 + self.params.drift
        start = 1000 + self.rng.random()
        low = live_count(start, periods.period(COARSE_TOP, FINE_MID) * periods.replica_low_ratio
                         * periods.replica_low_start * common)
        start = 1000 + self.rng.random()
        high = live_count(start, periods.period(0, FINE_MID) * periods.replica_high_ratio
                          * periods.replica_high_start * common)
        return low, high

    def run_estimate(self):
        """Product edges of the estimate: codes for the restart, or None after cal_fail.

        Each band the counts move to holds the stop and the restart back one edge. A successful estimate
        writes its band into the table entry.
        """
        band = self.estimate_band
        if band is None:
            self.freeze(self.edge)
            return None
        low, high = self.replica_counts(band)
        status, found, coarse, word, moves = band_search(self.ratio, low, high, self.calibration, band,
                                                         self.left_band)
        direction = 1 if found > band else -1
        for move in range(moves):
            here = band + direction * move
            self.events.append((self.edge + move, f'band {here} to {here + direction}'))
        if moves:
            self.left_band = found - direction
        if status != 'ok':
            self.freeze(self.edge + moves)
            return None
        self.stop_at += moves
        self.restart_at += moves
        self.calibration.table[self.ratio] = found
        return found, coarse, word

    def freeze(self, edge):
        """cal_fail: the ring runs on with its side held, and nothing starts again until the next ratio."""
        self.events.append((edge, 'cal_fail'))
        self.estimate_at = self.stop_at = self.restart_at = None
        self.flag = self.lost = False
        self.hits = self.misses = 0

    def begin_band_step(self, edge, direction, recorded):
        """A coarse end seen in tracking: a new estimate in the adjacent band, and the band left is recorded.

        A step back into the recorded band is not refused here but by the estimate, at its first product.
        """
        target = self.band + direction
        if not 0 <= target < BANDS:
            return False
        if target != recorded:
            self.left_band = self.band
        self.events.append((edge, f'band {self.band} to {target}'))
        self.begin_estimate(edge, target)
        return True

    def sequencer(self, time):
        k = self.edge
        if self.estimate_at is not None and k == self.estimate_at + CAPTURE_LAST + 1:
            self.new_codes = self.run_estimate()

        if k == self.stop_at:
            self.stop_at = None
            self.filter.sync()
            self.stop_ring()
        if k == self.restart_at:
            self.restart_at = None
            if self.estimate_at is not None:
                self.estimate_at = None
                if self.new_codes is None:
                    return
                self.band, coarse, word = self.new_codes
                self.filter.load(coarse, word)
                self.hold = False
            self.run_from = k
            self.start_ring(time)
            return
        if not self.running or self.hold:
            return

        seen = k - self.settings.status_flops
        if seen < self.run_from:
            return
        flag, lost, need_lower, need_higher = self.status[seen]

        # A step back is judged on the record as registered, before a flag seen on this edge drops it.
        recorded = self.left_band
        if flag:
            self.left_band = None
        if need_higher and self.begin_band_step(k, 1, recorded):
            return
        if need_lower and self.begin_band_step(k, -1, recorded):
            return

        if flag:
            self.losses = 0
        if lost:
            self.losses += 1
            if self.losses >= 2:
                self.begin_estimate(k)
            else:
                self.begin_sync(k)
                self.sequencer(time)

    def step(self):
        """One reference edge: the ring runs up to it, then the sequencer registers."""
        time = self.edge * REF_PERIOD
        self.advance(time)
        self.status[self.edge] = (self.flag, self.lost, self.filter.band_low, self.filter.band_high)
        self.records.append((int(self.flag), self.band, self.filter.coarse, self.filter.word, self.filter.gear))
        self.sequencer(time)
        self.edge += 1

    def run(self, last_edge):
        while self.edge <= last_edge:
            self.step()
        self.advance(self.edge * REF_PERIOD - REF_PERIOD / 2)

    @property
    def trace(self):
        trace = Trace(events=list(self.events), decisions=list(self.decisions))
        for k, (lock, band, coarse, word, gear) in enumerate(self.records):
            error = self.errors.get(k, math.nan)
            trace.phase_error.append(error)
            trace.early.append(int(error < self.params.detector_offset) if not math.isnan(error) else 0)
            trace.in_window.append(int(abs(error) < self.params.window) if not math.isnan(error) else 0)
            trace.in_near.append(self.near(error) if not math.isnan(error) else 0)
            trace.lock.append(lock)
            trace.band.append(band)
            trace.coarse.append(coarse)
            trace.fine.append(word)
            trace.gear.append(gear)
        return trace


# figures

def settling_cycle(phase_error, band=SETTLE_BAND):
    """First reference cycle after which the phase error stays within the band to the end; None if never."""
    error = np.asarray(phase_error, dtype=float)
    if error.size == 0:
        raise ValueError('no phase error samples')
    inside = np.abs(error) <= band
    inside[np.isnan(error)] = False
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    return int(outside[-1] + 1) if outside.size else 0


def held_lock_cycle(lock):
    """First reference cycle from which the lock flag stays set to the end; None if it is clear at the end."""
    lock = np.asarray(lock, dtype=int)
    if lock.size == 0 or not lock[-1]:
        return None
    clear = np.nonzero(lock == 0)[0]
    return int(clear[-1] + 1) if clear.size else 0


def exact_codes(params, ratio, band=None):
    """Band, coarse and fine word whose period is exactly 40 ns / N on the parameter table.

    The band is the one that holds the target deepest inside its range, as the band table chooses it.
    """
    target = REF_PERIOD / ratio
    if band is None:
        def margin(p):
            return min(target / p.period(0, FINE_MID), p.period(COARSE_TOP, FINE_MID) / target)
        band = max(range(len(params.bands)), key=lambda b: margin(params.bands[b]))
        if margin(params.bands[band]) <= 1:
            raise ValueError(f'no band reaches N = {ratio}')
    periods = params.bands[band]
    coarse = 0
    while coarse < COARSE_TOP and periods.period(coarse + 1, FINE_MID) <= target:
        coarse += 1
    fine = FINE_MID + (target - periods.period(coarse, FINE_MID)) / periods.fine_step
    return band, coarse, int(round(fine * 64))


def fine_offset_word(params, codes, offset):
    """Fine word moved by a fraction of the period, in whole fine codes."""
    band, coarse, word = codes
    periods = params.bands[band]
    steps = offset * periods.period(coarse, word / 64) / periods.fine_step
    return band, coarse, word + 64 * round(steps)


# entry points

def relock(n_from, n_to, params, seed, settings=LogicSettings(), cycles=40, cold=None):
    """Reference cycles from the ratio change to the lock flag set and held to the end of the run; None if never."""
    trace = relock_trace(n_from, n_to, params, seed, settings, cycles, cold)
    return held_lock_cycle(trace.lock)


def relock_trace(n_from, n_to, params, seed, settings=LogicSettings(), cycles=40, cold=None):
    """Ratio change at edge 0 from a loop in lock at n_from: estimate, stop at 7, restart at 8.

    cold is the table at the cold start, where the supply or temperature has drifted since; the
    calibration is taken from it and the rings run on params.
    """
    rng = np.random.default_rng(seed)
    calibration = calibrate((cold or params).bands, rng)
    loop = Loop(params, settings, calibration, n_from, rng)
    codes = exact_codes(params, n_from)
    loop.band = codes[0]
    loop.filter.load(codes[1], codes[2])
    loop.edge = -1
    loop.start_ring(-REF_PERIOD, restart=False)
    loop.flag = True
    loop.hits = settings.lock_count
    loop.edge = 0
    loop.new_ratio(0, n_to)
    loop.run(cycles)
    return loop.trace


def restart_trace(ratio, params, residual=0.0, settings=LogicSettings(), cycles=40, seed=1, calibration=None):
    """Relock from the restart at edge 8 with exact codes and the ring off by the estimate's residual.

    The calibration only serves the re-centring swap; the estimate itself is replaced by its residual.
    """
    rng = np.random.default_rng(seed)
    if calibration is None:
        calibration = calibrate(params.bands, rng)
    params = params.with_changes(tracking_error=params.tracking_error + residual)
    loop = Loop(params, settings, calibration, ratio, rng)
    band, coarse, word = exact_codes(params, ratio)
    loop.band = band
    loop.filter.load(coarse, word)
    loop.edge = RESTART_EDGE
    loop.records = [(0, band, coarse, word, 0)] * RESTART_EDGE
    loop.run_from = RESTART_EDGE
    loop.start_ring(RESTART_EDGE * REF_PERIOD)
    loop.run(cycles)
    return loop.trace


def loop_run(ratio, codes, phase_error, params, seed=1, settings=LogicSettings(), cycles=40, calibration=None,
             frequency_offset=0.0, first_status=True):
    """Closed loop from preset codes (band, coarse, fine word 6.6) and a phase error at reference edge 0.

    The ring runs at the preset codes, moved by frequency_offset (a fraction of the period, in whole fine
    codes), with its feedback edge phase_error after reference edge 0; the logic starts in acquisition
    with its filter loaded from those codes. A start outside the window is taken out by the phase sync.
    Without first_status the logic drops the status of edge 0, as it does when its ring side is released
    after that feedback edge. Returns the per-edge trace.
    """
    rng = np.random.default_rng(seed)
    if calibration is None:
        calibration = calibrate(params.bands, rng)
    if frequency_offset:
        codes = fine_offset_word(params, codes, frequency_offset)
    loop = Loop(params, settings, calibration, ratio, rng)
    loop.band = codes[0]
    loop.filter.load(codes[1], codes[2])
    loop.start_ring(0.0, restart=False, phase_error=phase_error)
    if not first_status:
        loop.ignore = 1
    loop.run(cycles)
    return loop.trace


def cold_start(params, seed, ratio=24, settings=LogicSettings(), cycles=40):
    """Reference cycles from reset release to the lock flag held, band table filled first; None if never."""
    first = relock(ratio, ratio, params, seed, settings, cycles)
    return None if first is None else cold_start_length() + first


# budget sweep of the relock

BUDGET_RATIOS = tuple(range(12, 25))
BUDGET_RESIDUALS = tuple(k * 0.00105 for k in range(-4, 5))
BUDGET_SKEWS = (-50e-12, -25e-12, 0.0, 25e-12, 50e-12)
BUDGET_LATENCIES = (4, 4.5, 5, 5.5, 6, 6.5, 7, 7.5)
HELD_BY = 11


@dataclass
class SweepResult:
    corner: str
    cases: int = 0
    lost: int = 0
    late_flag: int = 0
    worst_peak: float = 0.0
    worst_case: tuple = None


def relock_case(trace, window):
    """Peak phase error from edge 9 on, whether the window was kept, and whether the flag was held by edge 11."""
    errors = np.asarray(trace.phase_error[RESTART_EDGE + 1:], dtype=float)
    if errors.size == 0 or np.isnan(errors).all():
        raise ValueError('no feedback edge after the restart')
    peak = float(np.nanmax(np.abs(errors)))
    kept = not trace.events and not np.isnan(errors).any() and peak < window
    held = held_lock_cycle(trace.lock)
    return peak, kept, held is not None and held <= HELD_BY


def budget_sweep(tables, settings=LogicSettings(), ratios=BUDGET_RATIOS, residuals=BUDGET_RESIDUALS,
                 skews=BUDGET_SKEWS, latencies=BUDGET_LATENCIES, cycles=40):
    """Relock from the restart over the budget's residual, skew and latency, one result per corner table."""
    results = []
    for params in tables:
        result = SweepResult(params.corner)
        calibration = calibrate(params.bands, np.random.default_rng(1))
        for ratio in ratios:
            for skew in skews:
                skewed = params.with_changes(restart_skew=skew)
                for residual in residuals:
                    for latency in latencies:
                        trace = restart_trace(ratio, skewed, residual, replace(settings, latency=latency), cycles,
                                              calibration=calibration)
                        peak, kept, held = relock_case(trace, params.window)
                        result.cases += 1
                        result.lost += not kept
                        result.late_flag += not held
                        if peak > result.worst_peak:
                            result.worst_peak = peak
                            result.worst_case = (ratio, residual, skew, latency)
        results.append(result)
    return results


def budget_tables():
    """Placeholder periods with each corner's measured lock window."""
    return [placeholder(corner) for corner in ('tt', 'ss', 'ff')]


# tracking figures

TRACKING_SETTLE = 100
TRACKING_CYCLES = 300
WANDER_CYCLES = 128
WANDER_START = 4


def tracking_trace(params, ratio, settings=LogicSettings(), cycles=TRACKING_CYCLES, word=None, phase_error=0.0,
                   ideal_bank=True, hold=False, band=None):
    """Loop in lock at the tracking gains from the exact codes (or the given fine word).

    With ideal_bank the bank takes the word with its fraction, so the trace holds the bang-bang limit cycle
    alone; with hold the filter never moves, so it holds the modulator's own wander.
    """
    rng = np.random.default_rng(1)
    band, coarse, exact = exact_codes(params, ratio, band)
    loop = Loop(params, settings, calibrate(params.bands, rng), ratio, rng, ideal_bank=ideal_bank)
    loop.band = band
    loop.filter.load(coarse, exact if word is None else word)
    loop.filter.gear = settings.tracking_gear
    loop.flag = True
    loop.hits = settings.lock_count
    loop.hold = hold
    loop.start_ring(0.0, restart=False, phase_error=phase_error)
    loop.run(cycles)
    return loop.trace


def limit_cycle(params, ratio, settings=LogicSettings(), band=None):
    """Peak phase error (s) at the detector of the bang-bang loop at tracking gains, worst sdm_clk phase."""
    worst = 0.0
    for phase in range(4):
        trace = tracking_trace(params, ratio, replace(settings, prescaler_phase=phase, latency=None), band=band)
        errors = np.asarray(trace.phase_error[TRACKING_SETTLE:], dtype=float)
        if trace.events or np.isnan(errors).any():
            raise ValueError(f'tracking run at N = {ratio} left the window: {trace.events}')
        worst = max(worst, float(np.abs(errors).max()))
    return worst


def wander(params, ratio, word, band=None):
    """Half the peak-to-peak phase of the feedback edge (s) about its mean rate, filter held at a word.

    The first edges are left out because the modulator starts from its loaded state.
    """
    trace = tracking_trace(params, ratio, cycles=WANDER_CYCLES, word=word, ideal_bank=False, hold=True, band=band)
    band, coarse, _ = exact_codes(params, ratio, band)
    mean = params.bands[band].period(coarse, word / 64) * (1 + params.drift) * (1 + params.tracking_error)
    edges = np.arange(len(trace.phase_error))
    residual = np.asarray(trace.phase_error, dtype=float) - edges * (ratio * mean - REF_PERIOD)
    if np.isnan(residual).any():
        raise ValueError('feedback edge missing in the wander run')
    residual = residual[WANDER_START:]
    return float(residual.max() - residual.min()) / 2


def tracking_figures(params, ratio, settings=LogicSettings(), band=None):
    """(limit cycle, wander) in ps at ratio N on a period table, in the given band or the band table's.

    The limit cycle is the peak error at the detector with an unquantised bank; the wander is the worst over
    every fraction of the fine word at the integer fine code of the exact word, with the filter held.
    """
    cycle = limit_cycle(params, ratio, settings, band)
    integer = exact_codes(params, ratio, band)[2] >> 6
    worst = max(wander(params, ratio, (integer << 6) + fraction, band) for fraction in range(64))
    return cycle * 1e12, worst * 1e12


# a frequency step held at the tracking floor

HOLD_SETTLE = 100
HOLD_CYCLES = 100
HOLD_STEPS = (1, -1)


def hold_trace(params, ratio, step, settings=LogicSettings(), band=None):
    """Loop in lock at the tracking floor whose ring period moves by step fine LSB after HOLD_SETTLE edges.

    The bank takes the modulator's output, as in the logic, and the run goes on HOLD_CYCLES edges.
    """
    rng = np.random.default_rng(1)
    band, coarse, exact = exact_codes(params, ratio, band)
    loop = Loop(params, settings, calibrate(params.bands, rng), ratio, rng)
    loop.band = band
    loop.filter.load(coarse, exact)
    loop.filter.gear = settings.tracking_gear
    loop.flag = True
    loop.hits = settings.lock_count
    loop.start_ring(0.0, restart=False)
    loop.run(HOLD_SETTLE - 1)

    periods = params.bands[band]
    lsb = periods.fine_step / periods.period(coarse, exact / 64)
    loop.params = params.with_changes(tracking_error=(1 + params.tracking_error) * (1 + step * lsb) - 1)
    loop.run(HOLD_SETTLE + HOLD_CYCLES)
    return loop.trace


def hold_excursion(params, ratio, settings=LogicSettings(), band=None):
    """Worst peak phase error (s) after a step of one fine LSB either way, over the four sdm_clk phases.

    Returns (peak, step, phase, kept), kept False when a case lost the flag or the window.
    """
    worst = (0.0, None, None, True)
    kept = True
    for step in HOLD_STEPS:
        for phase in range(4):
            trace = hold_trace(params, ratio, step, replace(settings, prescaler_phase=phase, latency=None), band)
            errors = np.asarray(trace.phase_error[HOLD_SETTLE:], dtype=float)
            if np.isnan(errors).all():
                raise ValueError(f'no feedback edge after the step at N = {ratio}')
            kept = kept and not trace.events and all(trace.lock[HOLD_SETTLE:]) and not np.isnan(errors).any()
            peak = float(np.nanmax(np.abs(errors)))
            if peak > worst[0]:
                worst = (peak, step, phase, True)
    return worst[:3] + (kept,)


def main():
    """Budget sweep and tracking figures on the placeholder periods with the measured lock windows."""
    tables = budget_tables()
    for result in budget_sweep(tables):
        ratio, residual, skew, latency = result.worst_case
        print(f'model sweep {result.corner} (placeholder periods): {result.cases} cases, {result.lost} lose the '
              f'window, {result.late_flag} flag after edge {HELD_BY}, worst peak {result.worst_peak * 1e12:.0f} ps '
              f'at N = {ratio}, residual {residual * 100:+.3f}%, skew {skew * 1e12:+.0f} ps, latency {latency}')
    for params in tables:
        for ratio in (12, 24):
            cycle, wander_ps = tracking_figures(params, ratio)
            print(f'model tracking {params.corner} N = {ratio} (placeholder periods): limit cycle {cycle:.1f} ps, '
                  f'wander {wander_ps:.1f} ps')


if __name__ == '__main__':
    main()
