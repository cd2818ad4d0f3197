import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
sys.path.insert(0, BENCHES)
import phasesync  # noqa: E402

VDD = 1.8
STEP = 1e-12
RAMP = 20e-12


def wave_from_edges(t, edges, high_first=False):
    """Square wave with 20 ps ramps whose mid-points are the given edge times."""
    y = np.full(t.shape, VDD if high_first else 0.0)
    level = high_first
    for moment in sorted(edges):
        level = not level
        ramp = np.clip((t - (moment - RAMP / 2)) / RAMP, 0, 1)
        y = y + (ramp * VDD if level else -ramp * VDD)
    return y


MID = (64, 32)
# two short restarts on the mid word, then one whose word moved there 3 ns before its edge
CHANGE = [(MID, MID), (MID, MID), ((63, 31), MID)]


def scenario(skews=(0.0,), fb_late_cycles=0, runt=None, period=2e-9, ratio=12, short=(), codes=None,
             period_errors=None, stops=None):
    """Restarts on 40 ns reference edges; each restart's fb edge moved by its own skew.

    Restarts listed in short are stopped again three cycles after the restart, before any fb edge.
    codes gives each restart's (coarse, fine) word at its run rise and at its edge (the word moves 3 ns
    before the edge); period_errors gives a restart's first ring periods as fractions off the period;
    stops gives the time from a restart edge to the en fall that stops the ring.
    """
    codes = codes or [(MID, MID)] * len(skews)
    period_errors = period_errors or {}
    stops = stops or {}
    t = np.arange(0, 120e-9 * len(skews) + 60e-9, STEP)
    ref, run, en, p0, ck, drv, fb, refm = ([] for _ in range(8))
    words = []
    tap_delay, refm_delay = 0.6e-9, 0.95e-9
    for i, skew in enumerate(skews):
        edge = 45e-9 + 120e-9 * i
        run += [edge - 20e-9, edge + (0.6e-9 + 3 * period if i in short else 50e-9)]
        en += [edge + 0.3e-9, edge + stops.get(i, 51e-9)]
        words += [(edge - 25e-9, codes[i][0]), (edge - 3e-9, codes[i][1])]
        refm += [edge + refm_delay, edge + refm_delay + 1.5e-9]
        tap0 = edge + tap_delay
        last = 0
        errors = period_errors.get(i, ())
        for k in range(int(50e-9 / period)):
            fall = tap0 - 0.2e-9 + k * period + period * sum(errors[:k])
            if fall > edge + stops.get(i, 51e-9):
                break
            p0 += [fall, fall + period / 2]
            drv += [fall + 0.05e-9, fall + 0.05e-9 + period / 2]
            ck += [tap0 + k * period, tap0 + k * period + period / 2]
            last = k
        cycles = ratio + fb_late_cycles
        fb_rise = tap0 + cycles * period + (refm_delay - tap_delay) + skew
        if i not in short:
            fb += [fb_rise - 0.1e-9 - ratio * period / 2, fb_rise]
            assert last > cycles
    for k in range(60):
        ref += [5e-9 + 40e-9 * k, 25e-9 + 40e-9 * k]
    if runt is not None:
        name, moment, width = runt
        target = {"p0": p0, "ck": ck, "drv": drv}[name]
        target += [moment, moment + width]
    columns = {
        "time": t,
        "v(vdd)": np.full(t.shape, VDD),
        "v(ref)": wave_from_edges(t, [x for x in ref if x < t[-1]]),
        "v(run)": wave_from_edges(t, run),
        "v(en)": wave_from_edges(t, en),
        "v(p0)": wave_from_edges(t, p0, high_first=True),
        **{"v(p%d)" % stage: wave_from_edges(t, [x + stage * period / 10 for x in p0], high_first=stage % 2 == 0)
           for stage in range(1, 5)},
        "xdiv.ck": wave_from_edges(t, ck),
        "v(drv)": wave_from_edges(t, drv),
        "v(fb)": wave_from_edges(t, fb, high_first=True),
        "v(ref_m)": wave_from_edges(t, refm),
        "xrm.enm": wave_from_edges(t, [x - 0.3e-9 for x in refm]),
        "xrm.p0m": wave_from_edges(t, [x - 0.3e-9 for x in refm], high_first=True),
        "xrm.ckm": wave_from_edges(t, [x - 0.2e-9 for x in refm]),
    }
    for bit in range(5):
        columns["v(n%d)" % bit] = np.full(t.shape, VDD * ((ratio >> bit) & 1))
    for bank, names in ((0, phasesync.COARSE), (1, phasesync.FINE)):
        for bit, name in enumerate(names):
            level = np.full(t.shape, VDD * ((codes[0][0][bank] >> bit) & 1))
            for moment, word in words:
                level[t >= moment] = VDD * ((word[bank] >> bit) & 1)
            columns[name] = level
    return columns


def write(path, columns):
    names = list(phasesync.COLUMNS)
    table = np.column_stack([columns[n][::5] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, table, fmt="%.9e")


def test_matched_restart_gives_zero_skew_and_exact_count():
    figures = phasesync.analyse(scenario())
    assert abs(figures["restart_skew_ps"]) < 0.5
    assert figures["div_ratio_error"] == 0
    assert figures["restarts"] == 1
    assert figures["half_period_ps"] == pytest.approx(1000, abs=1)
    assert figures["latency_tap_ps"] == pytest.approx(600, abs=1)


def test_skew_sign_follows_a_late_feedback_edge():
    assert phasesync.analyse(scenario(skews=(40e-12,)))["restart_skew_ps"] == pytest.approx(40, abs=0.5)
    assert phasesync.analyse(scenario(skews=(-40e-12,)))["restart_skew_ps"] == pytest.approx(-40, abs=0.5)


@pytest.mark.parametrize("skews", [(20e-12, -55e-12), (-55e-12, 20e-12)])
def test_worst_skew_is_taken_in_either_order(skews):
    assert phasesync.analyse(scenario(skews=skews))["restart_skew_ps"] == pytest.approx(-55, abs=0.5)


def test_one_cycle_late_feedback_is_a_count_error():
    assert phasesync.analyse(scenario(fb_late_cycles=1))["div_ratio_error"] == 1


def test_ratio_is_read_from_the_pins():
    figures = phasesync.analyse(scenario(ratio=24, period=1.5e-9))
    assert figures["div_ratio_error"] == 0


def test_clean_clock_reads_one_hundred_percent():
    assert phasesync.analyse(scenario())["narrowest_pulse_pct"] == pytest.approx(100, abs=1)


@pytest.mark.parametrize("node,key", [("p0", "narrowest_p0_pct"), ("ck", "narrowest_tap_pct"),
                                      ("drv", "narrowest_drv_pct")])
def test_runt_is_found_on_each_node(node, key):
    # a 250 ps runt inside a 1 ns half period, placed in the stopped time after the first run
    figures = phasesync.analyse(scenario(skews=(0.0, 0.0), runt=(node, 120e-9, 0.25e-9)))
    assert figures[key] == pytest.approx(25, abs=1)
    assert figures["narrowest_pulse_pct"] == pytest.approx(25, abs=1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(phasesync.BenchError):
        phasesync.load(str(tmp_path / "phasesync.dat"))


def test_missing_column_fails(tmp_path):
    columns = scenario()
    del columns["v(ref_m)"]
    path = tmp_path / "phasesync.dat"
    names = [n for n in phasesync.COLUMNS if n in columns]
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, np.column_stack([columns[n][::50] for n in names]))
    with pytest.raises(phasesync.BenchError):
        phasesync.load(str(path))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "phasesync.dat"
    write(path, scenario())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(phasesync.BenchError):
        phasesync.load(str(path))


def test_repeated_time_point_is_kept_once_and_a_reversed_one_fails(tmp_path):
    path = tmp_path / "phasesync.dat"
    write(path, scenario(skews=(25e-12,)))
    lines = path.read_text().splitlines()
    lines.insert(200, lines[200])
    path.write_text("\n".join(lines) + "\n")
    assert phasesync.analyse(phasesync.load(str(path)))["restart_skew_ps"] == pytest.approx(25, abs=1)
    lines[300], lines[301] = lines[301], lines[300]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(phasesync.BenchError):
        phasesync.load(str(path))


def test_short_restart_serves_the_pulses_only():
    figures = phasesync.analyse(scenario(skews=(-80e-12, 35e-12), short=(0,)))
    assert figures["restarts"] == 2
    assert figures["feedback_restarts"] == 1
    assert figures["restart_skew_ps"] == pytest.approx(35, abs=0.5)
    assert figures["div_ratio_error"] == 0


def test_only_short_restarts_fail():
    with pytest.raises(phasesync.BenchError):
        phasesync.analyse(scenario(skews=(0.0, 0.0), short=(0, 1)))


def test_feedback_missing_before_the_stop_fails():
    columns = scenario()
    columns["v(fb)"] = np.full(columns["time"].shape, VDD)
    with pytest.raises(phasesync.BenchError):
        phasesync.analyse(columns)


def write_runs(folder, names=phasesync.RUNS):
    lines = ["runs"] + ["%s band 3 coarse 64 fine 16 period 2e-09" % name for name in names]
    (folder / "phasesync_runs.txt").write_text("\n".join(lines) + "\n")


def test_script_prints_figures_and_fails_without_data(tmp_path):
    script = os.path.join(BENCHES, "phasesync.py")
    empty = subprocess.run([sys.executable, script], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                           capture_output=True, text=True)
    assert empty.returncode != 0
    write_runs(tmp_path)
    for name, skew in zip(phasesync.RUNS, (10e-12, 30e-12, -20e-12)):
        write(tmp_path / ("phasesync_%s.dat" % name), scenario(skews=(0.0, 0.0, skew), short=(0, 1), codes=CHANGE))
    done = subprocess.run([sys.executable, script], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    value = [line for line in done.stdout.splitlines() if line.startswith("restart_skew_ps = ")]
    assert value and float(value[0].split("=")[1]) == pytest.approx(30, abs=1)
    code = [line for line in done.stdout.splitlines() if line.startswith("restart_code_pct = ")]
    assert code and float(code[0].split("=")[1]) == pytest.approx(0, abs=0.01)
    (tmp_path / "phasesync_high.dat").unlink()
    missing = subprocess.run([sys.executable, script], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                             capture_output=True, text=True)
    assert missing.returncode != 0


# runs over the codes

def test_run_list_is_read_and_checked(tmp_path):
    write_runs(tmp_path)
    runs = phasesync.read_runs(str(tmp_path / "phasesync_runs.txt"))
    assert runs["mid"] == dict(band=3, coarse=64, fine=16, period=2e-9)
    write_runs(tmp_path, names=("low", "mid"))
    with pytest.raises(phasesync.BenchError):
        phasesync.read_runs(str(tmp_path / "phasesync_runs.txt"))
    (tmp_path / "phasesync_runs.txt").write_text("runs\nlow band 0 coarse 127 fine\n")
    with pytest.raises(phasesync.BenchError):
        phasesync.read_runs(str(tmp_path / "phasesync_runs.txt"))
    (tmp_path / "phasesync_runs.txt").write_text("low band 0 coarse 127 fine 31 period 5e-09\n")
    with pytest.raises(phasesync.BenchError):
        phasesync.read_runs(str(tmp_path / "phasesync_runs.txt"))
    with pytest.raises(phasesync.BenchError):
        phasesync.read_runs(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_over_codes_keeps_sign_in_either_order(order):
    results = {
        "low": phasesync.analyse(scenario(skews=(0.0, 0.0, -45e-12), period=3e-9, short=(0, 1), codes=CHANGE,
                                          period_errors={2: (0.0, -0.002)})),
        "high": phasesync.analyse(scenario(skews=(0.0, 0.0, 30e-12), period=1.2e-9, runt=("drv", 220e-9, 0.3e-9),
                                           short=(0, 1), codes=CHANGE, period_errors={2: (0.0015,)})),
    }
    figures = phasesync.combine({name: results[name] for name in order})
    assert figures["restart_skew_ps"] == pytest.approx(-45, abs=0.5)
    assert figures["high_restart_skew_ps"] == pytest.approx(30, abs=0.5)
    assert figures["narrowest_pulse_pct"] == pytest.approx(50, abs=2)
    assert figures["ring_low_mhz"] == pytest.approx(333.3, rel=0.01)
    assert figures["restarts"] == 6
    assert figures["restart_code_pct"] == pytest.approx(-0.2, abs=0.005)
    assert figures["high_restart_code_pct"] == pytest.approx(0.15, abs=0.005)


def test_each_run_keeps_its_own_half_period():
    # the same 1.2 ns pulse is 80% of the half period of a 3 ns ring and longer than that of a 1.2 ns ring
    slow = phasesync.analyse(scenario(skews=(0.0, 0.0), period=3e-9, runt=("ck", 120e-9, 1.2e-9)))
    fast = phasesync.analyse(scenario(skews=(0.0, 0.0), period=1.2e-9, runt=("ck", 120e-9, 1.2e-9)))
    assert slow["narrowest_tap_pct"] == pytest.approx(80, abs=1)
    assert fast["narrowest_tap_pct"] == pytest.approx(100, abs=1)


def test_restart_on_a_running_ring_fails():
    columns = scenario()
    columns["v(en)"] = np.full(columns["time"].shape, VDD)
    with pytest.raises(phasesync.BenchError):
        phasesync.analyse(columns)


# restart on a word that settled after run rose

def test_restart_on_the_settled_word_matches_the_reference():
    figures = phasesync.analyse(scenario(skews=(0.0, 0.0, 0.0), short=(0, 1), codes=CHANGE))
    assert figures["restart_code_pct"] == pytest.approx(0, abs=0.005)


@pytest.mark.parametrize("error", [0.004, -0.0025])
def test_restart_code_error_keeps_its_sign(error):
    figures = phasesync.analyse(scenario(skews=(0.0, 0.0, 0.0), short=(0, 1), codes=CHANGE,
                                         period_errors={2: (error, error / 2)}))
    assert figures["restart_code_pct"] == pytest.approx(100 * error, abs=0.005)
    assert figures["restart_code_first_pct"] == pytest.approx(100 * error, abs=0.005)


@pytest.mark.parametrize("errors", [(0.002, -0.004), (-0.004, 0.002)])
def test_restart_code_takes_the_worst_period_in_either_order(errors):
    figures = phasesync.analyse(scenario(skews=(0.0, 0.0, 0.0), short=(0, 1), codes=CHANGE,
                                         period_errors={2: errors}))
    assert figures["restart_code_pct"] == pytest.approx(-0.4, abs=0.005)


def test_restart_code_counts_three_periods_and_no_more():
    third = scenario(skews=(0.0, 0.0, 0.0), short=(0, 1), codes=CHANGE, period_errors={2: (0, 0, 0.003)})
    fourth = scenario(skews=(0.0, 0.0, 0.0), short=(0, 1), codes=CHANGE, period_errors={2: (0, 0, 0, 0.003)})
    assert phasesync.analyse(third)["restart_code_pct"] == pytest.approx(0.3, abs=0.005)
    assert phasesync.analyse(fourth)["restart_code_pct"] == pytest.approx(0, abs=0.005)


def test_an_error_in_the_reference_restart_reads_with_the_opposite_sign():
    figures = phasesync.analyse(scenario(skews=(0.0, 0.0, 0.0), short=(0, 1), codes=CHANGE,
                                         period_errors={1: (0.003,)}))
    assert figures["restart_code_pct"] == pytest.approx(-0.3, abs=0.005)


def test_restart_code_needs_a_steady_restart_on_the_same_word():
    other = [((63, 31), (63, 31)), ((63, 31), (63, 31)), ((63, 31), MID)]
    with pytest.raises(phasesync.BenchError):
        phasesync.analyse(scenario(skews=(0.0, 0.0, 0.0), short=(0, 1), codes=other))


def test_the_reference_must_follow_a_stop_too():
    # only the first restart, from the initial stopped state, holds the word steady
    first_only = [(MID, MID), ((63, 31), (63, 31)), ((63, 31), MID)]
    with pytest.raises(phasesync.BenchError):
        phasesync.analyse(scenario(skews=(0.0, 0.0, 0.0), short=(0, 1), codes=first_only))


def test_a_reference_stopped_before_three_periods_fails():
    with pytest.raises(phasesync.BenchError):
        phasesync.analyse(scenario(skews=(0.0, 0.0, 0.0), short=(0, 1), codes=CHANGE, stops={1: 5.5e-9}))


def test_words_are_read_bit_by_bit():
    columns = scenario(codes=[((5, 33), (96, 18))])
    level = VDD / 2
    assert phasesync.word_at(columns, 0, level) == (5, 33)
    assert phasesync.word_at(columns, len(columns["time"]) - 1, level) == (96, 18)


def test_restart_code_is_taken_from_the_runs_that_hold_it():
    results = {"low": phasesync.analyse(scenario(skews=(0.0, 0.0), short=(0,))),
               "mid": phasesync.analyse(scenario(skews=(0.0, 0.0, 0.0), short=(0, 1), codes=CHANGE,
                                                 period_errors={2: (0.0008,)}))}
    figures = phasesync.combine(results)
    assert figures["restart_code_pct"] == pytest.approx(0.08, abs=0.005)
    assert "low_restart_code_pct" not in figures


def test_no_run_with_the_restart_code_case_fails_to_combine():
    results = {"low": phasesync.analyse(scenario(skews=(0.0, 0.0), short=(0,))),
               "high": phasesync.analyse(scenario())}
    with pytest.raises(phasesync.BenchError):
        phasesync.combine(results)
