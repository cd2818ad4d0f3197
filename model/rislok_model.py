"""Edge-by-edge model of the Rislok loop: rings, counters, replicas, divider, detectors and the logic."""
import math
from dataclasses import dataclass, field

import numpy as np

from model import calibration as cal
from model import fea
from model.dco_table import COARSE_MID, COARSE_TOP, FINE_MID, FINE_TOP, BANDS

REF_PERIOD = 40e-9
SETTLE_BAND = 25e-12
ESTIMATE_PERIODS = 4
CALIBRATION_PERIODS = 64
CALIBRATION_SETTINGS = ((0, FINE_MID), (COARSE_MID, FINE_MID), (COARSE_TOP, FINE_MID), (COARSE_MID, 0))


@dataclass(frozen=True)
class LogicSettings:
    lock_count: int = 2            # K
    loss_count: int = 4            # L
    acquisition_gear: int = 3
    tracking_gear: int = 5
    fine_low: int = 4
    fine_high: int = 27
    sync_edges: int = 3            # pointer synchroniser and buffer take-over on sdm_clk
    integral_shift: int = 3        # Ki = Kp >> integral_shift below the acquisition gear
    tracking_integral_shift: int = 4
    integral_from_start: bool = True
    early_sign: int = 1            # -1 feeds the filter the inverted detector


# Schedule of a relock, in reference edges after the ratio change
CAPTURE_FIRST = 1
CAPTURE_LAST = 5
STOP_EDGE = 7
RESTART_EDGE = 8


# counters

def position_tenths(phase_cycles):
    """Counter and phase capture merged into tenths: whole ring transitions since the count origin."""
    return math.floor(10.0 * phase_cycles)


def window_count(start_phase, period, window):
    """Tenths counted over a window by a ring of constant period that stood at start_phase (cycles)."""
    return position_tenths(start_phase + window / period) - position_tenths(start_phase)


# logic: estimate

def fea_code(ratio, count_low, count_high, calibration, band):
    """The logic's estimate in a band: (status, coarse, fine word) with status ok, fast or slow."""
    return fea.estimate(count_low, count_high, ratio, calibration.k_low[band], calibration.k_high[band],
                        calibration.cf_ratio[band])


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
    return result


def cold_start_length():
    """Reference cycles of the cold-start measurement: four windows a band, each set, counted and read."""
    return BANDS * len(CALIBRATION_SETTINGS) * (CALIBRATION_PERIODS + 2) + 1


# logic: PI filter, mirrors the integer filter of the logic

class PiFilter:
    FRAC = 12

    def __init__(self, settings):
        self.settings = settings
        self.load(0, fea.FINE_MID)

    def load(self, coarse, fine_word):
        self.coarse = coarse
        self.integral = fine_word << (self.FRAC - 6)
        self.proportional = 0
        self.gear = 0
        self.integral_on = False
        self.last_valid = False
        self.last_early = False

    def sync(self):
        self.proportional = 0
        self.gear = 0
        self.integral_on = False
        self.last_valid = False

    def sample(self, early, lock, cf_ratio):
        s = self.settings
        change = self.last_valid and early != self.last_early
        floor_gear = s.tracking_gear if lock else s.acquisition_gear
        gear = self.gear + 1 if change and self.gear < floor_gear else self.gear
        kp = (2 << self.FRAC) >> gear
        ki = kp >> (s.tracking_integral_shift if gear >= s.acquisition_gear else s.integral_shift)
        error_p = kp if early else -kp
        integrate = self.integral_on or change or s.integral_from_start
        error_i = (ki if early else -ki) if integrate else 0
        stepped = self.integral + error_i

        # re-centring swap of one coarse step
        swap = cf_ratio << (self.FRAC - 6)
        if (stepped >> self.FRAC) > s.fine_high and self.coarse < COARSE_TOP:
            self.coarse += 1
            stepped -= swap
        elif (stepped >> self.FRAC) < s.fine_low and self.coarse > 0:
            self.coarse -= 1
            stepped += swap

        self.gear = gear
        self.integral_on = self.integral_on or change
        self.last_valid = True
        self.last_early = early
        self.proportional = error_p
        self.integral = stepped

    @property
    def word(self):
        total = self.integral + self.proportional
        rounded = (total + (1 << (self.FRAC - 7))) >> (self.FRAC - 6)
        return min(max(rounded, 0), 2047)


# sigma-delta, MASH 1-1 on sdm_clk

class SigmaDelta:
    def __init__(self):
        self.load(fea.FINE_MID)

    def load(self, word):
        """Direct load while the ring is stopped: the output is the word's integer part, the state is cleared."""
        self.word = word
        self.acc1 = 0
        self.acc2 = 0
        self.carry2 = 0
        self.output = min(word >> 6, FINE_TOP)

    def step(self):
        integer, fraction = self.word >> 6, self.word & 63
        total1 = self.acc1 + fraction
        carry1, self.acc1 = total1 >> 6, total1 & 63
        total2 = self.acc2 + self.acc1
        carry2, self.acc2 = total2 >> 6, total2 & 63
        self.output = min(max(integer + carry1 + carry2 - self.carry2, 0), FINE_TOP)
        self.carry2 = carry2


# the loop

@dataclass
class Trace:
    phase_error: list = field(default_factory=list)
    early: list = field(default_factory=list)
    in_window: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    band: list = field(default_factory=list)
    coarse: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    events: list = field(default_factory=list)


class Loop:
    """Main ring, divider, detectors and logic, advanced one reference period at a time."""

    def __init__(self, params, settings, calibration, ratio, rng):
        self.params = params
        self.settings = settings
        self.calibration = calibration
        self.ratio = ratio
        self.rng = rng
        self.filter = PiFilter(settings)
        self.modulator = SigmaDelta()
        self.trace = Trace()

        # ring and divider
        self.running = False
        self.stop_after = None
        self.ring_time = 0.0
        self.ring_cycle = 0
        self.feedback = []

        # bank latch and word handover
        self.band = 0
        self.bank_coarse = 0
        self.bank_fine = FINE_MID
        self.mod_coarse = 0
        self.pending = []

        # sequencer
        self.edge = 0
        self.lock = False
        self.hits = 0
        self.misses = 0
        self.losses = 0
        self.sampling_from = None
        self.estimate_at = None
        self.restart_at = None
        self.stop_at = None
        self.new_codes = None
        self.last_early = 0
        self.last_in_window = 0
        self.last_valid = False

    # ring

    def period(self):
        band = self.params.bands[self.band]
        base = band.period(self.bank_coarse, self.bank_fine)
        return base * (1 + self.params.drift) * (1 + self.params.tracking_error)

    def start_ring(self, time, codes, phase_error=None):
        self.band, coarse, word = codes
        self.modulator.load(word)
        self.mod_coarse = coarse
        self.bank_coarse = coarse
        self.bank_fine = self.modulator.output
        self.pending = []
        self.running = True
        self.stop_after = None
        self.ring_cycle = 0
        if phase_error is None:
            self.ring_time = time
        else:
            self.ring_time = time + phase_error - self.params.restart_skew
            self.feedback.append(self.ring_time + self.params.restart_skew)

    def sdm_edge(self, time):
        self.bank_coarse = self.mod_coarse
        self.bank_fine = self.modulator.output
        self.modulator.step()
        ready = []
        for entry in self.pending:
            if time > entry[0]:
                entry[1] += 1
            if entry[1] >= self.settings.sync_edges:
                ready.append(entry)
        for entry in ready:
            self.pending.remove(entry)
            self.mod_coarse, self.modulator.word = entry[2], entry[3]

    def advance(self, until):
        while self.running and self.ring_time < until:
            if self.stop_after is not None and self.ring_time > self.stop_after:
                self.running = False
                break
            if self.ring_cycle > 0 and self.ring_cycle % 4 == 0:
                self.sdm_edge(self.ring_time)
            self.ring_time += self.period()
            self.ring_cycle += 1
            if self.ring_cycle % self.ratio == 0:
                self.feedback.append(self.ring_time + self.params.restart_skew)

    # detectors

    def detect(self, time):
        candidates = [t for t in self.feedback if abs(t - time) < REF_PERIOD / 2]
        if not candidates:
            return math.nan, 0, 0
        error = min(candidates, key=lambda t: abs(t - time)) - time
        early = int(error < self.params.detector_offset)
        in_window = int(abs(error) < self.params.window)
        return error, early, in_window

    # sequencer

    def begin_estimate(self, edge):
        self.lock = False
        self.losses = 0
        self.hits = 0
        self.sampling_from = None
        self.estimate_at = edge
        self.stop_at = edge + STOP_EDGE
        self.restart_at = edge + RESTART_EDGE
        self.trace.events.append((edge, 'estimate'))

    def begin_sync(self, edge):
        self.lock = False
        self.hits = 0
        self.sampling_from = None
        self.stop_at = edge
        self.restart_at = edge + 1
        self.filter.sync()
        self.trace.events.append((edge, 'sync'))

    def run_estimate(self):
        band = self.calibration.band_for(self.ratio)
        if band is None:
            self.trace.events.append((self.edge, 'cal_fail'))
            return None
        periods = self.params.bands[band]
        common = 1 + self.params.drift
        start = 1000 + self.rng.random()
        low = live_count(start, periods.period(COARSE_TOP, FINE_MID) * periods.replica_low_ratio * common)
        start = 1000 + self.rng.random()
        high = live_count(start, periods.period(0, FINE_MID) * periods.replica_high_ratio * common)
        status, coarse, fine_word = fea_code(self.ratio, low, high, self.calibration, band)
        if status != 'ok':
            self.trace.events.append((self.edge, status))
            return None
        return band, coarse, fine_word

    def logic_edge(self, time):
        k = self.edge
        s = self.settings
        if self.estimate_at is not None and k == self.estimate_at + CAPTURE_LAST + 1:
            self.new_codes = self.run_estimate()

        if k == self.stop_at:
            self.stop_after = time
            self.stop_at = None
        if k == self.restart_at:
            self.restart_at = None
            if self.estimate_at is not None:
                self.estimate_at = None
                if self.new_codes is None:
                    return
                band, coarse, fine = self.new_codes
                self.filter.load(coarse, fine)
                self.band = band
            self.advance(time)
            self.running = False
            self.start_ring(time, (self.band, self.filter.coarse, self.filter.word))
            self.sampling_from = k + 2
            return

        if self.sampling_from is None or k < self.sampling_from or not self.last_valid:
            return

        # lock detector
        if self.last_in_window:
            self.hits += 1
            self.misses = 0
            if self.hits >= s.lock_count and not self.lock:
                self.lock = True
        else:
            self.hits = 0
            self.misses += 1
            lost = self.misses >= s.loss_count if self.lock else True
            if lost:
                self.losses += 1
                if self.losses >= 2:
                    self.begin_estimate(k)
                else:
                    self.begin_sync(k)
                return

        # fine loop
        early = self.last_early if s.early_sign > 0 else 1 - self.last_early
        self.filter.sample(early, self.lock, self.calibration.cf_ratio[self.band])
        self.pending.append([time, 0, self.filter.coarse, self.filter.word])

    def step(self):
        """One reference edge: the logic registers, then the ring runs on and the detectors sample."""
        time = self.edge * REF_PERIOD
        self.logic_edge(time)
        self.advance(time + REF_PERIOD / 2)
        error, early, in_window = self.detect(time)
        self.last_valid = not math.isnan(error)
        self.last_early, self.last_in_window = early, in_window
        self.advance(time + REF_PERIOD)
        self.feedback = [t for t in self.feedback if t > time - REF_PERIOD]

        self.trace.phase_error.append(error)
        self.trace.early.append(early)
        self.trace.in_window.append(in_window)
        self.trace.lock.append(int(self.lock))
        self.trace.band.append(self.band)
        self.trace.coarse.append(self.filter.coarse)
        self.trace.fine.append(self.filter.word)
        self.edge += 1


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
    """Band, coarse and fine word whose period is exactly 40 ns / N on the parameter table."""
    target = REF_PERIOD / ratio
    if band is None:
        candidates = [b for b, p in enumerate(params.bands) if p.period(0, FINE_MID) < target < p.period(COARSE_TOP, FINE_MID)]
        if not candidates:
            raise ValueError(f'no band reaches N = {ratio}')
        band = candidates[len(candidates) // 2]
    periods = params.bands[band]
    coarse = 0
    while coarse < COARSE_TOP and periods.period(coarse + 1, FINE_MID) <= target:
        coarse += 1
    fine = FINE_MID + (target - periods.period(coarse, FINE_MID)) / periods.fine_step
    return band, coarse, int(round(fine * 64))


# entry points

def relock(n_from, n_to, params, seed, settings=LogicSettings(), cycles=40):
    """Reference cycles from the ratio change to the lock flag set and held to the end of the run; None if never."""
    trace = relock_trace(n_from, n_to, params, seed, settings, cycles)
    return held_lock_cycle(trace.lock)


def relock_trace(n_from, n_to, params, seed, settings=LogicSettings(), cycles=40):
    rng = np.random.default_rng(seed)
    calibration = calibrate(params.bands, rng)
    loop = Loop(params, settings, calibration, n_from, rng)
    codes = exact_codes(params, n_from)
    loop.filter.load(codes[1], codes[2])
    loop.start_ring(-REF_PERIOD, codes, phase_error=0.0)
    loop.advance(0.0)
    loop.lock = True
    loop.ratio = n_to
    loop.begin_estimate(0)
    for _ in range(cycles + 1):
        loop.step()
    return loop.trace


def loop_run(ratio, codes, phase_error, params, seed=1, settings=LogicSettings(), cycles=40, calibration=None):
    """Closed loop from preset codes (band, coarse, fine word 5.6) and a phase error at reference edge 0.

    The ring runs at the preset codes with the feedback edge phase_error after reference edge 0; the logic
    starts in acquisition with its filter loaded from the preset. Returns the per-edge trace.
    """
    rng = np.random.default_rng(seed)
    if calibration is None:
        calibration = calibrate(params.bands, rng)
    loop = Loop(params, settings, calibration, ratio, rng)
    loop.filter.load(codes[1], codes[2])
    loop.start_ring(0.0, codes, phase_error=phase_error)
    loop.sampling_from = 1
    for _ in range(cycles + 1):
        loop.step()
    return loop.trace


def cold_start(params, seed, ratio=24, settings=LogicSettings(), cycles=40):
    """Reference cycles from reset release to the lock flag held, band table filled first; None if never."""
    first = relock(ratio, ratio, params, seed, settings, cycles)
    return None if first is None else cold_start_length() + first
