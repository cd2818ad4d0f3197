"""Self-checking bench of rislok_ctrl around the phase model in plant.py."""

import csv
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.fea import capture, estimate, window_count
from plant import REF_NS, Plant, ideal_codes, period_ns

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "fea_windows.csv"
OUTPUTS = ("band", "coarse", "fine", "run", "rep_en", "rep_band", "lock", "cal_fail")
FRAC = 12
KP_FIRST = 3                  # fine LSB, rislok_ctrl's defaults
KI_SHIFT = 2
ACQ_GEAR = 0
TRACK_GEAR = 5
FIRST_EDGE_NS = 180.0         # reference edge that the first feedback edge is aimed at, from the test's start


def drive_presets(dut, n, band, coarse, fine):
    dut.n_ratio.value = n
    dut.preset_band.value = band
    dut.preset_coarse.value = coarse
    dut.preset_fine.value = fine


async def start(dut, plant, n, period):
    """Reset with the presets driven, the ring started so that its first fb rise is near FIRST_EDGE_NS."""
    dut.rst_n.value = 0
    dut.early.value = 0
    dut.in_window.value = 0
    for name in ("cnt_main", "ph_main", "cnt_l", "ph_l", "cnt_h", "ph_h"):
        getattr(dut, name).value = 0
    now = get_sim_time("ns")
    Clock(dut.clk_ref, REF_NS, unit="ns").start(start_high=False)
    cocotb.start_soon(plant.run_ring(now + FIRST_EDGE_NS - plant.initial_error_ns - n * period))
    for _ in range(3):
        await RisingEdge(dut.clk_ref)
    await FallingEdge(dut.clk_ref)
    dut.rst_n.value = 1
    cocotb.start_soon(plant.run_reference())
    return plant


async def bring_up(dut, n=24, band=4, coarse=None, fine=None, phase_error_ns=0.0, **plant_options):
    """Closed loop around the plant from preset codes."""
    if coarse is None or fine is None:
        coarse, fine = ideal_codes(band, n)
    drive_presets(dut, n, band, coarse, fine)
    plant = Plant(dut, n, phase_error_ns=phase_error_ns, **plant_options)
    period = period_ns(band, coarse, fine / 64) / plant.speed
    return await start(dut, plant, n, period)


async def bring_up_manual(dut, n=16, band=4, coarse=51, fine=2144):
    """Ring at exactly n x 25 MHz whatever the codes, detectors and counters driven by the test."""
    drive_presets(dut, n, band, coarse, fine)
    plant = Plant(dut, n, fixed_period_ns=REF_NS / n, drive_replicas=False)
    plant.forced = (0, 1)
    return await start(dut, plant, n, REF_NS / n)


async def next_edge(dut):
    """Rising clk_ref edge, returning after the registers settle."""
    await RisingEdge(dut.clk_ref)
    await ReadOnly()


async def to_falling(dut):
    await FallingEdge(dut.clk_ref)


async def run_until(dut, condition, limit):
    for _ in range(limit):
        await next_edge(dut)
        if condition():
            return True
    return False


async def change_ratio(dut, plant, n):
    """Set a new ratio just after the plant's step, so the next rising edge is edge 0."""
    await RisingEdge(dut.clk_ref)
    await Timer(30, unit="ns")
    dut.n_ratio.value = n
    plant.n = n
    return plant.edge


def window_reads(rows, first):
    """Replica readings of instants 1 to 5 after edge 0."""
    low = [rows[first + i]["replicas"][0] for i in range(1, 6)]
    high = [rows[first + i]["replicas"][1] for i in range(1, 6)]
    return low, high


# references of the ring-side arithmetic

def word(base, total):
    """pi_filter's 6.6 word from the estimate's word and an offset with 12 fraction bits."""
    rounded = ((base << (FRAC - 6)) + total + (1 << (FRAC - 7))) >> (FRAC - 6)
    return min(max(rounded, 0), 4095)


def mash_levels(fraction, count):
    """MASH 1-1 output levels from a cleared state for a constant 6-bit fraction, as sigma_delta.sv."""
    acc1 = acc2 = carry2_last = 0
    levels = []
    for _ in range(count):
        sum1 = acc1 + fraction
        sum2 = acc2 + (sum1 & 63)
        levels.append((sum1 >> 6) + (sum2 >> 6) - carry2_last)
        acc1, acc2, carry2_last = sum1 & 63, sum2 & 63, sum2 >> 6
    return levels


def bank_fine(value, level):
    return min(63, max(0, (value >> 6) + level))


def filter_reference(state, early, lock):
    """Next (gear, integral, proportional, last) of pi_filter for one strobe."""
    gear, integral, proportional, last = state
    change = last is not None and early != last
    floor = TRACK_GEAR if lock else ACQ_GEAR
    if change and gear < floor:
        gear += 1
    kp = (KP_FIRST << FRAC) >> gear
    ki = kp >> KI_SHIFT
    integral += ki if early else -ki
    return gear, integral, kp if early else -kp, early


def latency_misses(plant):
    """Feedback edge to strobe and to bank latch, in ring cycles, after every restart.

    A feedback edge counts when the ring side stays live up to the latch 7.5 ring cycles after it.
    The start after reset is left out, because its first feedback edge is the dropped first status.
    """
    misses, seen = [], set()
    for _, restart, position, live in plant.fb_rises:
        latches = [row for row in plant.latches if row[1] == restart and position < row[2] <= position + 7.5]
        if restart == 0 or not live or not latches or latches[-1][2] < position + 4.5 \
                or not all(row[6] for row in latches):
            continue
        strobes = [row[2] - position for row in plant.strobes if row[1] == restart and position < row[2] < position + 7.5]
        if len(strobes) != 1:
            misses.append(f"restart {restart}, feedback at ring cycle {position}: strobes after {strobes}")
            continue
        latency = min(row[2] for row in latches if row[2] > position + strobes[0]) - position
        seen.add(latency)
        if not 2.5 <= strobes[0] <= 5.5 or not 4.5 <= latency <= 7.5:
            misses.append(f"restart {restart}, feedback at {position}: strobe after {strobes[0]}, bank after {latency}")
    return misses, seen


# reset, first so that the simulator starts from unknown state

def unknown_bits(dut):
    return sum(1 for name in OUTPUTS for bit in str(getattr(dut, name).value) if bit not in "01")


@cocotb.test()
async def reset_outputs_known(dut):
    """Every output bit is 0 or 1 right after reset, with the ring, counters and detectors undriven."""
    icarus = cocotb.SIM_NAME.lower().startswith("icarus")
    drive_presets(dut, 24, 4, 51, 2144)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    if icarus:
        # the count must see the unknowns that are there before the first clock edge
        assert unknown_bits(dut) > 0, "no unknown bits before reset, so the count cannot be trusted"
    Clock(dut.clk_ref, REF_NS, unit="ns").start(start_high=False)
    for _ in range(2):
        await RisingEdge(dut.clk_ref)
    await ReadOnly()
    unknown = unknown_bits(dut)
    build = os.environ.get("LOGIC_BUILD")
    if build and icarus:
        Path(build, "reset_unknowns.txt").write_text(f"reset_unknowns = {unknown}\n")
    assert unknown == 0, f"{unknown} unknown output bits after reset"


# FEA arithmetic

async def settle_to_track(dut, limit=80):
    for _ in range(limit):
        await next_edge(dut)
        if int(dut.state.value) == 0 and int(dut.rep_en.value) == 0:
            return
    raise AssertionError("sequencer did not return to tracking")


async def set_ratio(dut, n):
    """Present a new ratio so that the next rising edge is edge 0 of an estimate."""
    if int(dut.n.value) == n:
        await to_falling(dut)
        dut.n_ratio.value = 13 if n != 13 else 14
        await settle_to_track(dut)
    await to_falling(dut)
    dut.n_ratio.value = n
    await next_edge(dut)


async def check_fea_rows(dut, n_wanted):
    with CASES.open() as cases:
        rows = [row for row in csv.DictReader(cases) if int(row["n"]) in n_wanted]
    assert rows, f"no cases for N in {n_wanted}"
    misses = []
    await bring_up_manual(dut, n=20)
    for _ in range(4):
        await next_edge(dut)
    for row in rows:
        n = int(row["n"])
        low = [capture(int(row[f"l{i}"])) for i in range(5)]
        high = [capture(int(row[f"h{i}"])) for i in range(5)]
        status, coarse, fine = estimate(window_count(low), window_count(high), n)

        await set_ratio(dut, n)
        assert int(dut.rep_en.value) == 1 and int(dut.n.value) == n, f"{row['name']}: no estimate"
        band_start = int(dut.rep_band.value)
        await next_edge(dut)
        for index in range(5):      # instants 1 to 5, read at edges 2 to 6
            await to_falling(dut)
            (dut.cnt_l.value, dut.ph_l.value), (dut.cnt_h.value, dut.ph_h.value) = low[index], high[index]
            await next_edge(dut)
        if status != "ok":
            want_band = band_start + (1 if status == "fast" else -1)
            if int(dut.run.value) != 1 or int(dut.rep_band.value) != want_band:
                misses.append(f"{row['name']}: no band step on {status}")
            await settle_to_track(dut)
            continue
        await next_edge(dut)        # edge 7, division in its second half, codes direct
        seen = (int(dut.estimator.coarse.value), int(dut.estimator.fine.value))
        if seen != (coarse, fine):
            misses.append(f"{row['name']}: logic {seen}, reference {(coarse, fine)}")
        if (int(dut.coarse.value), int(dut.fine.value)) != (coarse, fine >> 6):
            misses.append(f"{row['name']}: bank bits {int(dut.coarse.value)} {int(dut.fine.value)} during the stop")
        await next_edge(dut)        # edge 8
        if (int(dut.base_coarse.value), int(dut.base_fine.value)) != (coarse, fine):
            misses.append(f"{row['name']}: estimate not registered at edge 8")
        await settle_to_track(dut)
    assert not misses, "; ".join(misses)


@cocotb.test()
async def fea_counts_n12(dut):
    """Estimator against model/fea.py with N = 12 windows, including counter wrap."""
    await check_fea_rows(dut, {12})


@cocotb.test()
async def fea_counts_n24(dut):
    """Estimator against model/fea.py with N = 24 windows, and N = 18."""
    await check_fea_rows(dut, {24, 18})


# closed loop

@cocotb.test()
async def closed_loop_from_phase_error(dut):
    """N = 24 from preset codes with a 2 ns phase error: sync, lock within 25 cycles, held to 40.

    The ring restarts with the prescaler placed for the earliest strobe (bank 4.5 ring cycles after fb).
    """
    plant = await bring_up(dut, n=24, band=4, phase_error_ns=2.0, prescaler_at_restart=3)
    for _ in range(41):
        await next_edge(dut)
    locks = [row["lock"] for row in plant.log[1:41]]
    first = locks.index(1) if 1 in locks else None
    dut._log.info("lock by cycle: %s", "".join(str(v) for v in locks))
    assert 0 in [row["run"] for row in plant.log[1:9]], "the 2 ns error did not start a sync"
    assert first is not None and first < 25, f"no lock within 25 cycles: {locks}"
    assert all(locks[first:]), f"lock dropped after cycle {first}: {locks}"

    # direct load while the ring side is held: the estimate's word plus the kept integral
    held = [row for row in plant.log if row["clear"]]
    assert held, "no edge with the ring side held"
    for row in held:
        expect = (row["word_coarse"], word(row["word_fine"], row["integral"]) >> 6)
        assert (row["out_coarse"], row["out_fine"]) == expect, row

    misses, seen = latency_misses(plant)
    assert not misses, "; ".join(misses)
    assert seen == {4.5}, f"latencies {sorted(seen)}, expected the earliest strobe only"


@cocotb.test()
async def relock_schedule(dut):
    """Ratio steps among 12, 18 and 24: edge by edge once the band table holds each ratio.

    The ring restarts with the prescaler placed for the latest strobe at N = 12 and 24.
    """
    plant = await bring_up(dut, n=24, band=4, window_ns=0.35, prescaler_at_restart=0)
    assert await run_until(dut, lambda: int(dut.lock.value) == 1, 25), "no first lock"
    for _ in range(10):
        await next_edge(dut)

    misses = []
    hits = set()
    previous = 24
    for n in (12, 18, 24, 12, 24, 18, 12, 18):
        first = await change_ratio(dut, plant, n)
        restart = len(plant.restarts)
        for _ in range(40):
            await next_edge(dut)
        rows = plant.log[first:first + 40]
        runs = [row["run"] for row in rows]
        lock_edges = [i for i, row in enumerate(rows) if row["lock"] and i > 0]
        lock_at = lock_edges[0] if lock_edges else None
        held = lock_at is not None and all(row["lock"] for row in rows[lock_at:])
        stepped = rows[0]["rep_band"] != rows[7]["band"] or rows[6]["rep_en"] == 1
        dut._log.info("N %d: runs %s, lock at %s, band %d, table %s", n, "".join(map(str, runs)),
                      lock_at, rows[-1]["band"], "searched" if stepped else "hit")
        if not held:
            misses.append(f"N {n}: lock at {lock_at} not held")
        if any(row["lock_now"] for row in rows[:10]):
            misses.append(f"N {n}: lock flag up before edge 10")
        step, previous = (previous, n), n
        if stepped:
            continue
        hits.add(step)

        expect_rep = [1] * 6 + [0] * 6
        expect_run = [1] * 7 + [0] + [1] * 4
        if [row["rep_en"] for row in rows[:12]] != expect_rep:
            misses.append(f"N {n}: rep_en {[row['rep_en'] for row in rows[:12]]}")
        if runs[:12] != expect_run:
            misses.append(f"N {n}: run {runs[:12]}")
        low, high = window_reads(rows, 0)
        status, coarse, fine = estimate(window_count(low), window_count(high), n)
        if status != "ok":
            misses.append(f"N {n}: reference status {status}")
        at_stop = rows[7]
        if (at_stop["out_coarse"], at_stop["out_fine"]) != (coarse, fine >> 6):
            misses.append(f"N {n}: bank bits at edge 7 {at_stop['out_coarse']} {at_stop['out_fine']}")
        at_restart = rows[8]
        if (at_restart["base_coarse"], at_restart["base_fine"]) != (coarse, fine):
            misses.append(f"N {n}: F at edge 8 {at_restart['base_coarse']}, reference {coarse}")
        if lock_at != 11:
            misses.append(f"N {n}: lock at edge {lock_at}, not 11")

        # bank from the restart: the modulator from a cleared state, then the first decision
        strobes = [row for row in plant.strobes if row[1] == restart]
        latches = [row for row in plant.latches if row[1] == restart]
        if not strobes:
            misses.append(f"N {n}: no strobe after the restart")
            continue
        decision = strobes[0]
        levels = mash_levels(fine & 63, decision[3])
        for _, _, position, falls, latch_coarse, latch_fine, _ in latches:
            if position > decision[2]:
                break
            expect = bank_fine(fine, levels[falls - 1] if falls else 0)
            if (latch_coarse, latch_fine) != (coarse, expect):
                misses.append(f"N {n}: bank {latch_coarse} {latch_fine} at ring cycle {position}, "
                              f"modulator expects {coarse} {expect}")
                break
        early = plant.log[first + 9]["early"]
        kp = KP_FIRST << FRAC
        total = (kp + (kp >> KI_SHIFT)) * (1 if early else -1)
        after = [row for row in latches if row[2] > decision[2]]
        expect = bank_fine(word(fine, total), levels[decision[3] - 1])
        if not after or after[0][5] != expect:
            misses.append(f"N {n}: first decision (early {early}) not at the bank on the latch after its strobe: "
                          f"{after[0][5] if after else None}, expected {expect}")
        elif n == 12 and after[0][2] - plant.fb_rises_of(restart)[0] != 7.5:
            misses.append(f"N {n}: first decision at the bank after {after[0][2] - plant.fb_rises_of(restart)[0]} "
                          "ring cycles, not the latest 7.5")
    every_step = {(a, b) for a in (12, 18, 24) for b in (12, 18, 24) if a != b}
    if hits != every_step:
        misses.append(f"steps never run from a filled band table: {sorted(every_step - hits)}")
    latency, seen = latency_misses(plant)
    misses += latency
    if 7.5 not in seen:
        misses.append(f"latest strobe never seen: latencies {sorted(seen)}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def lock_cleared_and_first_status_ignored(dut):
    """The flag falls with the ring side cleared even with sdm_clk stopped, and the restart's status is dropped."""
    plant = await bring_up(dut, n=12, band=1)
    assert await run_until(dut, lambda: int(dut.lock.value) == 1, 25), "no first lock"
    for _ in range(4):
        await next_edge(dut)

    # sdm_clk stopped before the new ratio: only the asynchronous clear can lower the flag
    await to_falling(dut)
    plant.stall = True
    latches = len(plant.latches)
    first = await change_ratio(dut, plant, 13)
    await next_edge(dut)
    assert int(dut.ring_clear.value) == 1 and int(dut.lock.value) == 0, "lock not cleared at edge 0"
    assert len(plant.latches) == latches, "sdm_clk ran while stalled"
    await to_falling(dut)
    plant.stall = False

    # The detectors report a hit on the restarting edge; counted, it would set the flag at edge 10
    plant.restart_status = (True, True)
    for _ in range(30):
        await next_edge(dut)
    rows = plant.log[first:first + 30]
    assert rows[8]["run"] == 1 and rows[7]["run"] == 0, "not the relock sequence: " + str([r["run"] for r in rows])
    assert not any(row["lock_now"] for row in rows[:10]), "flag up before edge 10"
    assert all(int(row["clear"]) for row in rows[:8]), "ring side not held from edge 0 to the restart"
    locks = [row["lock"] for row in rows]
    assert 1 in locks[1:] and locks.index(1, 1) == 11, f"lock by edge {locks}"


@cocotb.test()
async def filter_gain_schedule(dut):
    """Halving only at sign changes, the acquisition floor before lock, the tracking floor once locked."""
    plant = await bring_up_manual(dut, n=16)
    for _ in range(2):              # edge 2's feedback rise is the dropped first status
        await to_falling(dut)

    async def status(early, in_window):
        plant.forced = (early, in_window)
        await to_falling(dut)
        return (int(dut.loop_filter.gear.value), dut.loop_filter.integral.value.to_signed(),
                dut.loop_filter.proportional.value.to_signed())

    # before lock: a hit, then misses with sign changes, down to the acquisition floor
    state = (0, 0, 0, None)
    for index, (early, in_window) in enumerate([(1, 1), (0, 0), (1, 0), (0, 0)]):
        lock_before = int(dut.lock.value)
        seen = await status(early, in_window)
        state = filter_reference(state, early, lock_before)
        assert seen == state[:3], f"acquisition sample {index}: logic {seen}, reference {state[:3]}"
        if index == 0:
            assert seen[1] == 3 << (FRAC - 2) and seen[2] == 3 << FRAC, "first gear is not Kp 3 LSB, Ki Kp/4"
    assert state[0] == ACQ_GEAR, "acquisition floor not reached"

    # the misses re-sync the ring: first gear again, integral kept
    integral = state[1]
    plant.forced = (1, 1)
    assert await run_until(dut, lambda: int(dut.run.value) == 0, 6), "no sync after the misses"
    assert int(dut.loop_filter.gear.value) == 0 and dut.loop_filter.proportional.value.to_signed() == 0
    assert dut.loop_filter.integral.value.to_signed() == integral, "integral not kept through the sync"
    restarts = len(plant.restarts)
    while len(plant.restarts) == restarts:
        await to_falling(dut)

    # After the restart the flag comes on the second hit. The third hit has the flag and no sign change,
    # so it must keep the first gear; then the gears go down to the tracking floor and stay there.
    state = (0, integral, 0, None)
    pattern = [(1, 1), (1, 1), (1, 1), (0, 1), (1, 1), (0, 1), (1, 1), (0, 1), (1, 1), (1, 1)]
    locks = []
    for index, (early, in_window) in enumerate(pattern):
        lock_before = int(dut.lock.value)
        seen = await status(early, in_window)
        state = filter_reference(state, early, lock_before)
        assert seen == state[:3], f"tracking sample {index}: logic {seen}, reference {state[:3]}"
        locks.append(int(dut.lock.value))
    assert locks[:2] == [0, 1] and all(locks[1:]), f"lock flag {locks}"
    assert state[0] == TRACK_GEAR, "tracking floor not reached"
    track_kp = (KP_FIRST << FRAC) >> TRACK_GEAR
    assert abs(state[2]) == track_kp


@cocotb.test()
async def lock_filter_k_and_l(dut):
    """K = 2 hits set the flag, L = 4 misses clear it, then a sync, and a second loss starts an estimate."""
    plant = await bring_up_manual(dut, n=16)
    for _ in range(2):              # edge 2's feedback rise is the dropped first status
        await to_falling(dut)
    pattern = [1, 1, 0, 0, 0, 1, 0, 0, 0, 0]
    expect = [0, 1, 1, 1, 1, 1, 1, 1, 1, 0]
    seen = []
    for index, window in enumerate(pattern):
        plant.forced = (index & 1, window)
        await to_falling(dut)
        seen.append(int(dut.lock.value))
        assert int(dut.run.value) == 1, f"sync at sample {index}"
    assert seen == expect, f"lock {seen}, expected {expect}"

    # a miss without lock syncs: run low for one period, filter back to gear 0, integral kept
    plant.forced = (0, 0)
    assert await run_until(dut, lambda: int(dut.run.value) == 0, 6), "no sync"
    plant.forced = (1, 1)
    assert int(dut.loop_filter.gear.value) == 0 and int(dut.lock.value) == 0
    integral = dut.loop_filter.integral.value.to_signed()
    assert int(dut.ring_clear.value) == 1
    assert int(dut.lock_flag.hits.value) == 0 and int(dut.lock.value) == 0
    await next_edge(dut)                 # restart edge
    assert int(dut.run.value) == 1
    assert int(dut.ring_clear.value) == 0 and int(dut.rep_en.value) == 0
    assert dut.loop_filter.integral.value.to_signed() == integral, "integral not kept through the sync"
    for _ in range(2):                   # the restart's own status, then one hit: no flag yet
        await to_falling(dut)
    assert int(dut.lock.value) == 0
    plant.forced = (0, 0)
    assert await run_until(dut, lambda: int(dut.rep_en.value) == 1, 6), "a second loss did not start an estimate"


@cocotb.test()
async def calibration_fails_outside_every_band(dut):
    """A ring far too slow for N = 12 in every band: band search, then cal_fail and a frozen loop."""
    plant = await bring_up(dut, n=12, band=4, coarse=51, fine=2048, speed=0.2)
    failed = await run_until(dut, lambda: int(dut.cal_fail.value) == 1, 80)
    rows = plant.log
    dut._log.info("run %s", "".join(str(row["run"]) for row in rows))
    dut._log.info("rep_en %s", "".join(str(row["rep_en"]) for row in rows))
    dut._log.info("rep_band %s", "".join(str(row["rep_band"]) for row in rows))
    assert failed, "cal_fail never rose"
    bands = sorted({row["rep_band"] for row in rows if row["rep_en"]})
    assert bands == [4, 5, 6, 7], f"band search {bands}"
    codes = (int(dut.band.value), int(dut.coarse.value), int(dut.fine.value))
    for _ in range(30):
        await next_edge(dut)
        assert int(dut.cal_fail.value) == 1 and int(dut.rep_en.value) == 0 and int(dut.run.value) == 1
        assert (int(dut.band.value), int(dut.coarse.value), int(dut.fine.value)) == codes
        assert int(dut.lock.value) == 0
