#!/usr/bin/env python3
"""Failures, reset unknowns and CPU time of the logic bench, from the runners' result files."""

import re
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

SIMULATORS = ("icarus", "verilator")
OUTPUT_BITS = 36          # band 3, coarse 7, fine 6, run, rep_en, rep_band 3, lock, cal_fail, reg_rdata 8, reg_error, lock_m 4


def expected_tests(bench):
    """Names of the tests that the bench module declares."""
    text = Path(bench).read_text()
    names = re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)\(", text)
    if not names:
        raise ValueError(f"no tests declared in {bench}")
    return names


def failed_tests(results, names):
    """Declared tests that did not pass in one results file; a missing or unreadable file fails all."""
    try:
        root = ElementTree.parse(results).getroot()
    except (OSError, ElementTree.ParseError):
        return list(names)
    passed = set()
    for case in root.iter("testcase"):
        outcome = [child.tag for child in case]
        if not any(tag in ("failure", "error", "skipped") for tag in outcome):
            passed.add(case.get("name"))
    return [name for name in names if name not in passed]


def reset_unknowns(path):
    """Unknown output bits recorded by the reset test, or every bit when the record is missing."""
    try:
        text = Path(path).read_text()
    except OSError:
        return None
    match = re.fullmatch(r"\s*reset_unknowns = (\d+)\s*", text)
    return int(match.group(1)) if match else None


def bench_cpu_seconds(path):
    """CPU seconds of the simulator runs from bash's times (shell, then children), or None when unreadable."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError:
        return None
    lines = [line for line in lines if line.strip()]
    pattern = r"(\d+)m(\d+(?:\.\d+)?)s (\d+)m(\d+(?:\.\d+)?)s"
    matches = [re.fullmatch(pattern, line.strip()) for line in lines]
    if len(lines) != 2 or not all(matches):
        return None
    return sum(60 * int(m.group(i)) + float(m.group(i + 1)) for m in matches for i in (1, 3))


def main(build, bench):
    names = expected_tests(bench)
    failures = 0
    for simulator in SIMULATORS:
        missed = failed_tests(Path(build) / simulator / "results.xml", names)
        for name in missed:
            print(f"miss: {simulator} {name}")
        failures += len(missed)
    unknowns = reset_unknowns(Path(build) / "icarus" / "reset_unknowns.txt")
    if unknowns is None:
        print("miss: reset record missing or unreadable, every output bit counted as unknown")
        failures += 1
        unknowns = OUTPUT_BITS
    cpu = bench_cpu_seconds(Path(build) / "times.txt")
    if cpu is None:
        print("miss: CPU record of the simulator runs missing or unreadable")
        failures += 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    if cpu is not None:
        own = resource.getrusage(resource.RUSAGE_SELF)
        print(f"cpu_min = {(cpu + own.ru_utime + own.ru_stime) / 60:.2f}")
    # The figures carry every miss; a non-zero exit would read as a bench that could not run
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: summary.py BUILD_DIR BENCH_MODULE")
    sys.exit(main(sys.argv[1], sys.argv[2]))
