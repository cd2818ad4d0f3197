#!/usr/bin/env python3
"""Counter bench figures from the waveforms that the counter deck wrote."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.counts import crossings, merge_tenths, read_errors, spread, true_tenths, worst  # noqa: E402

CARRY_RUNS = ("carry7", "carry6", "carry5")
SAMPLE_BEFORE_NEXT = 100e-12


def read_raw(path):
    """Vectors of an ngspice binary raw file with real data, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="strict").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3:
                raise ValueError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data is not a transient")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    if len(names) != count or points < 2:
        raise ValueError(f"{path}: header lists {len(names)} of {count} variables, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} data bytes, expected {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def read_runs(path):
    """Run lines that the deck echoed: name, ring period, reference latency and read counts.

    Every read follows a carry; the first `sweep` of them also step through one ring period in tenths.
    """
    lines = Path(path).read_text().splitlines()
    header = lines[0].split() if lines else []
    if len(header) != 3 or header[:2] != ["runs", "hot"] or header[2] not in ("0", "1"):
        raise ValueError(f"{path}: missing header line")
    runs = {"hot": header[2] == "1"}
    for line in lines[1:]:
        words = line.split()
        if len(words) != 9 or words[1::2] != ["period", "latency", "carry", "sweep"]:
            raise ValueError(f"{path}: unreadable run line {line!r}")
        run = dict(period=float(words[2]), latency=float(words[4]), carry=int(float(words[6])),
                   sweep=int(float(words[8])))
        if run["sweep"] > run["carry"]:
            raise ValueError(f"{path}: more sweep reads than reads in {line!r}")
        run["reads"] = run["carry"] + 1
        runs[words[0]] = run
    return runs


def level(values, at_time, time, half):
    """Logic level of a node at one instant; a level within 30% of the supply around mid-rail is None."""
    value = float(np.interp(at_time, time, values))
    if abs(value - half) < 0.6 * half:
        return None
    return int(value > half)


def carry_length(copy):
    """Ripple stages that toggled to reach this copy value (8 for the wrap to 0)."""
    if copy == 0:
        return 8
    return (copy & -copy).bit_length()


def analyse(waves, run):
    time = waves["time"]
    half = float(np.mean(waves["v(vdd)"])) / 2
    taps = [crossings(time, waves[f"v(p{tap})"], half) for tap in range(5)]
    p0_rises = crossings(time, waves["v(p0)"], half, rising=True)
    captures = crossings(time, waves["v(xc.refc)"], half, rising=True)
    sources = crossings(time, waves["v(refgen)"], half, rising=True)
    # the first edge only measures the reference latency before the reads begin
    if len(captures) != run["reads"] + 1 or len(sources) != run["reads"] + 1:
        raise ValueError(f"{len(captures)} capture and {len(sources)} source edges, expected {run['reads'] + 1}")
    captures, sources = captures[1:], sources[1:]

    merged, undefined, counts = [], [], []
    for index in range(run["reads"] - 1):
        at = sources[index + 1] - SAMPLE_BEFORE_NEXT
        cnt = [level(waves[f"v(cnt{bit})"], at, time, half) for bit in range(10)]
        ph = [level(waves[f"v(ph{bit})"], at, time, half) for bit in range(5)]
        if None in cnt or None in ph:
            undefined.append(index)
            merged.append(0)
            counts.append(0)
            continue
        value = sum(bit << position for position, bit in enumerate(cnt))
        counts.append(value)
        merged.append(merge_tenths(value, ph))
    true = true_tenths(taps, captures[:-1])
    defined = np.array([index not in undefined for index in range(len(merged))])
    if not defined.any():
        raise ValueError("no read has defined outputs")
    errors = np.full(len(merged), 5120, dtype=np.int64)
    errors[defined] = read_errors(np.asarray(merged)[defined], true[defined])
    width = spread(np.asarray(merged)[defined], true[defined])

    carry = slice(0, run["carry"])
    sweep = slice(0, run["sweep"])
    lengths = {carry_length(counts[index] >> 2) for index in range(run["carry"])
               if index not in undefined and counts[index] % 4 == 0}
    periods = np.diff(p0_rises[len(p0_rises) // 4:])
    return dict(
        errors=errors, carry=errors[carry], sweep=errors[sweep],
        undefined=len(undefined), lengths=lengths, spread=width,
        sweep_phases=len(set((true[sweep] % 10).tolist())),
        mhz=1e-6 / float(np.median(periods)))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = read_runs(folder / "counter_runs.txt")
    ring = "slow" if runs["hot"] else "fast"
    expected = (ring,) + CARRY_RUNS
    missing = [name for name in expected if name not in runs]
    if missing:
        raise SystemExit(f"counter_post: no run line for {', '.join(missing)}")
    results = {name: analyse(read_raw(folder / f"counter_{name}.raw"), runs[name]) for name in expected}

    result = results[ring]
    print(f"ring_{ring}_mhz = {result['mhz']:.1f}")
    print(f"sweep_error_{ring}_tenths = {worst(result['sweep'])}")
    print(f"sweep_phases_{ring} = {result['sweep_phases']}")
    carries = [name for name in expected if runs[name]["carry"] > 0]
    if not carries:
        raise SystemExit("counter_post: no run has carry reads")
    lengths = set().union(*(results[name]["lengths"] for name in carries))
    print(f"carry_error_tenths = {max(worst(results[name]['carry']) for name in carries)}")
    print(f"carry_lengths_covered = {len(lengths & set(range(1, 9)))}")
    print(f"undefined_reads = {sum(results[name]['undefined'] for name in expected)}")
    print(f"reads = {sum(len(results[name]['errors']) for name in expected)}")
    print(f"count_spread_tenths = {max(results[name]['spread'] for name in expected)}")
    print(f"count_error_tenths = {max(worst(results[name]['errors']) for name in expected)}")


if __name__ == "__main__":
    main()
