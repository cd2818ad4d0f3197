"""Phase model of the analog side that the logic bench closes its loops around."""

import math
from collections import deque

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer

from model.fea import capture

REF_NS = 40.0
COARSE_STEP = 0.0022        # period per coarse code, fraction of the band's shortest period
FINE_STEP = 0.001           # period per fine code
FINE_MID = 32
SPAN = 1 + 127 * COARSE_STEP


def shortest_period_ns(band):
    """Ring period at coarse 0 and fine mid-code in a band; bands 0..7 reach 290 MHz x 1.25^band."""
    return 1e3 / (290.0 * 1.25 ** band)


def period_ns(band, coarse, fine, bow=0.0):
    """Ring period; bow moves the period at mid-code off the straight line by that share of the span."""
    u = coarse / 127
    bend = 4 * bow * (SPAN - 1) * u * (1 - u)
    return shortest_period_ns(band) * (1 + COARSE_STEP * coarse + bend + FINE_STEP * (fine - FINE_MID))


def ideal_codes(band, n):
    """Coarse code and fine word (6.6) that put the ring at n x 25 MHz."""
    code = (REF_NS / n / shortest_period_ns(band) - 1) / COARSE_STEP
    whole = math.floor(code)
    fine = FINE_MID + (code - whole) * COARSE_STEP / FINE_STEP
    return whole, round(fine * 64)


def detector_status(status):
    """(early, in_window, in_near) from a forced status; in_near follows in_window when left out."""
    early, in_window, *near = status
    return early, in_window, near[0] if near else in_window


def fall_point(n):
    """Divider count at which fb falls: fb is high for n - (n // 2 + 1) ring cycles."""
    return n // 2 + 1


class Ring:
    """A replica that counts transitions from a given starting fraction of a cycle."""

    def __init__(self, offset=0.37):
        self.cycles = offset

    def reading(self):
        return capture(math.floor(10 * self.cycles))


class Plant:
    """Main ring with prescaler, divider, bank latch and detectors, and the two replicas.

    The main ring runs edge by edge: the divider switches fb on falling p0, the prescaler makes
    sdm_clk (ring / 4) on rising p0, and the bank latch takes the logic's codes on rising sdm_clk
    (transparent while the ring is stopped). run low stops the ring after its current cycle and forces
    fb high; the ring restarts on the first reference edge that finds run high, its restart edge being
    falling p0 number 0. The detectors compare each reference edge with the nearest fb rise. Replica
    counts and the per-edge log are taken at the falling reference edge after edge k.
    """

    def __init__(self, dut, n, phase_error_ns=0.0, window_ns=0.5, replica_mismatch=(1.0, 1.0), speed=1.0,
                 fixed_period_ns=None, prescaler_at_restart=None, drive_replicas=True, bow=0.0, band_scale=None):
        self.dut = dut
        self.bow = bow
        self.band_scale = band_scale or (1.0,) * 8   # period of each band against the plant's 1.25 ladder
        self.n = n
        self.window_ns = window_ns
        self.near_ns = window_ns / 4
        self.mismatch = replica_mismatch
        self.speed = speed
        self.fixed_period_ns = fixed_period_ns
        self.prescaler_at_restart = prescaler_at_restart
        self.drive_replicas = drive_replicas
        self.initial_error_ns = phase_error_ns
        self.forced = None               # (early, in_window[, in_near]) in place of the detectors
        self.restart_status = None       # (early, in_window[, in_near]) reported on the restarting edge
        self.stall = False               # ring and sdm_clk frozen, as if stopped without run

        self.edge = 0
        self.log = []
        self.last_rise_ns = 0.0
        self.replica_low = None
        self.replica_high = None

        # main ring
        self.running = True
        self.run_seen = 1
        self.restart_event = Event()
        self.restarts = []               # restart times
        self.position = 0                # falling p0 edges since the last restart
        self.prescaler = prescaler_at_restart or 0
        self.sdm_level = 1 if self.prescaler in (0, 1) else 0
        self.fb_level = 0
        self.remaining = None            # falling p0 edges to the next fb rise
        self.latched = None
        self.fb_rises = []               # (time, restart index, position, ring side live)
        self.strobes = []                # (time, restart index, position, falls since restart)
        self.latches = []                # (time, restart index, position, falls since restart, coarse, fine, live)
        self.falls = 0
        self.errors = {}                 # reference edge index: phase error in ns, positive when fb is early
        self.halves = 0                  # half cycles of the main ring since the start, for its counter
        self.ring_marks = deque(maxlen=256)

    # codes

    def bank(self):
        return int(self.dut.band.value), int(self.dut.coarse.value), int(self.dut.fine.value)

    def ring_period_ns(self):
        if self.fixed_period_ns is not None:
            return self.fixed_period_ns
        return period_ns(*self.latched, bow=self.bow) * self.band_scale[self.latched[0]] / self.speed

    # main ring, edge by edge

    def fb_rises_of(self, restart):
        return [row[2] for row in self.fb_rises if row[1] == restart]

    def live(self):
        """The logic's ring side is running, not held clear."""
        return not int(self.dut.ring_hold.value)

    def set_fb(self, level, now, forced=False):
        if level and not self.fb_level and not forced:
            self.fb_rises.append((now, len(self.restarts) - 1, self.position, self.live()))
        self.fb_level = level
        self.dut.fb.value = level

    def falling_p0(self, now):
        self.remaining -= 1
        if self.remaining == 0:
            self.set_fb(1, now)
            self.remaining = self.n
        elif self.remaining == fall_point(self.n) and self.fb_level:
            self.set_fb(0, now)

    def mark(self, now, period):
        self.halves += 1
        self.ring_marks.append((now, self.halves, period))

    def main_cycles(self, when):
        """Main ring cycles at a time: the last half cycle before it, plus the running part of the next."""
        for time, halves, period in reversed(self.ring_marks):
            if time <= when:
                return halves / 2 + min((when - time) / period, 0.5)
        return 0.0

    def rising_p0(self, now):
        self.prescaler = (self.prescaler + 1) % 4
        level = 1 if self.prescaler in (0, 1) else 0
        if level == self.sdm_level:
            return
        restart = len(self.restarts) - 1
        if level:
            self.latched = self.bank()
            self.latches.append((now, restart, self.position + 0.5, self.falls, self.latched[1], self.latched[2],
                                 self.live()))
        else:
            self.falls += 1
            if int(self.dut.detector_strobe.strobe.value):
                self.strobes.append((now, restart, self.position + 0.5, self.falls))
        self.sdm_level = level
        self.dut.sdm_clk.value = level

    def stop(self, now):
        """run low: the divider forces fb high at once and the ring stops after its cycle."""
        self.set_fb(1, now, forced=True)
        self.running = False
        if self.prescaler_at_restart is not None:
            # the logic's ring side is held clear by now, so this edge is not seen
            self.prescaler = self.prescaler_at_restart
            self.sdm_level = 1 if self.prescaler in (0, 1) else 0
            self.dut.sdm_clk.value = self.sdm_level

    async def wait_until(self, target):
        delay = round((target - get_sim_time("ns")) * 1000)
        if delay > 0:
            await Timer(delay, unit="ps")

    async def run_ring(self, start_ns):
        """Ring started at start_ns with fb low, then restarted on reference edges after each stop."""
        self.dut.sdm_clk.value = self.sdm_level
        self.dut.fb.value = 0
        await self.wait_until(start_ns)
        now = start_ns
        while True:
            self.restarts.append(now)
            self.position = 0
            self.falls = 0
            self.remaining = self.n
            self.latched = self.bank()
            self.running = True
            target = now
            while True:
                period = self.ring_period_ns()
                target += period / 2
                await self.wait_until(target)
                while self.stall:
                    await Timer(1, unit="ns")
                    target = get_sim_time("ns")
                if not int(self.dut.run.value):
                    break
                self.mark(target, period)
                self.rising_p0(target)
                target += period / 2
                await self.wait_until(target)
                if not int(self.dut.run.value):
                    break
                self.mark(target, period)
                self.position += 1
                self.falling_p0(target)
            self.stop(target)
            await self.restart_event.wait()
            self.restart_event.clear()
            now = get_sim_time("ns")

    # detectors, once a reference edge

    async def detect(self, edge, rise_ns, restarting):
        fb_at_edge = bool(self.fb_level)
        await Timer(round(self.window_ns * 1000) + 10, unit="ps")
        error_ns = None
        if self.forced is not None:
            early, in_window, in_near = detector_status(self.forced)
        elif restarting:
            early, in_window, in_near = detector_status(self.restart_status or (True, False))
        else:
            nearby = [row[0] for row in self.fb_rises[-3:] if abs(row[0] - rise_ns) < REF_NS / 2]
            if nearby:
                fb_ns = min(nearby, key=lambda t: abs(t - rise_ns))
                error_ns = rise_ns - fb_ns
                early, in_window = error_ns > 0, abs(error_ns) < self.window_ns
                in_near = abs(error_ns) < self.near_ns
            else:
                early, in_window, in_near = fb_at_edge, False, False
        self.errors[edge] = error_ns
        self.dut.early.value = int(early)
        self.dut.in_window.value = int(in_window)
        self.dut.in_near.value = int(in_near)

    # once a reference period

    def step(self, lock_seen):
        """Drive the replica counts of edge k and log what the logic registered there."""
        rep_band = int(self.dut.rep_band.value)
        rep_en = int(self.dut.rep_en.value)
        fresh = rep_en and self.replica_low is None
        if fresh:
            self.replica_low = Ring(0.37)
            self.replica_high = Ring(0.81)
        if self.replica_low is not None and self.drive_replicas:
            if not fresh:
                shortest = shortest_period_ns(rep_band) * self.band_scale[rep_band]
                low = shortest * SPAN * self.mismatch[0] / self.speed
                high = shortest * self.mismatch[1] / self.speed
                self.replica_low.cycles += REF_NS / low
                self.replica_high.cycles += REF_NS / high
            self.dut.cnt_l.value, self.dut.ph_l.value = self.replica_low.reading()
            self.dut.cnt_h.value, self.dut.ph_h.value = self.replica_high.reading()

        dut = self.dut
        main = capture(math.floor(10 * self.main_cycles(self.last_rise_ns)))
        dut.cnt_main.value, dut.ph_main.value = main
        replicas = None
        if self.replica_low is not None:
            replicas = (self.replica_low.reading(), self.replica_high.reading())
        band, coarse, fine = self.bank()
        self.log.append(dict(
            edge=self.edge, rise_ns=self.last_rise_ns, early=int(dut.early.value),
            in_window=int(dut.in_window.value), in_near=int(dut.in_near.value),
            error_ns=self.errors.get(self.edge), running=self.running,
            replicas=replicas, main=main, band=band, out_coarse=coarse, out_fine=fine, latched=self.latched,
            run=self.run_seen, rep_en=int(dut.rep_en.value), rep_band=rep_band, lock=lock_seen,
            lock_now=int(dut.lock.value), cal_fail=int(dut.cal_fail.value),
            clear=int(dut.ring_clear.value), word_coarse=int(dut.word_coarse.value),
            word_fine=int(dut.word_fine.value), estimate_coarse=int(dut.estimator.coarse.value),
            estimate_fine=int(dut.estimator.fine.value), gear=int(dut.loop_filter.gear.value),
            state=int(dut.state.value), step=int(dut.step.value),
            integral=dut.loop_filter.integral.value.to_signed()))

        if not rep_en:
            self.replica_low = None
            self.replica_high = None
        self.edge += 1

    async def run_reference(self):
        self.step(int(self.dut.lock.value))
        while True:
            await RisingEdge(self.dut.clk_ref)
            now = get_sim_time("ns")
            self.last_rise_ns = now
            lock_seen = int(self.dut.lock.value)
            # The phase sync's start flop samples run on this edge. run moves only on falling edges.
            self.run_seen = int(self.dut.run.value)
            restarting = bool(self.run_seen) and not self.running
            if restarting:
                self.restart_event.set()
            cocotb.start_soon(self.detect(self.edge, now, restarting))
            await FallingEdge(self.dut.clk_ref)
            self.step(lock_seen)
