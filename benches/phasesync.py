"""Figures of the phase-sync bench, read from phasesync_runs.txt and phasesync_CODE.dat in $SIGNOFF_DIR."""
import math
import os
import sys

import numpy as np

COARSE = tuple("v(c%d)" % bit for bit in range(7))
FINE = tuple("v(f%d)" % bit for bit in range(6))
RING = tuple("v(p%d)" % stage for stage in range(5))
COLUMNS = ("time", "v(vdd)", "v(ref)", "v(run)", "v(en)", "v(p0)", "xdiv.ck", "v(drv)", "v(fb)", "v(ref_m)",
           "xrm.enm", "xrm.p0m", "xrm.ckm", "v(n0)", "v(n1)", "v(n2)", "v(n3)", "v(n4)") + RING[1:] + COARSE + FINE
PULSE_NODES = ("v(p0)", "xdiv.ck", "v(drv)")
RUNS = ("low", "mid", "high")
# ring periods compared after a restart on a word that settled after run rose
CODE_PERIODS = 3


class BenchError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise BenchError("no waveform file %s" % path)
    with open(path) as f:
        names = f.readline().split()
    missing = [c for c in COLUMNS if c not in names]
    if missing:
        raise BenchError("columns missing from %s: %s" % (path, " ".join(missing)))
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:
        raise BenchError("unreadable line in %s: %s" % (path, err))
    if table.shape[0] < 3 or table.shape[1] != len(names):
        raise BenchError("%s holds %d rows of %d columns for %d names"
                         % (path, table.shape[0], table.shape[1], len(names)))
    step = np.diff(table[:, 0])
    if not np.all(np.isfinite(table)) or np.any(step < 0):
        raise BenchError("%s holds non-finite values or a time axis that runs back" % path)

    # ngspice writes a breakpoint twice; keep the later sample
    keep = np.append(step > 0, True)
    return {name: table[keep, i] for i, name in enumerate(names)}


def crossings(t, y, level):
    """Times of rising and falling crossings of level, interpolated."""
    above = y > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    y0, y1 = y[index], y[index + 1]
    times = t[index] + (level - y0) * (t[index + 1] - t[index]) / (y1 - y0)
    rising = above[index + 1]
    return times[rising], times[~rising]


def pulse_widths(rises, falls, start):
    """Widths of every complete high and low pulse that begins after start."""
    edges = sorted([(x, 1) for x in rises if x > start] + [(x, 0) for x in falls if x > start])
    return [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] != b[1]]


def first_after(times, moment):
    later = times[times > moment]
    if later.size == 0:
        raise BenchError("no edge after %.3f ns" % (moment * 1e9))
    return later[0]


def word_at(wave, index, level):
    """(coarse, fine) word at the bank latch's inputs at one sample."""
    coarse = sum(int(wave[name][index] > level) << bit for bit, name in enumerate(COARSE))
    fine = sum(int(wave[name][index] > level) << bit for bit, name in enumerate(FINE))
    return coarse, fine


def first_periods(wave, edges, start, stop, count, level):
    """The first count ring periods after a restart edge, each the mean over the five ring nodes and both
    edge directions of the time from one crossing to the next, every crossing before the stop."""
    series = []
    for name in RING:
        for times in edges[name]:
            later = times[(times > start) & (times < stop)]
            if later.size < count + 1:
                raise BenchError("only %d crossings of %s between the restart at %.3f ns and its stop"
                                 % (later.size, name, start * 1e9))
            series.append(np.diff(later[:count + 1]))
    return np.mean(series, axis=0)


def code_errors(restarts, wave, edges, level, count=CODE_PERIODS):
    """Per cent error of the first periods after every restart whose word changed after run rose, each
    against the same period after the latest earlier restart on that word with a steady word. Both must
    follow a stop, because the first period after a restart moves with how long the ring was stopped."""
    errors = []
    for i, late in enumerate(restarts):
        if late["word_edge"] == late["word_rise"]:
            continue
        steady = [r for r in restarts[:i] if r["word_edge"] == late["word_edge"]
                  and r["word_rise"] == r["word_edge"] and r["after_stop"]]
        if not late["after_stop"] or not steady:
            raise BenchError("no earlier restart after a stop on word %s for the restart at %.3f ns"
                             % (late["word_edge"], late["edge"] * 1e9))
        reference = steady[-1]
        measured = first_periods(wave, edges, late["edge"], late["stop"], count, level)
        expected = first_periods(wave, edges, reference["edge"], reference["stop"], count, level)
        errors += list(100.0 * (measured - expected) / expected)
    return errors


def analyse(wave):
    t = wave["time"]
    level = 0.5 * float(np.median(wave["v(vdd)"]))
    edges = {name: crossings(t, wave[name], level) for name in COLUMNS[2:]}
    run_rises, run_falls = edges["v(run)"]
    if run_rises.size == 0:
        raise BenchError("run never rises")
    start = run_rises[0]

    # nominal half period from the running ring
    p0_widths = pulse_widths(*edges["v(p0)"], start)
    if len(p0_widths) < 10:
        raise BenchError("the ring gives only %d pulses" % len(p0_widths))
    half = float(np.median(p0_widths))

    narrowest = {}
    for name in PULSE_NODES:
        widths = pulse_widths(*edges[name], start)
        if not widths:
            raise BenchError("no pulses on %s" % name)
        narrowest[name] = 100.0 * min(widths) / half

    # every restart: reference edge, tap edges, first fb rise, matched reference
    # A restart that is stopped again well before its ratio is up gives no feedback edge; it serves
    # the stop and restart pulses only.
    ref_rises = edges["v(ref)"][0]
    ck_rises = edges["xdiv.ck"][0]
    fb_rises = edges["v(fb)"][0]
    rows = []
    restarts = []
    short = 0
    en_falls = np.append(edges["v(en)"][1], math.inf)
    for up in run_rises:
        edge = first_after(ref_rises, up)
        if wave["v(en)"][np.searchsorted(t, edge)] > level:
            raise BenchError("the ring is still running at the restart edge at %.3f ns" % (edge * 1e9))
        stop = first_after(np.append(run_falls, math.inf), edge)
        at = np.searchsorted(t, edge)
        restarts.append({"edge": edge, "stop": first_after(en_falls, edge),
                         "after_stop": bool(np.any(en_falls < edge)),
                         "word_rise": word_at(wave, np.searchsorted(t, up), level),
                         "word_edge": word_at(wave, at, level)})
        ratio = sum(int(wave["v(n%d)" % bit][at] > level) << bit for bit in range(5))
        tap0 = first_after(ck_rises, edge)
        fb1 = first_after(np.append(fb_rises, math.inf), tap0)
        if fb1 > stop:
            counted = np.count_nonzero((ck_rises > tap0) & (ck_rises < stop))
            if counted >= ratio - 1:
                raise BenchError("no fb edge before the stop after the restart at %.3f ns" % (edge * 1e9))
            short += 1
            continue
        taps = ck_rises[(ck_rises > tap0) & (ck_rises < fb1)]
        if taps.size == 0:
            raise BenchError("no tap edge before fb at %.3f ns" % (fb1 * 1e9))
        refm = first_after(edges["v(ref_m)"][0], edge)
        counts = [taps.size - ratio]
        running = fb_rises[(fb_rises >= fb1) & (fb_rises < stop)]
        for a, b in zip(running, running[1:]):
            counts.append(int(np.count_nonzero((ck_rises > a) & (ck_rises < b))) - ratio)
        rows.append({
            "ratio": ratio,
            "skew": (fb1 - taps[-1]) - (refm - tap0),
            "count_error": max(counts, key=abs),
            "en": first_after(edges["v(en)"][0], edge) - edge,
            "p0": first_after(edges["v(p0)"][1], edge) - edge,
            "tap": tap0 - edge,
            "fb": fb1 - taps[-1],
            "refm": refm - edge,
            "refm_en": first_after(edges["xrm.enm"][0], edge) - edge,
            "refm_p0": first_after(edges["xrm.p0m"][1], edge) - edge,
            "refm_tap": first_after(edges["xrm.ckm"][0], edge) - edge,
        })
    if not rows:
        raise BenchError("no restart runs on to its first feedback edge")

    # stop: en must fall while p0 is high, well before the ring would have moved on
    stop_delays = []
    p0_rises = edges["v(p0)"][0]
    for down in edges["v(en)"][1]:
        before = p0_rises[p0_rises < down]
        if before.size:
            stop_delays.append(down - before[-1])

    errors = code_errors(restarts, wave, edges, level)

    figures = {
        "narrowest_pulse_pct": min(narrowest.values()),
        "narrowest_p0_pct": narrowest["v(p0)"],
        "narrowest_tap_pct": narrowest["xdiv.ck"],
        "narrowest_drv_pct": narrowest["v(drv)"],
        "half_period_ps": half * 1e12,
        "restart_skew_ps": max((r["skew"] for r in rows), key=abs) * 1e12,
        "div_ratio_error": max((r["count_error"] for r in rows), key=abs),
        "restarts": len(rows) + short,
        "feedback_restarts": len(rows),
        "ratios_seen": len({r["ratio"] for r in rows}),
    }
    for key in ("en", "p0", "tap", "fb", "refm", "refm_en", "refm_p0", "refm_tap"):
        figures["latency_%s_ps" % key] = float(np.mean([r[key] for r in rows])) * 1e12
    if stop_delays:
        figures["stop_en_after_p0_ps"] = max(stop_delays) * 1e12
    if errors:
        figures["restart_code_pct"] = max(errors, key=abs)
        figures["restart_code_first_pct"] = errors[0]
    return figures


def read_runs(path):
    """Codes and ring periods that the deck echoed, one line a run, by run name."""
    if not os.path.isfile(path):
        raise BenchError("no run list %s" % path)
    with open(path) as f:
        lines = f.read().splitlines()
    if not lines or lines[0].split() != ["runs"]:
        raise BenchError("%s: missing header line" % path)
    runs = {}
    for line in lines[1:]:
        words = line.split()
        if len(words) != 9 or words[1::2] != ["band", "coarse", "fine", "period"]:
            raise BenchError("%s: unreadable run line %r" % (path, line))
        try:
            runs[words[0]] = dict(band=int(words[2]), coarse=int(words[4]), fine=int(words[6]),
                                  period=float(words[8]))
        except ValueError:
            raise BenchError("%s: unreadable run line %r" % (path, line))
    missing = [name for name in RUNS if name not in runs]
    if missing:
        raise BenchError("%s: no run line for %s" % (path, ", ".join(missing)))
    return runs


def combine(results):
    """Worst of each figure over the runs, by run name; skew and count keep their sign."""
    if not results:
        raise BenchError("no runs to combine")
    values = list(results.values())
    figures = {
        "narrowest_pulse_pct": min(r["narrowest_pulse_pct"] for r in values),
        "narrowest_p0_pct": min(r["narrowest_p0_pct"] for r in values),
        "narrowest_tap_pct": min(r["narrowest_tap_pct"] for r in values),
        "narrowest_drv_pct": min(r["narrowest_drv_pct"] for r in values),
        "restart_skew_ps": max((r["restart_skew_ps"] for r in values), key=abs),
        "div_ratio_error": max((r["div_ratio_error"] for r in values), key=abs),
        "restarts": sum(r["restarts"] for r in values),
    }
    if all("stop_en_after_p0_ps" in r for r in values):
        figures["stop_en_after_p0_ps"] = max(r["stop_en_after_p0_ps"] for r in values)
    coded = [r["restart_code_pct"] for r in values if "restart_code_pct" in r]
    if not coded:
        raise BenchError("no run holds the restart-code case")
    figures["restart_code_pct"] = max(coded, key=abs)
    for name, result in results.items():
        figures["ring_%s_mhz" % name] = 1e6 / (2 * result["half_period_ps"])
        for key in ("restart_skew_ps", "narrowest_pulse_pct", "div_ratio_error", "restarts", "ratios_seen",
                    "latency_fb_ps", "latency_refm_ps", "latency_p0_ps", "latency_refm_p0_ps", "latency_en_ps",
                    "latency_refm_en_ps", "restart_code_pct", "restart_code_first_pct"):
            if key in result:
                figures["%s_%s" % (name, key)] = result[key]
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        runs = read_runs(os.path.join(folder, "phasesync_runs.txt"))
        results = {name: analyse(load(os.path.join(folder, "phasesync_%s.dat" % name))) for name in RUNS}
        figures = combine(results)
    except BenchError as err:
        print("phasesync.py: %s" % err, file=sys.stderr)
        return 1
    for name in RUNS:
        run = runs[name]
        print("# %s: band %d, coarse %d, fine %d, pilot period %.1f ps"
              % (name, run["band"], run["coarse"], run["fine"], run["period"] * 1e12))
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
