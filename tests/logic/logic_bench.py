"""Self-checking bench of rislok_ctrl around the phase model in plant.py."""

import csv
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model import calibration
from model.fea import capture, estimate, estimate_in_table, window_count
from plant import FINE_STEP, REF_NS, Plant, detector_status, ideal_codes, period_ns, shortest_period_ns

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "fea_windows.csv"
OUTPUTS = ("band", "coarse", "fine", "run", "rep_en", "rep_band", "lock", "cal_fail", "reg_rdata", "reg_error", "lock_m")
FRAC = 12
KP_FIRST = 3                  # fine LSB, rislok_ctrl's defaults
KI_SHIFT = 2
ACQ_GEAR = 0
TRACK_GEAR = 5
NEAR_GEAR = 2
STATE_TRACK, STATE_SYNC, STATE_ESTIMATE, STATE_BLANK, STATE_CALIBRATE, STATE_PARK = range(6)
ADDR_N, ADDR_M, ADDR_K, ADDR_L, ADDR_KP, ADDR_GEAR, ADDR_PARK, ADDR_STATUS = range(8)
FIRST_EDGE_NS = 180.0         # reference edge that the first feedback edge is aimed at, from the test's start


def drive_presets(dut, n, band, coarse, fine, bypass=1):
    """Presets and strap; a ratio other than the reset value is written on the first edge after reset."""
    dut.cal_bypass.value = bypass
    dut.preset_band.value = band
    dut.preset_coarse.value = coarse
    dut.preset_fine.value = fine
    if n == 24:
        registers_idle(dut)
    else:
        dut.reg_we.value = 1
        dut.reg_addr.value = ADDR_N
        dut.reg_wdata.value = n


def registers_idle(dut):
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0


async def start(dut, plant, n, period):
    """Reset with the presets driven, the ring started so that its first fb rise is near FIRST_EDGE_NS."""
    dut.rst_n.value = 0
    dut.early.value = 0
    dut.in_window.value = 0
    dut.in_near.value = 0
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
    WRITES[0] += 1
    cocotb.start_soon(release_write(dut, WRITES[0]))
    return plant


WRITES = [0]                  # writes posted so far, so that a release never idles a later write


async def release_write(dut, token=None):
    await RisingEdge(dut.clk_ref)
    await FallingEdge(dut.clk_ref)
    if token is None or token == WRITES[0]:
        registers_idle(dut)


async def bring_up(dut, n=24, band=4, coarse=None, fine=None, phase_error_ns=0.0, **plant_options):
    """Closed loop around the plant from preset codes."""
    if coarse is None or fine is None:
        coarse, fine = ideal_codes(band, n)
    drive_presets(dut, n, band, coarse, fine)
    plant = Plant(dut, n, phase_error_ns=phase_error_ns, **plant_options)
    period = period_ns(band, coarse, fine / 64) / plant.speed
    return await start(dut, plant, n, period)


async def bring_up_cold(dut, n=24, band=4, limit=2400, **plant_options):
    """Reset with the strap low: cold start, then the relock sequence on n. Returns the plant and the
    edges from the first edge after reset, which starts the cold start, to edge 0 of that relock."""
    coarse, fine = 51, 2144
    drive_presets(dut, n, band, coarse, fine, bypass=0)
    plant = Plant(dut, n, **plant_options)
    await start(dut, plant, n, period_ns(band, coarse, fine / 64) / plant.speed)
    ended = await run_until(dut, lambda: int(dut.state.value) not in (STATE_BLANK, STATE_CALIBRATE), limit)
    assert ended, f"cold start not over after {limit} edges"
    begin = next(row["edge"] for row in plant.log if row["state"] == STATE_CALIBRATE)
    return plant, plant.edge - begin


def dut_tables(dut):
    """Band data that the cold start stored, by name and band."""
    cal = dut.calibration
    names = dict(k_low="k_low", k_high="k_high", cf_ratio="cf", bow="bows", up_low="ratio_up_low",
                 up_high="ratio_up_high", down_low="ratio_down_low", down_high="ratio_down_high",
                 zero="zero", full="full")
    tables = {}
    for name, signal in names.items():
        array = getattr(cal, signal)
        values = [array[b].value for b in range(8)]
        tables[name] = [v.to_signed() if name == "bow" else int(v) for v in values]
    tables["band_table"] = {n: (int(cal.band_table[n].value), int(cal.holds[n].value)) for n in range(12, 25)}
    return tables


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


def post_write(dut, address, value):
    """Drive one register write, taken by the next rising edge, and release the port after it."""
    dut.reg_we.value = 1
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    WRITES[0] += 1
    cocotb.start_soon(release_write(dut, WRITES[0]))


async def write_register(dut, address, value):
    """One write from a falling edge; returns after the rising edge that takes it, registers settled."""
    await FallingEdge(dut.clk_ref)
    post_write(dut, address, value)
    await next_edge(dut)


async def read_register(dut, address):
    await FallingEdge(dut.clk_ref)
    dut.reg_addr.value = address
    await next_edge(dut)
    return int(dut.reg_rdata.value)


async def change_ratio(dut, plant, n):
    """Write a new ratio just after the plant's step, so the next rising edge, which takes it, is edge 0."""
    await RisingEdge(dut.clk_ref)
    await Timer(30, unit="ns")
    post_write(dut, ADDR_N, n)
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


def filter_reference(state, early, lock, near=True):
    """Next (gear, integral, proportional, last) of pi_filter for one strobe."""
    gear, integral, proportional, last = state
    change = last is not None and early != last
    floor = TRACK_GEAR if lock else ACQ_GEAR
    if not near and gear > NEAR_GEAR:
        gear = NEAR_GEAR
    elif change and gear < floor:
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
        post_write(dut, ADDR_N, 13 if n != 13 else 14)
        await settle_to_track(dut)
    await to_falling(dut)
    post_write(dut, ADDR_N, n)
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
        if (int(dut.word_coarse.value), int(dut.word_fine.value)) != (coarse, fine):
            misses.append(f"{row['name']}: word not the estimate after edge 8")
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
    """Ratio steps among 12, 18 and 24 from the band table of a cold start, edge by edge.

    The ring restarts with the prescaler placed for the latest strobe at N = 12 and 24. Its period sits
    0.4% of the band span below the straight line at mid-code, so the estimates carry a bow correction.
    """
    plant, _ = await bring_up_cold(dut, n=24, window_ns=0.35, prescaler_at_restart=0, bow=-0.004)
    assert await run_until(dut, lambda: int(dut.lock.value) == 1, 25), "no first lock"
    tables = dut_tables(dut)
    bows = tables["bow"]
    # one tenth in the span of a slow band is 9 in 2^-14
    assert all(abs(bow + 0.004 * 2 ** 14) < 12 for bow in bows), f"bows {bows} for a bow of -66"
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
        stepped = any(row["rep_band"] != rows[0]["rep_band"] for row in rows[:10])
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
        band = rows[0]["rep_band"]
        status, coarse, fine = estimate(window_count(low), window_count(high), n, tables["k_low"][band],
                                        tables["k_high"][band], tables["cf_ratio"][band], tables["bow"][band])
        if band != tables["band_table"][n][0]:
            misses.append(f"N {n}: estimate in band {band}, table {tables['band_table'][n]}")
        if status != "ok":
            misses.append(f"N {n}: reference status {status}")
        at_stop = rows[7]
        if (at_stop["out_coarse"], at_stop["out_fine"]) != (coarse, fine >> 6):
            misses.append(f"N {n}: bank bits at edge 7 {at_stop['out_coarse']} {at_stop['out_fine']}")
        at_restart = rows[8]
        if (at_restart["word_coarse"], at_restart["word_fine"]) != (coarse, fine):
            misses.append(f"N {n}: word at edge 8 {at_restart['word_coarse']}, reference {coarse}")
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
    """Halving only at sign changes, the acquisition floor before lock, the tracking floor once locked, and
    the rise to the near gear on a near miss."""
    plant = await bring_up_manual(dut, n=16)
    for _ in range(2):              # edge 2's feedback rise is the dropped first status
        await to_falling(dut)

    async def follow(state, pattern, label):
        """Strobes of forced statuses against filter_reference, sample by sample; returns the state and flags."""
        locks = []
        for index, reported in enumerate(pattern):
            early, _, near = detector_status(reported)
            lock_before = int(dut.lock.value)
            plant.forced = reported
            await to_falling(dut)
            seen = (int(dut.loop_filter.gear.value), dut.loop_filter.integral.value.to_signed(),
                    dut.loop_filter.proportional.value.to_signed())
            state = filter_reference(state, early, lock_before, near)
            assert seen == state[:3], f"{label} sample {index} {reported}: logic {seen}, reference {state[:3]}"
            locks.append(int(dut.lock.value))
        return state, locks

    # before lock: a hit, then misses with sign changes, down to the acquisition floor
    state, _ = await follow((0, 0, 0, None), [(1, 1)], "acquisition")
    assert state[1] == 3 << (FRAC - 2) and state[2] == 3 << FRAC, "first gear is not Kp 3 LSB, Ki Kp/4"
    state, _ = await follow(state, [(0, 0), (1, 0), (0, 0)], "acquisition")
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
    # Near misses at gears 0 and 1 are below the near gear and leave them.
    pattern = [(1, 1), (1, 1), (1, 1, 0), (0, 1), (0, 1, 0), (1, 1), (0, 1), (1, 1), (0, 1), (1, 1), (1, 1)]
    state, locks = await follow((0, integral, 0, None), pattern, "tracking")
    assert locks[:2] == [0, 1] and all(locks[1:]), f"lock flag {locks}"
    assert state[0] == TRACK_GEAR, "tracking floor not reached"

    # A near miss at the floor goes to the near gear at once, and a run of equal signs keeps it there.
    # A near miss at the near gear with a sign change still halves the gains, and one above it raises them.
    state, locks = await follow(state, [(1, 1, 0)], "near miss")
    assert state[0] == NEAR_GEAR, f"gear {state[0]} after a near miss at the tracking floor"
    pattern = [(1, 1), (1, 1), (0, 1, 0), (1, 1), (0, 1, 0), (1, 1), (0, 1), (1, 1), (0, 1), (1, 1)]
    state, more = await follow(state, pattern, "after the near miss")
    assert all(locks + more), "lock flag dropped"
    assert state[0] == TRACK_GEAR, "sign changes did not bring the gear back to the tracking floor"
    assert abs(state[2]) == (KP_FIRST << FRAC) >> TRACK_GEAR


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
async def estimate_outside_every_band(dut):
    """A ring far too slow for N = 12 in every band, on the stand-in table: one count, the range moved
    band by band up to 7 without a second count, then cal_fail and a frozen loop."""
    plant = await bring_up(dut, n=12, band=4, coarse=51, fine=2048, speed=0.2)
    failed = await run_until(dut, lambda: int(dut.cal_fail.value) == 1, 80)
    rows = plant.log
    dut._log.info("run %s", "".join(str(row["run"]) for row in rows))
    dut._log.info("rep_en %s", "".join(str(row["rep_en"]) for row in rows))
    dut._log.info("rep_band %s", "".join(str(row["rep_band"]) for row in rows))
    assert failed, "cal_fail never rose"
    counted = [row["rep_band"] for row in rows if row["rep_en"]]
    assert counted == [4] * 6, f"replicas counted in bands {counted}, expected one count in band 4"
    estimate_rows = [row for row in rows if row["state"] == STATE_ESTIMATE]
    assert [row["rep_band"] for row in estimate_rows][-4:] == [4, 5, 6, 7], "range not moved band by band"
    codes = (int(dut.band.value), int(dut.coarse.value), int(dut.fine.value))
    for _ in range(30):
        await next_edge(dut)
        assert int(dut.cal_fail.value) == 1 and int(dut.rep_en.value) == 0 and int(dut.run.value) == 1
        assert (int(dut.band.value), int(dut.coarse.value), int(dut.fine.value)) == codes
        assert int(dut.lock.value) == 0


@cocotb.test()
async def calibration_fails_for_one_ratio(dut):
    """A ring at 0.4 of its speed reaches 553 MHz at most: after the cold start no band holds N = 24, so
    cal_fail rises and nothing locks. N = 20 then locks, and a write of 24 is refused with the loop kept
    on 20."""
    plant, _ = await bring_up_cold(dut, n=24, speed=0.4)
    misses = []
    tables = dut_tables(dut)
    held = [n for n in range(12, 25) if tables["band_table"][n][1]]
    if held != [n for n in range(12, 25) if ideal_band(n, 0.4)[1]] or 24 in held or 20 not in held:
        misses.append(f"table holds N {held}")
    codes = (int(dut.band.value), int(dut.coarse.value), int(dut.fine.value))
    for index in range(60):
        await next_edge(dut)
        seen = (int(dut.cal_fail.value), int(dut.lock.value), int(dut.rep_en.value), int(dut.run.value))
        if seen != (1, 0, 0, 1) or (int(dut.band.value), int(dut.coarse.value), int(dut.fine.value)) != codes:
            misses.append(f"edge {index} after the cold start: cal_fail, lock, rep_en, run {seen}")
            break

    # a ratio that a band holds
    first = await change_ratio(dut, plant, 20)
    for _ in range(30):
        await next_edge(dut)
    locks = [row["lock"] for row in plant.log[first:first + 30]]
    if 1 not in locks or locks.index(1) != 11 or not all(locks[11:]) or int(dut.cal_fail.value):
        misses.append(f"N 20: lock by edge {locks}, cal_fail {int(dut.cal_fail.value)}")

    # refused: the loop stays on 20, locked, with no estimate
    state = (int(dut.n.value), int(dut.band.value))
    await to_falling(dut)
    post_write(dut, ADDR_N, 24)
    for index in range(30):
        await next_edge(dut)
        seen = (int(dut.cal_fail.value), int(dut.lock.value), int(dut.rep_en.value), int(dut.run.value))
        if index > 0 and (seen != (1, 1, 0, 1) or (int(dut.n.value), int(dut.band.value)) != state):
            misses.append(f"edge {index} after writing 24: cal_fail, lock, rep_en, run {seen}")
            break
    if await read_register(dut, ADDR_N) != 24:
        misses.append("the register does not read back the refused ratio")
    status = await read_register(dut, ADDR_STATUS)
    if status & 3 != 3:
        misses.append(f"status {status:08b} does not show lock and cal_fail")
    await write_register(dut, ADDR_N, 20)
    await next_edge(dut)
    if int(dut.cal_fail.value) or not int(dut.lock.value):
        misses.append("writing the old ratio back did not clear cal_fail")
    assert not misses, "; ".join(misses)


# cold start

def tenths_of(read):
    cnt, ph = read
    return 10 * cnt + calibration_phase(ph)


def calibration_phase(ph):
    from model.fea import decode_phase
    return decode_phase(ph) - (0 if ph & 1 else 10)


def span_count(reads):
    """Tenths over consecutive (cnt, ph) reads, summed as the logic does."""
    positions = [tenths_of(read) for read in reads]
    return sum((b - a) % 10240 for a, b in zip(positions, positions[1:]))


def cold_start_reference(plant, begin):
    """Band data and band table from the counter reads that the logic saw, through model/calibration.py.

    The window of band b and setting w has its codes set at edge begin + 260 b + 65 w, and the logic
    reads the instants from one to 65 edges later.
    """
    rows = {row["edge"]: row for row in plant.log}
    counts = []
    for band in range(8):
        windows = []
        for window in range(4):
            first = begin + 260 * band + 65 * window + 1
            windows.append(span_count([rows[first + i]["main"] for i in range(65)]))
        first = begin + 260 * band + 1
        low = span_count([rows[first + i]["replicas"][0] for i in range(65)])
        high = span_count([rows[first + i]["replicas"][1] for i in range(65)])
        counts.append((*windows, low, high))
    tables = {name: [] for name in ("k_low", "k_high", "cf_ratio", "bow")}
    for zero, mid, full, fine_zero, low, high in counts:
        for name, value in calibration.band_counts(zero, mid, full, fine_zero, low, high).items():
            tables[name].append(value)
    zeros = [c[0] for c in counts]
    fulls = [c[2] for c in counts]
    tables.update(calibration.adjacent_ratios(zeros, fulls))
    tables["zero"], tables["full"] = zeros, fulls
    tables["band_table"] = {n: (band, int(holds)) for n, (band, holds) in calibration.band_table(zeros, fulls).items()}
    return tables


def ideal_band(n, speed=1.0):
    """Band of the largest margin on the plant's own periods, and whether it holds n x 25 MHz."""
    from plant import SPAN, shortest_period_ns
    target = REF_NS / n

    def margin(band):
        fast = shortest_period_ns(band) / speed
        return min(target / fast - 1, 1 - target / (fast * SPAN))
    best = max(range(8), key=margin)
    return best, margin(best) > 0


@cocotb.test()
async def cold_start_fills_band_table(dut):
    """Cold start against model/calibration.py from the reads the logic saw, and against the plant.

    N = 18 (450 MHz) lies inside bands 2 and 3 of the plant, so the table must take the band of the
    larger margin. Replica L runs 2% slow and H 3% fast, which kL and kH must take out.
    """
    plant, length = await bring_up_cold(dut, n=18, replica_mismatch=(1.02, 0.97))
    dut._log.info("cold start: %d reference cycles from the first edge after reset to edge 0 of the relock", length)
    begin = next(row["edge"] for row in plant.log if row["state"] == STATE_CALIBRATE)
    seen = dut_tables(dut)
    expect = cold_start_reference(plant, begin)
    misses = [f"{name}: logic {seen[name]}, reference {expect[name]}" for name in expect if seen[name] != expect[name]]

    # against the plant's own periods
    for band in range(8):
        if abs(seen["k_low"][band] / 2 ** 14 - 1.02) > 0.002 or abs(seen["k_high"][band] / 2 ** 14 - 0.97) > 0.002:
            misses.append(f"band {band}: kL {seen['k_low'][band]}, kH {seen['k_high'][band]} miss the replica offsets")
        if abs(seen["cf_ratio"][band] / 64 - 2.2) > 0.1 or abs(seen["bow"][band]) > 20:
            misses.append(f"band {band}: step ratio {seen['cf_ratio'][band]}, bow {seen['bow'][band]} on a straight band")
    for n in range(12, 25):
        if seen["band_table"][n] != (*ideal_band(n)[:1], 1):
            misses.append(f"N {n}: table {seen['band_table'][n]}, plant {ideal_band(n)}")
    both = [band for band in range(8) if calibration.margin(18, seen["zero"][band], seen["full"][band]) > 0]
    if both != [2, 3] or seen["band_table"][18][0] != 3:
        misses.append(f"N 18 held by bands {both}, table {seen['band_table'][18]}: not the overlap case")
    if length != calibration.cold_start_cycles():
        misses.append(f"cold start took {length} cycles, the reference says {calibration.cold_start_cycles()}")

    # then the relock on N = 18 from the table
    for _ in range(40):
        await next_edge(dut)
    rows = [row for row in plant.log if row["edge"] >= begin + length]
    locks = [row["lock"] for row in rows[:40]]
    if 1 not in locks or locks.index(1) != 11 or not all(locks[11:]):
        misses.append(f"relock after the cold start: lock by edge {locks}")
    if rows[8]["band"] != 3:
        misses.append(f"relock in band {rows[8]['band']}")
    assert not misses, "; ".join(misses)


# registers

FIELDS = (   # address, name, reset value, lowest, highest, where the field goes
    (ADDR_N, "N", 24, 12, 24, None),
    (ADDR_M, "M", 8, 1, 15, "lock_m"),
    (ADDR_K, "K", 2, 1, 7, "lock_flag.k"),
    (ADDR_L, "L", 4, 1, 7, "lock_flag.l"),
    (ADDR_KP, "first-gear Kp", 3, 1, 7, "loop_filter.kp_first"),
    (ADDR_GEAR, "tracking gear", 5, 1, 7, "loop_filter.track_gear"),
    (ADDR_PARK, "park", 0, 0, 1, None),
)


def signal(dut, path):
    for name in path.split("."):
        dut = getattr(dut, name)
    return int(dut.value)


@cocotb.test()
async def registers_in_and_out_of_range(dut):
    """Every field: reset value, both ends taken, both neighbours outside refused with the old value kept
    and reg_error set, then cleared by a write of 1 to its status bit.

    The plant drives no replica counts, so the estimates of the N writes find no band and the loop is left
    frozen with the ring side held. The ring-domain copies of K, L and the gains then follow their fields
    an edge later, which the read-back gives them.
    """
    await bring_up_manual(dut, n=24)
    misses = []

    async def error_bit():
        return (await read_register(dut, ADDR_STATUS) >> 2) & 1

    for address, name, reset, lowest, highest, target in FIELDS:
        if await read_register(dut, address) != reset:
            misses.append(f"{name}: reset value {await read_register(dut, address)}, expected {reset}")
        refused = [value for value in (lowest - 1, highest + 1, 255) if 0 <= value <= 255]
        for value in (lowest, highest) if address != ADDR_PARK else ():
            await write_register(dut, address, value)
            seen = await read_register(dut, address)
            if seen != value or int(dut.reg_error.value) or (target and signal(dut, target) != value):
                misses.append(f"{name}: write of {value} read {seen}, reg_error {int(dut.reg_error.value)}")
        kept = await read_register(dut, address)
        for value in refused:
            await write_register(dut, address, value)
            seen = await read_register(dut, address)
            if seen != kept or not int(dut.reg_error.value) or not await error_bit():
                misses.append(f"{name}: out-of-range {value} read {seen}, reg_error {int(dut.reg_error.value)}")
            await write_register(dut, ADDR_STATUS, 0)
            if not int(dut.reg_error.value):
                misses.append(f"{name}: reg_error cleared by a write of 0")
            await write_register(dut, ADDR_STATUS, 4)
            if int(dut.reg_error.value):
                misses.append(f"{name}: reg_error not cleared")
        if target and signal(dut, target) != kept:
            misses.append(f"{name}: {target} {signal(dut, target)} after refused writes, kept {kept}")
        if address == ADDR_N:
            await settle_to_track(dut)
            assert int(dut.ring_clear.value) == 1, "ring side not held after the N writes"
    assert int(dut.registers.park.value) == 0, "left parked"
    assert not misses, "; ".join(misses)


# park and wake

RING_COPIES = ((ADDR_K, "lock_flag.k"), (ADDR_L, "lock_flag.l"), (ADDR_KP, "loop_filter.kp_first"),
               (ADDR_GEAR, "loop_filter.track_gear"))


def ring_copies(dut):
    return [signal(dut, path) for _, path in RING_COPIES]


@cocotb.test()
async def lock_filter_from_registers(dut):
    """K = 3, L = 2, first-gear Kp 5 and tracking gear 3 written in lock act only from the next sync.

    Until the sync the flag survives three misses (L = 4), and the gains keep first-gear Kp 3 with the
    tracking floor at gear 5, each miss taking them to the near gear. After it three hits set the flag,
    two misses clear it, and the gains are Kp 5 down to gear 3.
    """
    plant = await bring_up_manual(dut, n=16)
    for _ in range(2):              # edge 2's feedback rise is the dropped first status
        await to_falling(dut)
    for index in range(10):
        plant.forced = (index & 1, 1)
        await to_falling(dut)
    assert int(dut.lock.value) == 1 and int(dut.loop_filter.gear.value) == TRACK_GEAR, "not locked at gear 5"

    written = (3, 2, 5, 3)
    for (address, _), value in zip(RING_COPIES, written):
        await write_register(dut, address, value)
    misses = []
    for (address, _), value in zip(RING_COPIES, written):
        if await read_register(dut, address) != value:
            misses.append(f"register {address} does not read back {value}")

    # the old settings while the loop runs, each miss also a near miss
    filt = dut.loop_filter
    await to_falling(dut)
    state = (int(filt.gear.value), filt.integral.value.to_signed(), filt.proportional.value.to_signed(),
             int(filt.last_early.value))
    pattern = [0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 1]
    for index, window in enumerate(pattern):
        plant.forced = (index & 1, window)
        await to_falling(dut)
        state = filter_reference(state, index & 1, 1, window)
        seen = (int(dut.lock.value), int(dut.run.value), ring_copies(dut), int(filt.gear.value),
                filt.integral.value.to_signed(), filt.proportional.value.to_signed())
        if seen != (1, 1, [2, 4, 3, 5], *state[:3]):
            misses.append(f"status {index} before the sync: lock, run, copies, gear, integral, proportional {seen}, "
                          f"reference gains {state[:3]}")
    if state[0] != TRACK_GEAR:
        misses.append(f"gear {state[0]} at the end of the hits, not the old tracking gear")
    assert not misses, "; ".join(misses)

    # a sync, after which the new settings hold
    plant.forced = (0, 0)
    assert await run_until(dut, lambda: int(dut.run.value) == 0, 12), "no sync"
    plant.forced = (1, 1)
    restarts = len(plant.restarts)
    while len(plant.restarts) == restarts:
        await to_falling(dut)
    if ring_copies(dut) != list(written):
        misses.append(f"copies {ring_copies(dut)} after the sync")
    seen = []
    for _ in range(3):
        await to_falling(dut)
        seen.append(int(dut.lock.value))
    if seen != [0, 0, 1]:
        misses.append(f"lock {seen} on three hits after the sync")
    pattern = [0, 0, 1, 1, 1, 0, 1, 0, 1, 0, 0]
    expect = [1, 0, 0, 0, 1, 1, 1, 1, 1, 1, 0]
    seen, gears = [], []
    for index, window in enumerate(pattern):
        plant.forced = (index & 1, window)
        await to_falling(dut)
        seen.append(int(dut.lock.value))
        gears.append(int(dut.loop_filter.gear.value))
    if seen != expect:
        misses.append(f"lock {seen}, expected {expect}")
    if max(gears) != 3:
        misses.append(f"gears {gears}, the tracking floor is 3")
    if abs(dut.loop_filter.proportional.value.to_signed()) != (5 << FRAC) >> gears[-1]:
        misses.append("proportional gain is not Kp 5 at its gear")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def settings_wait_for_relock(dut):
    """K = 7, L = 1, first-gear Kp 4 and tracking gear 4 written in lock at N = 24 act only from the
    relock to N = 23: the flag is held with Kp 3 at gear 5 until then, and after it is seen at edge 16."""
    plant = await bring_up(dut, n=24, band=4)
    assert await run_until(dut, lambda: int(dut.lock.value) == 1, 25), "no first lock"
    for _ in range(10):
        await next_edge(dut)
    written = (7, 1, 4, 4)
    for (address, _), value in zip(RING_COPIES, written):
        await write_register(dut, address, value)

    misses = []
    filt = dut.loop_filter
    for index in range(20):
        await next_edge(dut)
        state = (int(dut.lock.value), int(dut.run.value), ring_copies(dut))
        if state != (1, 1, [2, 4, 3, 5]):
            misses.append(f"edge {index} after the writes: lock, run, copies {state}")
        if abs(filt.proportional.value.to_signed()) != (KP_FIRST << FRAC) >> int(filt.gear.value):
            misses.append(f"edge {index} after the writes: Kp {filt.proportional.value.to_signed()}")
    if int(filt.gear.value) != TRACK_GEAR:
        misses.append(f"gear {int(filt.gear.value)} before the relock")

    first = await change_ratio(dut, plant, 23)
    gears = []
    for _ in range(40):
        await next_edge(dut)
        gears.append(int(filt.gear.value))
    rows = plant.log[first:first + 40]
    locks = [row["lock"] for row in rows]
    dut._log.info("relock with K = 7: lock by edge %s, gears %s", "".join(map(str, locks)), gears)
    if [row["run"] for row in rows[:12]] != [1] * 7 + [0] + [1] * 4:
        misses.append(f"not the relock sequence: run {[row['run'] for row in rows[:12]]}")
    if ring_copies(dut) != list(written):
        misses.append(f"copies {ring_copies(dut)} after the relock")
    if 1 not in locks[1:] or locks.index(1, 1) != 16 or not all(locks[16:]):
        misses.append(f"lock by edge {locks}, K = 7 sets it on the strobe after edge 15")
    if max(gears) != 4 or gears[-1] != 4:
        misses.append(f"gears {gears}, the tracking floor is 4")
    if abs(filt.proportional.value.to_signed()) != (4 << FRAC) >> gears[-1]:
        misses.append(f"Kp {filt.proportional.value.to_signed()} is not 4 at gear {gears[-1]}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def park_and_wake(dut):
    """Park stops the ring through run, holds it with the replicas off and the flag down. A wake runs the
    relock sequence from edge 0, on a ratio written while parked and then on the same ratio."""
    plant, _ = await bring_up_cold(dut, n=24)
    assert await run_until(dut, lambda: int(dut.lock.value) == 1, 25), "no first lock"
    for _ in range(10):
        await next_edge(dut)
    misses = []
    for wake_ratio in (12, 12):
        await to_falling(dut)
        post_write(dut, ADDR_PARK, 1)
        parked_at = plant.edge
        for _ in range(3):
            await next_edge(dut)
        if int(dut.run.value) or int(dut.lock.value) or int(dut.state.value) != STATE_PARK:
            misses.append(f"park: run {int(dut.run.value)}, lock {int(dut.lock.value)}, state {int(dut.state.value)}")
        if wake_ratio != plant.n:
            await write_register(dut, ADDR_N, wake_ratio)
            plant.n = wake_ratio
        for _ in range(20):
            await next_edge(dut)
        held = plant.log[parked_at + 2:]
        if any(row["run"] or row["rep_en"] or row["lock_now"] or row["running"] for row in held):
            misses.append("ring, replicas or flag not held while parked")
        if len({(row["band"], row["out_coarse"], row["out_fine"]) for row in held}) != 1:
            misses.append("codes moved while parked")
        if int((await read_register(dut, ADDR_STATUS)) >> 6) != 3:
            misses.append("status does not read parked")

        first = await wake_write(dut, plant)
        for _ in range(30):
            await next_edge(dut)
        rows = plant.log[first:first + 30]
        runs = [row["run"] for row in rows]
        locks = [row["lock"] for row in rows]
        dut._log.info("wake to N %d: rep_en %s, run %s, lock %s", wake_ratio,
                      "".join(str(row["rep_en"]) for row in rows[:12]), "".join(map(str, runs[:12])),
                      "".join(map(str, locks)))
        if [row["rep_en"] for row in rows[:12]] != [1] * 6 + [0] * 6:
            misses.append(f"wake to {wake_ratio}: replicas {[row['rep_en'] for row in rows[:12]]}")
        if runs[:12] != [0] * 8 + [1] * 4:
            misses.append(f"wake to {wake_ratio}: run {runs[:12]}")
        if 1 not in locks or locks.index(1) != 11 or not all(locks[11:]):
            misses.append(f"wake to {wake_ratio}: lock by edge {locks}")
        if rows[8]["band"] != ideal_band(wake_ratio)[0]:
            misses.append(f"wake to {wake_ratio}: band {rows[8]['band']}")
    assert not misses, "; ".join(misses)


async def wake_write(dut, plant):
    """Clear park just after the plant's step, so the next rising edge, which takes it, is edge 0."""
    await RisingEdge(dut.clk_ref)
    await Timer(30, unit="ns")
    post_write(dut, ADDR_PARK, 0)
    return plant.edge


# re-centring swap in lock

@cocotb.test()
async def swap_in_lock(dut):
    """A coarse/fine swap in lock leaves the gear alone: the gains stay at the tracking gear through the swap
    and after it, and only a near miss raises them."""
    plant = await bring_up_manual(dut, n=16, coarse=51, fine=55 * 64 + 10)
    for _ in range(2):              # edge 2's feedback rise is the dropped first status
        await to_falling(dut)
    filt = dut.loop_filter

    async def status(early, near=1):
        plant.forced = (early, 1, near)
        await to_falling(dut)
        return (int(filt.gear.value), filt.integral.value.to_signed(), filt.proportional.value.to_signed(),
                filt.offset.value.to_signed())

    # lock, then sign changes down to the tracking gear
    for index in range(12):
        seen = await status(index & 1)
    assert int(dut.lock.value) == 1 and seen[0] == TRACK_GEAR, f"not locked at the tracking gear: {seen}"
    assert seen[3] == 0, "swap before the push"

    # early until the fine level passes the top
    for count in range(200):
        last = seen
        before = (int(filt.coarse.value), int(filt.direct_fine.value))
        seen = await status(1)
        if seen[3] != last[3]:
            break
    assert seen[3] == 1, "no swap up within 200 strobes"
    kp_track = (KP_FIRST << FRAC) >> TRACK_GEAR
    assert seen[0] == TRACK_GEAR and abs(seen[2]) == kp_track, f"gear {seen[0]}, Kp {seen[2]} on the swap's strobe"
    after = (int(filt.coarse.value), int(filt.direct_fine.value))
    assert after[0] == before[0] + 1, f"coarse {before[0]} to {after[0]}"
    drop = (before[1] - after[1]) / 64
    assert 1.9 < drop < 2.2, f"fine word fell by {drop:.2f} codes, the step ratio 2.2 less one integral step"

    # tracking gains after the swap, then a near miss
    misses = []
    for index in range(21):
        early = index & 1
        near = int(index < 20)
        last = seen
        seen = await status(early, near)
        gear = TRACK_GEAR if near else NEAR_GEAR
        kp = (KP_FIRST << FRAC) >> gear
        step = seen[1] - last[1]
        if seen[3] != last[3]:
            continue
        if seen[0] != gear or abs(seen[2]) != kp or abs(step) != kp >> 2 or (step > 0) != bool(early):
            misses.append(f"strobe {index} after the swap: gear {seen[0]}, Kp {seen[2]}, integral step {step}, "
                          f"expected gear {gear}, Kp {kp}")
    assert int(dut.lock.value) == 1, "lock lost"
    assert not misses, "; ".join(misses)


# frequency step in tracking

STEP_STROBES = 200            # strobes watched after each step
STEP_PEAK_NS = 0.2            # phase error allowed after a step, well inside the lock window of 0.5 ns


@cocotb.test()
async def frequency_step_in_tracking(dut):
    """N = 24 locked at the tracking floor on the plant, then the ring slowed by one fine LSB and, once
    settled, sped up by one fine LSB again. On each step the first near miss raises the gear to the near
    gear, the flag stays set, the error turns back into the near window and the gear is back at the floor
    by the end. Without the rise the error would run well outside the lock window before the integral
    caught up at the tracking gains.
    """
    plant = await bring_up(dut, n=24, band=4)
    assert await run_until(dut, lambda: int(dut.lock.value) == 1, 25), "no first lock"
    for _ in range(60):
        await next_edge(dut)
    misses = []
    for direction, label in ((1, "slower"), (-1, "faster")):
        settled = plant.log[-20:]
        if any(row["gear"] != TRACK_GEAR or not row["lock"] or not row["in_near"] for row in settled):
            misses.append(f"{label}: not settled at the tracking floor before the step")

        # one fine LSB of period at the latched codes
        band, coarse, fine = plant.latched
        share = FINE_STEP * shortest_period_ns(band) / period_ns(band, coarse, fine)
        plant.speed /= 1 + direction * share
        first = plant.edge
        for _ in range(STEP_STROBES):
            await next_edge(dut)
        rows = plant.log[first:first + STEP_STROBES]

        # a sync leaves edges with no feedback edge nearby, which the peak skips and the checks report
        errors = [row["error_ns"] for row in rows]
        peak = max((error for error in errors if error is not None), key=abs)
        near_misses = [index for index, row in enumerate(rows) if not row["in_near"]]
        dut._log.info("ring %s by %.3f%%: peak error %.0f ps at strobe %d, near misses on strobes %s",
                      label, 100 * share, 1000 * peak, errors.index(peak), near_misses)
        if None in errors:
            misses.append(f"{label}: no feedback edge near the reference edge on strobe {errors.index(None)}")
        if not near_misses or rows[near_misses[0]]["gear"] != NEAR_GEAR:
            misses.append(f"{label}: gear not raised on the first near miss {near_misses[:1]}")
        if not all(row["lock"] and row["lock_now"] for row in rows):
            misses.append(f"{label}: lock flag dropped")
        # a slower ring puts fb late, so the error is negative
        if (peak < 0) != (direction > 0) or abs(peak) > STEP_PEAK_NS:
            misses.append(f"{label}: peak error {1000 * peak:.0f} ps")
        if not near_misses or not all(row["in_near"] for row in rows[near_misses[-1] + 1:]) \
                or near_misses[-1] > 40:
            misses.append(f"{label}: error not back inside the near window for good, near misses {near_misses}")
        if rows[-1]["gear"] != TRACK_GEAR:
            misses.append(f"{label}: gear {rows[-1]['gear']} at the end, not the tracking floor")
    assert not misses, "; ".join(misses)


# temperature ramp

PERIOD_PER_KELVIN = 0.001     # ring and replica periods grow by 0.1% a kelvin from the cold start at 25 C


def speed_at(celsius):
    return 1 / (1 + PERIOD_PER_KELVIN * (celsius - 25))


@cocotb.test()
async def temperature_ramp_band_steps(dut):
    """N = 18 after a cold start at 25 C, then -40 C, then a ramp to 125 C over 3,000 cycles and 300 held.

    At -40 C band 3 of the table no longer reaches 450 MHz, and the estimate moves its counts to band 2
    without a second count. On the way up the coarse code reaches 0 in band 2 near 32 C and the loop
    steps to band 3. The tracking gear is set to 2 so that the integral can follow a ramp that a
    simulation can afford.
    """
    plant, length = await bring_up_cold(dut, n=18)
    assert await run_until(dut, lambda: int(dut.lock.value) == 1, 25), "no first lock"
    await write_register(dut, ADDR_GEAR, 2)
    for _ in range(20):
        await next_edge(dut)
    start = plant.edge
    ramp = 3000
    temperatures = []

    for index in range(60 + ramp + 300):
        celsius = -40.0 if index < 60 else min(125.0, -40.0 + 165.0 * (index - 60) / ramp)
        plant.speed = speed_at(celsius)
        temperatures.append(celsius)
        await next_edge(dut)
    rows = plant.log[start:]

    # estimates and band steps
    events = []
    for previous, row in zip(rows, rows[1:]):
        if row["state"] == STATE_ESTIMATE and previous["state"] != STATE_ESTIMATE:
            events.append(dict(edge=row["edge"], celsius=temperatures[min(row["edge"] - start, len(temperatures) - 1)],
                               band=previous["band"], first=row["rep_band"], rows=[]))
        if events and row["state"] == STATE_ESTIMATE:
            events[-1]["rows"].append(row["rep_band"])
    for event in events:
        dut._log.info("estimate at %.1f C from band %d: bands %s", event["celsius"], event["band"],
                      sorted(set(event["rows"]), key=event["rows"].index))
    moved = [e for e in events if e["first"] == e["band"] and len(set(e["rows"])) > 1]
    stepped = [e for e in events if e["first"] == e["band"] + 1]
    locks = [row["lock"] for row in rows]
    misses = []
    if not any(e["band"] == 3 and 2 in e["rows"] for e in moved):
        misses.append("no estimate moved its counts from band 3 to band 2 at -40 C")
    if not any(e["band"] == 2 for e in stepped):
        misses.append("no step from band 2 to 3 when the coarse code reached 0")
    if any(row["cal_fail"] for row in rows):
        misses.append("cal_fail raised")
    if rows[-1]["band"] != 3 or int(dut.calibration.band_table[18].value) != 3:
        misses.append(f"at 125 C in band {rows[-1]['band']}, table {int(dut.calibration.band_table[18].value)}")
    if not all(locks[-100:]):
        misses.append("not locked over the last 100 cycles at 125 C")
    dut._log.info("locked on %d of %d cycles", sum(locks), len(locks))
    assert not misses, "; ".join(misses)


# the estimate's word over the restart

WORD_PATH = ("word_coarse", "word_fine", "band", "coarse", "fine")


def word_snapshot(dut, plant):
    return dict(word=(int(dut.word_coarse.value), int(dut.word_fine.value)),
                estimate=(int(dut.estimator.coarse.value), int(dut.estimator.fine.value)),
                bank=(int(dut.band.value), int(dut.coarse.value), int(dut.fine.value)),
                rep_band=int(dut.rep_band.value), state=int(dut.state.value), step=int(dut.step.value),
                running=plant.running)


async def sample_word(dut, plant, samples, count):
    """Word and bank 1 ns before each rising reference edge and once the edge has settled."""
    for _ in range(count):
        await FallingEdge(dut.clk_ref)
        await Timer(round(REF_NS / 2) - 1, unit="ns")
        before = word_snapshot(dut, plant)
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        samples.append(dict(time_ns=get_sim_time("ns"), before=before, after=word_snapshot(dut, plant)))


async def watch_word(dut, name, changes, count):
    """Changes of one signal on the word's path, zero-width glitches included, with their times."""
    handle = getattr(dut, name)
    for _ in range(count):
        await handle.value_change
        changes.append((get_sim_time("ns"), name, str(handle.value)))


def word_hold_misses(samples, changes, clock, plant):
    """Each estimate's word and band against the rule: the estimator's output and the estimate's band from
    the edge of its division, held to the next division, with nothing on the word's path moving from that
    edge to the first sdm_clk edge after the restart. Returns the misses and (division edge, edges from
    edge 0, word) of each estimate."""
    misses, estimates = [], []
    if not changes:
        misses.append("no change logged on the word's path")
    starts = [i for i in range(1, len(samples)) if samples[i]["after"]["state"] == STATE_ESTIMATE
              and samples[i - 1]["after"]["state"] != STATE_ESTIMATE]
    divides = [i for i, row in enumerate(samples) if row["after"]["state"] == STATE_ESTIMATE and row["after"]["step"] == 7]
    for number, divide in enumerate(divides):
        end = divides[number + 1] if number + 1 < len(divides) else len(samples)
        at = samples[divide]
        held = at["after"]["word"]
        band = at["after"]["rep_band"]
        label = f"division at {at['time_ns']:.0f} ns"
        begun = [divide - start for start in starts if start <= divide]
        estimates.append((divide, begun[-1] if begun else None, held))
        if at["after"]["running"]:
            misses.append(f"{label}: ring running at the division")
        if at["after"]["bank"] != (band, held[0], held[1] >> 6):
            misses.append(f"{label}: bank {at['after']['bank']} while stopped, band {band}, word {held}")

        # from the division to the next
        for index in range(divide, end):
            sides = [("after", samples[index]["after"])]
            if index + 1 < len(samples):
                sides.append(("before next", samples[index + 1]["before"]))
            moved = [(side, seen["word"], seen["estimate"], seen["bank"][0]) for side, seen in sides
                     if (seen["word"], seen["estimate"], seen["bank"][0]) != (held, held, band)]
            if moved:
                misses.append(f"{label}: word {held} in band {band}, then at edge {index - divide} "
                              f"(word, estimator, band) {moved}")
                break

        # both sides of the restarting edge, and every change up to the first sdm_clk edge
        restart = divide + 1
        if restart >= len(samples):
            misses.append(f"{label}: no restarting edge sampled")
            continue
        when = samples[restart]["time_ns"]
        ring_start = [index for index, time in enumerate(plant.restarts) if abs(time - when) < 1e-3]
        if not ring_start:
            misses.append(f"{label}: the ring did not restart on the next edge")
            continue
        for key in ("word", "bank"):
            if samples[restart]["before"][key] != samples[restart]["after"][key]:
                misses.append(f"{label}: {key} {samples[restart]['before'][key]} before the restarting edge, "
                              f"{samples[restart]['after'][key]} after it")
        latches = [row for row in plant.latches if row[1] == ring_start[0]]
        if not latches or (latches[0][4], latches[0][5]) != (held[0], held[1] >> 6):
            misses.append(f"{label}: first latch {latches[0][4:6] if latches else None}, word {held}")
        # The modulator starts on the first sdm_clk edge, which may be a falling one.
        first = min((time for time, _, _ in clock if time > when), default=None)
        if first is None:
            misses.append(f"{label}: no sdm_clk edge after the restart")
            continue
        moved = [change for change in changes if at["time_ns"] + 1e-6 < change[0] < first - 1e-6]
        if moved:
            misses.append(f"{label}: changes on the word's path before the first sdm_clk edge {moved}")
    return misses, estimates


@cocotb.test()
async def estimate_word_held_over_restart(dut):
    """The estimate's word from the edge of its division (7, or 8 after a band step) to the next
    division, over the relock of a cold start at N = 18, a relock at -40 C whose counts are moved from
    band 3 to band 2, and a ratio step to N = 20. Word and bank are sampled on both sides of every
    reference edge, and every change on their path, zero-width ones included, is logged from the
    division to the first sdm_clk edge after the restart.
    """
    plant, _ = await bring_up_cold(dut, n=18)
    samples, changes, clock = [], [], []
    for name in WORD_PATH:
        cocotb.start_soon(watch_word(dut, name, changes, 100000))
    cocotb.start_soon(watch_word(dut, "sdm_clk", clock, 100000))
    sampler = cocotb.start_soon(sample_word(dut, plant, samples, 200))
    assert await run_until(dut, lambda: int(dut.lock.value) == 1, 25), "no first lock"
    for _ in range(5):
        await next_edge(dut)
    plant.speed = speed_at(-40.0)
    for _ in range(100):
        await next_edge(dut)
    await change_ratio(dut, plant, 20)
    await sampler

    misses, estimates = word_hold_misses(samples, changes, clock, plant)
    dut._log.info("estimates (division edge, edges from edge 0, word): %s", estimates)
    if len(estimates) != 3 or [row[1] for row in estimates][1:] != [8, 7]:
        misses.append(f"estimates {estimates}, expected the cold start's, one with a band step and one without")
    assert not misses, "; ".join(misses)


# band gap

GAP_SCALE = (1.0, 1.0, 1.0, 1.0, 0.93, 1.0, 1.0, 1.0)
GAP_SLOW = 0.985


def estimates_of(rows):
    """(edge, band the loop was in, first replica band) of each estimate started in rows."""
    return [(row["edge"], previous["band"], row["rep_band"]) for previous, row in zip(rows, rows[1:])
            if row["state"] == STATE_ESTIMATE and previous["state"] != STATE_ESTIMATE]


def log_bands(dut, rows):
    for name in ("band", "rep_band", "state", "lock", "cal_fail"):
        dut._log.info("%-8s %s", name, "".join(str(row[name]) for row in rows))


@cocotb.test()
async def band_step_into_a_gap(dut):
    """N = 23 (575 MHz) in a gap between bands 3 and 4 of a plant whose band 4 runs 7% faster than the
    stand-in band ratio of 1.25 says. The loop locks in band 3 at coarse 0, then the ring slows by 1.5%
    over 300 cycles and band 3 no longer reaches. The coarse-end rule steps to band 4, whose estimate
    finds 575 MHz below its range and would move the counts back to band 3. That return raises
    cal_fail and the loop stays frozen in band 3, where it used to step to and fro for good.
    A new ratio inside band 3 then relocks.
    """
    plant = await bring_up(dut, n=23, band=3, coarse=0, fine=1091, band_scale=GAP_SCALE)
    assert await run_until(dut, lambda: int(dut.lock.value) == 1, 25), "no first lock"
    start = plant.edge
    for index in range(1000):
        plant.speed = 1.0 - (1.0 - GAP_SLOW) * min(1.0, index / 300)
        await next_edge(dut)
    rows = plant.log[start:]
    events = estimates_of(rows)
    dut._log.info("estimates (edge, band, first replica band): %s", events)
    misses = []
    if len(events) != 1 or events[0][1:] != (3, 4):
        log_bands(dut, rows[150:300])
        misses.append(f"estimates {events}, expected one coarse-end step from band 3 to 4")
    else:
        after = [row for row in rows if row["edge"] > events[0][0] + 6]
        if not all(row["cal_fail"] and row["band"] == 3 and row["run"] and not row["rep_en"] for row in after):
            misses.append("not frozen in band 3 with cal_fail after the estimate")
        if len({(row["out_coarse"], row["out_fine"]) for row in after}) != 1:
            misses.append("codes moved while frozen")
    if any(row["cal_fail"] for row in rows if not events or row["edge"] < events[0][0]):
        misses.append("cal_fail before the band step")

    # 550 MHz is inside band 3
    first = await change_ratio(dut, plant, 22)
    for _ in range(30):
        await next_edge(dut)
    rows = plant.log[first:first + 30]
    locks = [row["lock"] for row in rows]
    if 1 not in locks[1:] or locks.index(1, 1) != 11 or not all(locks[11:]) or rows[-1]["cal_fail"] or rows[-1]["band"] != 3:
        misses.append(f"N 22: lock by edge {locks}, cal_fail {rows[-1]['cal_fail']}, band {rows[-1]['band']}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def estimate_back_into_band_left(dut):
    """The same gap, entered by the estimates of a lost window. The ring starts 5.6% slow in band 3 at
    coarse 0: its estimate moves the counts to band 4, whose code is wrong by the band ratio, so the
    window is lost again, and the next estimate, in band 4, would move them back to band 3. That return
    raises cal_fail and the loop stays frozen in band 4.
    """
    plant = await bring_up(dut, n=23, band=3, coarse=0, fine=2048, band_scale=GAP_SCALE, speed=GAP_SLOW)
    for _ in range(300):
        await next_edge(dut)
    rows = plant.log
    events = estimates_of(rows)
    dut._log.info("estimates (edge, band, first replica band): %s", events)
    misses = []
    if [event[1:] for event in events] != [(3, 3), (4, 4)]:
        log_bands(dut, rows[:120])
        misses.append(f"estimates {events}, expected one in band 3 that moves to 4 and one in band 4")
    else:
        if rows[events[0][0] + 8]["band"] != 4:
            misses.append("the first estimate did not restart the ring in band 4")
        after = rows[events[1][0] + 6:]
        if not all(row["cal_fail"] and row["band"] == 4 and row["run"] and not row["rep_en"] for row in after):
            misses.append("not frozen in band 4 with cal_fail after the second estimate")
    if any(row["lock"] for row in rows[5:]):
        misses.append("lock flagged in the gap")
    assert not misses, "; ".join(misses)
