"""Known answers for the logic bench summary."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("summary", Path(__file__).with_name("summary.py"))
summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(summary)

BENCH = '''
@cocotb.test()
async def first(dut):
    pass


@cocotb.test()
async def second(dut):
    pass


@cocotb.test()
async def third(dut):
    pass
'''


def results(cases):
    body = []
    for name, outcome in cases:
        inner = {"pass": "", "fail": "<failure message='x'/>", "error": "<error/>", "skip": "<skipped/>"}[outcome]
        body.append(f'<testcase classname="logic_bench" name="{name}">{inner}</testcase>')
    return f'<testsuites><testsuite name="all">{"".join(body)}</testsuite></testsuites>'


TIMES = "0m0.010s 0m0.020s\n1m30.500s 0m4.250s\n"


@pytest.fixture
def build(tmp_path):
    (tmp_path / "bench.py").write_text(BENCH)
    for simulator in summary.SIMULATORS:
        (tmp_path / simulator).mkdir()
    (tmp_path / "times.txt").write_text(TIMES)
    return tmp_path


def figures(out):
    return [line for line in out.splitlines() if not line.startswith("miss:")]


def write(build, simulator, cases):
    (build / simulator / "results.xml").write_text(results(cases))


def test_declared_tests_found(build):
    assert summary.expected_tests(build / "bench.py") == ["first", "second", "third"]


def test_counts_failures_over_both_simulators(build, capsys):
    write(build, "icarus", [("first", "pass"), ("second", "fail"), ("third", "pass")])
    write(build, "verilator", [("first", "error"), ("second", "fail"), ("third", "skip")])
    (build / "icarus" / "reset_unknowns.txt").write_text("reset_unknowns = 0\n")
    assert summary.main(build, build / "bench.py") == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 4" in lines and "reset_unknowns = 0" in lines


def test_all_pass(build, capsys):
    passed = [("first", "pass"), ("second", "pass"), ("third", "pass")]
    write(build, "icarus", passed)
    write(build, "verilator", list(reversed(passed)))
    (build / "icarus" / "reset_unknowns.txt").write_text("reset_unknowns = 0\n")
    assert summary.main(build, build / "bench.py") == 0
    out = figures(capsys.readouterr().out)
    assert out[:2] == ["failures = 0", "reset_unknowns = 0"]
    assert out[2].startswith("cpu_min = ") and 1.57 < float(out[2].split("=")[1]) < 1.7


def test_test_missing_from_results_fails(build, capsys):
    write(build, "icarus", [("first", "pass"), ("third", "pass")])
    write(build, "verilator", [("first", "pass"), ("second", "pass"), ("third", "pass")])
    (build / "icarus" / "reset_unknowns.txt").write_text("reset_unknowns = 0\n")
    summary.main(build, build / "bench.py")
    assert "failures = 1" in capsys.readouterr().out


def test_missing_results_file_fails_every_test(build, capsys):
    write(build, "icarus", [("first", "pass"), ("second", "pass"), ("third", "pass")])
    (build / "icarus" / "reset_unknowns.txt").write_text("reset_unknowns = 0\n")
    assert summary.main(build, build / "bench.py") == 0
    assert "failures = 3" in capsys.readouterr().out


def test_garbled_results_file_fails(build, capsys):
    write(build, "icarus", [("first", "pass"), ("second", "pass"), ("third", "pass")])
    (build / "verilator" / "results.xml").write_text("<testsuites><testcase name=")
    (build / "icarus" / "reset_unknowns.txt").write_text("reset_unknowns = 0\n")
    assert summary.main(build, build / "bench.py") == 0
    assert "failures = 3" in capsys.readouterr().out


def test_reset_unknowns_reported(build, capsys):
    for simulator in summary.SIMULATORS:
        write(build, simulator, [("first", "pass"), ("second", "pass"), ("third", "pass")])
    (build / "icarus" / "reset_unknowns.txt").write_text("reset_unknowns = 7\n")
    assert summary.main(build, build / "bench.py") == 0
    assert "reset_unknowns = 7" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("text", [None, "", "reset_unknowns = seven\n", "unknowns 3\n"])
def test_missing_or_garbled_reset_record_fails(build, capsys, text):
    for simulator in summary.SIMULATORS:
        write(build, simulator, [("first", "pass"), ("second", "pass"), ("third", "pass")])
    if text is not None:
        (build / "icarus" / "reset_unknowns.txt").write_text(text)
    assert summary.main(build, build / "bench.py") == 0
    out = figures(capsys.readouterr().out)
    assert out[:2] == ["failures = 1", f"reset_unknowns = {summary.OUTPUT_BITS}"]


def test_bench_without_tests_fails(tmp_path):
    (tmp_path / "bench.py").write_text("import cocotb\n")
    with pytest.raises(ValueError):
        summary.expected_tests(tmp_path / "bench.py")


def test_cpu_known_answer(tmp_path):
    # shell 0.01 + 0.02 s, children 90.5 + 4.25 s; a factor of 60 or a lost line would show
    (tmp_path / "times.txt").write_text(TIMES)
    assert summary.bench_cpu_seconds(tmp_path / "times.txt") == pytest.approx(94.78)


@pytest.mark.parametrize("text", [None, "", "0m0.010s 0m0.020s\n", "0m1s 0m2s\nbusy\n", "1.5 2.5\n3.5 4.5\n"])
def test_missing_or_garbled_cpu_record_fails(build, capsys, text):
    for simulator in summary.SIMULATORS:
        write(build, simulator, [("first", "pass"), ("second", "pass"), ("third", "pass")])
    (build / "icarus" / "reset_unknowns.txt").write_text("reset_unknowns = 0\n")
    if text is None:
        (build / "times.txt").unlink()
    else:
        (build / "times.txt").write_text(text)
    assert summary.main(build, build / "bench.py") == 0
    out = capsys.readouterr().out.splitlines()
    assert "failures = 1" in out and not any(line.startswith("cpu_min") for line in out)
