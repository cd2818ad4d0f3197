"""Phase model of the analog side that the logic bench closes its loops around."""

import math

from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.fea import capture

REF_NS = 40.0
SDM_HALF_NS = 5.0
COARSE_STEP = 0.0035        # period per coarse code, fraction of the band's shortest period
FINE_STEP = 0.002           # period per fine code
SPAN = 1 + 127 * COARSE_STEP


def shortest_period_ns(band):
    """Ring period at coarse 0 and fine 16 in a band; bands 0..7 reach 290 MHz x 1.25^band."""
    return 1e3 / (290.0 * 1.25 ** band)


def period_ns(band, coarse, fine):
    return shortest_period_ns(band) * (1 + COARSE_STEP * coarse + FINE_STEP * (fine - 16))


def ideal_codes(band, n):
    """Coarse code and fine word (5.6) that put the ring at n x 25 MHz."""
    code = (REF_NS / n / shortest_period_ns(band) - 1) / COARSE_STEP
    whole = math.floor(code)
    fine = 16 + (code - whole) * COARSE_STEP / FINE_STEP
    return whole, round(fine * 64)


class Ring:
    """A ring that counts transitions from a given starting fraction of a cycle."""

    def __init__(self, offset=0.37):
        self.cycles = offset

    def reading(self):
        return capture(math.floor(10 * self.cycles))


class Plant:
    """Main ring with divider and detectors, and the two replicas with their counters.

    Everything is evaluated once a reference period, at the falling edge after reference edge k,
    from the codes that the logic held during the period that just ended. The detector results of
    edge k and the counter readings of edge k are driven then, so the logic takes them at edge k+1.
    """

    def __init__(self, dut, n, phase_error_ns=0.0, window_ns=0.5, replica_mismatch=(1.0, 1.0), speed=1.0):
        self.dut = dut
        self.speed = speed
        self.sdm_log = []
        self.n = n
        self.window_ns = window_ns
        self.mismatch = replica_mismatch
        self.edge = 0
        self.running = True
        self.restart_edge = None
        self.stop_pending = False
        self.cycles = None
        self.initial_error_ns = phase_error_ns
        self.fine_sum = 0.0
        self.fine_samples = 0
        self.replica_low = None
        self.replica_high = None
        self.log = []
        self.last_rise_ns = 0.0

    # codes the logic held over the last period
    def codes(self):
        band = int(self.dut.band.value)
        coarse = int(self.dut.coarse.value)
        if self.fine_samples:
            fine = self.fine_sum / self.fine_samples
        else:
            fine = int(self.dut.fine.value)
        self.fine_sum = 0.0
        self.fine_samples = 0
        return band, coarse, fine

    def detect(self, period):
        nearest = max(1, round(self.cycles / self.n))
        error_ns = (self.cycles - nearest * self.n) * period
        return error_ns > 0, abs(error_ns) < self.window_ns, error_ns

    def step(self):
        """Advance one reference period and drive the results of edge k."""
        band, coarse, fine = self.codes()
        period = period_ns(band, coarse, fine) / self.speed
        error_ns = None
        early, in_window = False, False

        if self.restart_edge == self.edge:
            self.cycles = 0.0
            self.running = True
        elif self.running:
            if self.cycles is None:
                self.cycles = self.n - self.initial_error_ns / period
            else:
                self.cycles += REF_NS / period
            early, in_window, error_ns = self.detect(period)

        # replicas
        rep_band = int(self.dut.rep_band.value)
        if self.replica_low is not None:
            low = shortest_period_ns(rep_band) * SPAN * self.mismatch[0] / self.speed
            high = shortest_period_ns(rep_band) * self.mismatch[1] / self.speed
            self.replica_low.cycles += REF_NS / low
            self.replica_high.cycles += REF_NS / high
            self.dut.cnt_l.value, self.dut.ph_l.value = self.replica_low.reading()
            self.dut.cnt_h.value, self.dut.ph_h.value = self.replica_high.reading()

        self.dut.early.value = int(early)
        self.dut.in_window.value = int(in_window)
        dut = self.dut
        replicas = None
        if self.replica_low is not None:
            replicas = (self.replica_low.reading(), self.replica_high.reading())
        self.log.append(dict(
            edge=self.edge, rise_ns=self.last_rise_ns, early=early, in_window=in_window, error_ns=error_ns, band=band,
            coarse=coarse, fine=fine, running=self.running, replicas=replicas,
            run=int(dut.run.value), rep_en=int(dut.rep_en.value), rep_band=rep_band,
            lock=int(dut.lock.value), cal_fail=int(dut.cal_fail.value), hold=int(dut.hold.value),
            out_coarse=int(dut.coarse.value), out_fine=int(dut.fine.value),
            word_coarse=int(dut.pi_coarse.value), word_fine=int(dut.pi_fine.value),
            filter_coarse=int(dut.loop_filter.coarse.value),
            filter_integral=dut.loop_filter.integral.value.to_signed()))

        # what the logic registered at edge k decides the next period
        run = int(self.dut.run.value)
        if run == 0:
            self.running = False
            self.restart_edge = None
        elif not self.running and self.restart_edge is None:
            self.restart_edge = self.edge + 1
        if int(self.dut.rep_en.value):
            if self.replica_low is None:
                self.replica_low = Ring(0.37)
                self.replica_high = Ring(0.81)
        else:
            self.replica_low = None
            self.replica_high = None
        self.edge += 1

    def ring_on(self, now_ns):
        if self.running:
            return True
        return self.restart_edge is not None and now_ns >= self.next_rise_ns()

    def next_rise_ns(self):
        return self.last_rise_ns + REF_NS * (self.restart_edge - self.edge + 1)

    async def run_reference(self):
        self.step()
        while True:
            await RisingEdge(self.dut.clk_ref)
            self.last_rise_ns = get_sim_time("ns")
            await FallingEdge(self.dut.clk_ref)
            self.step()

    async def run_sdm_clock(self):
        """sdm_clk runs at ring / 4 only while the ring runs, off the reference grid."""
        self.dut.sdm_clk.value = 0
        await Timer(2.5, unit="ns")
        level = 0
        while True:
            await Timer(SDM_HALF_NS, unit="ns")
            now = get_sim_time("ns")
            if self.ring_on(now):
                level ^= 1
                if level == 0 and self.edge > 0:
                    fine = int(self.dut.fine.value)
                    self.fine_sum += fine
                    self.fine_samples += 1
                    self.sdm_log.append((now, fine, int(self.dut.coarse.value)))
            else:
                level = 0
            self.dut.sdm_clk.value = level
