"""Self-checking bench of rislok_ctrl around the phase model in plant.py."""

import csv
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.fea import capture, estimate, window_count
from plant import Plant, ideal_codes

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "fea_windows.csv"
OUTPUTS = ("band", "coarse", "fine", "run", "rep_en", "rep_band", "lock", "cal_fail")
TRACK_KP = 256                # 1/16 fine LSB with 12 fraction bits
TRACK_KI = 16                 # 1/256 fine LSB


def drive_presets(dut, n, band, coarse, fine):
    dut.n_ratio.value = n
    dut.preset_band.value = band
    dut.preset_coarse.value = coarse
    dut.preset_fine.value = fine


async def bring_up(dut, n=24, band=4, coarse=None, fine=None, phase_error_ns=0.0, **plant_options):
    """Reset with preset codes, then hand the detectors and counters to the plant."""
    if coarse is None or fine is None:
        coarse, fine = ideal_codes(band, n)
    dut.rst_n.value = 0
    dut.early.value = 0
    dut.in_window.value = 0
    drive_presets(dut, n, band, coarse, fine)
    for name in ("cnt_main", "ph_main", "cnt_l", "ph_l", "cnt_h", "ph_h"):
        getattr(dut, name).value = 0
    plant = Plant(dut, n, phase_error_ns=phase_error_ns, **plant_options)
    Clock(dut.clk_ref, 40, unit="ns").start(start_high=False)
    cocotb.start_soon(plant.run_sdm_clock())
    for _ in range(3):
        await RisingEdge(dut.clk_ref)
    await FallingEdge(dut.clk_ref)
    dut.rst_n.value = 1
    cocotb.start_soon(plant.run_reference())
    return plant


async def bring_up_manual(dut, n=24, band=4, coarse=51, fine=1072):
    """Reset with the detectors and counters driven by the test itself and a free sdm_clk."""
    dut.rst_n.value = 0
    dut.early.value = 0
    dut.in_window.value = 1
    drive_presets(dut, n, band, coarse, fine)
    for name in ("cnt_main", "ph_main", "cnt_l", "ph_l", "cnt_h", "ph_h"):
        getattr(dut, name).value = 0
    Clock(dut.clk_ref, 40, unit="ns").start(start_high=False)
    await Timer(2.5, unit="ns")
    Clock(dut.sdm_clk, 10, unit="ns").start(start_high=False)
    for _ in range(3):
        await RisingEdge(dut.clk_ref)
    await FallingEdge(dut.clk_ref)
    dut.rst_n.value = 1


async def next_edge(dut):
    """Rising clk_ref edge, returning after the registers settle."""
    await RisingEdge(dut.clk_ref)
    await ReadOnly()


async def to_falling(dut):
    await FallingEdge(dut.clk_ref)


def outputs(dut):
    return {name: int(getattr(dut, name).value) for name in OUTPUTS}


async def run_until(dut, plant, condition, limit):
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


def mash_sequence(word, count):
    """Bit-exact MASH 1-1 output from a cleared state, as sigma_delta.sv runs it."""
    whole, frac = word >> 6, word & 63
    acc1 = acc2 = carry2_last = 0
    levels = []
    for _ in range(count):
        sum1 = acc1 + frac
        sum2 = acc2 + (sum1 & 63)
        level = whole + (sum1 >> 6) + (sum2 >> 6) - carry2_last
        levels.append(min(31, max(0, level)))
        acc1, acc2, carry2_last = sum1 & 63, sum2 & 63, sum2 >> 6
    return levels


# reset, first so that the simulator starts from unknown state

def unknown_bits(dut):
    return sum(1 for name in OUTPUTS for bit in str(getattr(dut, name).value) if bit not in "01")


@cocotb.test()
async def reset_outputs_known(dut):
    """Every output bit is 0 or 1 right after reset, with the counters and detectors undriven."""
    icarus = cocotb.SIM_NAME.lower().startswith("icarus")
    drive_presets(dut, 24, 4, 51, 1072)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    if icarus:
        # the count must see the unknowns that are there before the first clock edge
        assert unknown_bits(dut) > 0, "no unknown bits before reset, so the count cannot be trusted"
    Clock(dut.clk_ref, 40, unit="ns").start(start_high=False)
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
    rows = [row for row in csv.DictReader(CASES.open()) if int(row["n"]) in n_wanted]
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
        if int(dut.loop_filter.coarse.value) != coarse:
            misses.append(f"{row['name']}: coarse not registered at edge 8")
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
    """N = 24 from preset codes with a 2 ns phase error: sync, lock within 25 cycles, held to 40."""
    plant = await bring_up(dut, n=24, band=4, phase_error_ns=2.0)
    for _ in range(41):
        await next_edge(dut)
    locks = [row["lock"] for row in plant.log[1:41]]
    first = locks.index(1) if 1 in locks else None
    dut._log.info("lock by cycle: %s", "".join(str(v) for v in locks))
    assert plant.log[2]["run"] == 0, "the 2 ns error did not start a sync"
    assert first is not None and first < 25, f"no lock within 25 cycles: {locks}"
    assert all(locks[first:]), f"lock dropped after cycle {first}: {locks}"

    # direct load while the ring is stopped
    for row in plant.log:
        if row["hold"]:
            assert (row["out_coarse"], row["out_fine"]) == (row["word_coarse"], row["word_fine"] >> 6), row


@cocotb.test()
async def relock_schedule(dut):
    """Ratio steps among 12, 18 and 24: edge by edge once the band table holds each ratio."""
    plant = await bring_up(dut, n=24, band=4, window_ns=0.35)
    assert await run_until(dut, plant, lambda: int(dut.lock.value) == 1, 25), "no first lock"
    for _ in range(10):
        await next_edge(dut)

    misses = []
    hits = set()
    previous = 24
    for n in (12, 18, 24, 12, 24, 18, 12, 18):
        first = await change_ratio(dut, plant, n)
        for _ in range(40):
            await next_edge(dut)
        rows = plant.log[first:first + 40]
        runs = [row["run"] for row in rows]
        lock_edges = [i for i, row in enumerate(rows) if row["lock"]]
        lock_at = lock_edges[0] if lock_edges else None
        held = lock_at is not None and all(row["lock"] for row in rows[lock_at:])
        stepped = rows[0]["rep_band"] != rows[7]["band"] or rows[6]["rep_en"] == 1
        dut._log.info("N %d: runs %s, lock at %s, band %d, table %s", n, "".join(map(str, runs)),
                      lock_at, rows[-1]["band"], "searched" if stepped else "hit")
        if not held:
            misses.append(f"N {n}: lock at {lock_at} not held")
        step, previous = (previous, n), n
        if stepped:
            continue
        hits.add(step)

        expect_rep = [1] * 6 + [0] * 6
        expect_run = [1] * 6 + [0] + [1] * 5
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
        if (at_restart["filter_coarse"], at_restart["filter_integral"] >> 6) != (coarse, fine):
            misses.append(f"N {n}: F at edge 8 {at_restart['filter_coarse']}, reference {coarse}")
        if lock_at != 11:
            misses.append(f"N {n}: lock at edge {lock_at}, not 11")

        # modulator from a cleared state with the estimate's word after the restart
        restart_ns = rows[8]["rise_ns"]
        after = [sample for sample in plant.sdm_log if restart_ns < sample[0] < restart_ns + 60]
        levels = [sample[1] for sample in after]
        if not after or levels != mash_sequence(fine, len(levels)):
            misses.append(f"N {n}: modulator after restart {levels}, expected {mash_sequence(fine, len(levels))}")
        if any(sample[2] != coarse for sample in after):
            misses.append(f"N {n}: coarse bits after restart")
    every_step = {(a, b) for a in (12, 18, 24) for b in (12, 18, 24) if a != b}
    if hits != every_step:
        misses.append(f"steps never run from a filled band table: {sorted(every_step - hits)}")
    assert not misses, "; ".join(misses)


# filter and lock flag

def filter_reference(state, early, lock, acq_gear=3, track_gear=5):
    """Next (gear, integral, proportional, last) of pi_filter for one valid sample."""
    gear, integral, proportional, last = state
    change = last is not None and early != last
    floor = track_gear if lock else acq_gear
    if change and gear < floor:
        gear += 1
    kp = (2 << 12) >> gear
    ki = kp >> (4 if gear >= acq_gear else 3)
    integral += ki if early else -ki
    return gear, integral, kp if early else -kp, early


@cocotb.test()
async def filter_gears_and_lock_shift(dut):
    """Start at 2 LSB with the integral on, a gear at each sign change, tracking gains once locked."""
    await bring_up_manual(dut, n=24, coarse=51, fine=1072)
    await next_edge(dut)                 # blank edge after reset
    pattern = [1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 0, 1, 0, 1]
    state = (0, 1072 << 6, 0, None)
    assert int(dut.loop_filter.integral.value) == state[1]
    locks = []
    for index, early in enumerate(pattern):
        await to_falling(dut)
        lock_before = int(dut.lock.value)
        dut.early.value = early
        await next_edge(dut)
        state = filter_reference(state, early, lock_before)
        seen = (int(dut.loop_filter.gear.value), dut.loop_filter.integral.value.to_signed(),
                dut.loop_filter.proportional.value.to_signed())
        assert seen == state[:3], f"sample {index}: logic {seen}, reference {state[:3]}"
        locks.append(int(dut.lock.value))
        if index < 3:
            assert seen[1] == (1072 << 6) + (index + 1) * (1 << 10), "first gear Ki is not Kp/8"
            assert abs(seen[2]) == 2 << 12, "first gear is not 2 fine LSB"
    assert locks[1] == 1, f"lock flag {locks}"
    assert state[0] == 5 and abs(state[2]) == TRACK_KP, "tracking gear not reached"
    before = dut.loop_filter.integral.value.to_signed()
    await to_falling(dut)
    dut.early.value = 0
    await next_edge(dut)
    assert dut.loop_filter.integral.value.to_signed() == before - TRACK_KI, "Ki is not 1/256 fine LSB"
    assert int(dut.loop_filter.gear.value) == 5


@cocotb.test()
async def lock_filter_k_and_l(dut):
    """K = 2 hits set the flag, L = 4 misses clear it, then a sync and a second loss."""
    await bring_up_manual(dut, n=24)
    await next_edge(dut)                 # blank edge after reset
    pattern = [1, 1, 0, 0, 0, 1, 0, 0, 0, 0]
    expect = [0, 1, 1, 1, 1, 1, 1, 1, 1, 0]
    seen = []
    for index, window in enumerate(pattern):
        await to_falling(dut)
        dut.in_window.value = window
        dut.early.value = index & 1
        await next_edge(dut)
        seen.append(int(dut.lock.value))
    assert seen == expect, f"lock {seen}, expected {expect}"
    assert int(dut.run.value) == 1

    # a miss without lock syncs: run low for one period, filter back to gear 0, integral kept
    integral = dut.loop_filter.integral.value.to_signed()
    await to_falling(dut)
    await next_edge(dut)
    assert int(dut.run.value) == 0 and int(dut.loop_filter.gear.value) == 0
    assert dut.loop_filter.integral.value.to_signed() == integral
    await next_edge(dut)
    assert int(dut.run.value) == 1 and int(dut.hold.value) == 1
    for _ in range(2):                   # restart edge and its blank sample
        await next_edge(dut)
        assert int(dut.rep_en.value) == 0 and int(dut.run.value) == 1
    await to_falling(dut)
    dut.in_window.value = 1
    await next_edge(dut)
    assert int(dut.lock.value) == 0
    await to_falling(dut)
    dut.in_window.value = 0
    await next_edge(dut)
    assert int(dut.rep_en.value) == 1, "a second loss did not start an estimate"


@cocotb.test()
async def calibration_fails_outside_every_band(dut):
    """A ring far too slow for N = 12 in every band: band search, then cal_fail and no restart."""
    plant = await bring_up(dut, n=12, band=4, coarse=51, fine=1024, speed=0.2)
    failed = await run_until(dut, plant, lambda: int(dut.cal_fail.value) == 1, 80)
    rows = plant.log
    dut._log.info("run %s", "".join(str(row["run"]) for row in rows))
    dut._log.info("rep_en %s", "".join(str(row["rep_en"]) for row in rows))
    dut._log.info("rep_band %s", "".join(str(row["rep_band"]) for row in rows))
    assert failed, "cal_fail never rose"
    bands = sorted({row["rep_band"] for row in rows if row["rep_en"]})
    assert bands == [4, 5, 6, 7], f"band search {bands}"
    band, coarse = int(dut.band.value), int(dut.coarse.value)
    for _ in range(30):
        await next_edge(dut)
        assert int(dut.cal_fail.value) == 1 and int(dut.rep_en.value) == 0 and int(dut.run.value) == 1
    assert (int(dut.band.value), int(dut.coarse.value)) == (band, coarse)
