import importlib.util
import struct
from pathlib import Path

import numpy as np
import pytest

from model.counts import (WRAP_TENTHS, crossings, decode_phase, merge_tenths, read_errors, signed_tenths, spread,
                          step_tenths, true_tenths, worst)

# ph0..ph4 for each phase k, in ring order after a p0 rise
STATES = {
    0: (1, 1, 0, 1, 0),
    1: (1, 0, 0, 1, 0),
    2: (1, 0, 1, 1, 0),
    3: (1, 0, 1, 0, 0),
    4: (1, 0, 1, 0, 1),
    5: (0, 0, 1, 0, 1),
    6: (0, 1, 1, 0, 1),
    7: (0, 1, 0, 0, 1),
    8: (0, 1, 0, 1, 1),
    9: (0, 1, 0, 1, 0),
}

POST = Path(__file__).resolve().parents[1] / "benches" / "counter_post.py"


def load_post():
    spec = importlib.util.spec_from_file_location("counter_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# phase decode

@pytest.mark.parametrize("phase", range(10))
def test_every_state_decodes(phase):
    assert decode_phase(STATES[phase]) == phase


def test_states_follow_ring_order():
    for phase in range(10):
        now, after = STATES[phase], STATES[(phase + 1) % 10]
        assert sum(a != b for a, b in zip(now, after)) == 1


def test_single_bubble_lands_next_to_the_true_phase():
    for phase in range(10):
        for flip in range(1, 5):
            bits = list(STATES[phase])
            bits[flip] ^= 1
            assert abs(decode_phase(bits) - phase) <= 1, (phase, flip)


def test_known_bubbles():
    # p3 seen fallen while p2 is not yet seen risen: between k = 1 and k = 3
    assert decode_phase((1, 0, 0, 0, 0)) == 2
    # k = 7 with ph4 read low
    assert decode_phase((0, 1, 0, 0, 0)) == 8


def test_accepts_booleans_and_numpy_bits():
    assert decode_phase([True, False, True, False, True]) == 4
    assert decode_phase(np.array([0, 1, 0, 1, 1])) == 8


@pytest.mark.parametrize("bits", [
    (1, 0, 1, 0), (1, 0, 1, 0, 1, 0), (1, 0, 2, 0, 1), (1, 0, None, 0, 1), "10101", 21, None,
    (1, 0, 0.5, 0, 1), (1, 0, -1, 0, 1),
])
def test_garbled_phase_raises(bits):
    with pytest.raises(ValueError):
        decode_phase(bits)


# merge

def test_merge_rising_read():
    # ph0 high: the count is the p0 rises up to the reference edge
    assert merge_tenths(37, STATES[3]) == 373


def test_merge_falling_read():
    # ph0 low: the read edge comes after one more rise, so the count is one ahead
    assert merge_tenths(38, STATES[7]) == 377


def test_merge_is_continuous_over_the_p0_rise():
    # k = 9 read with count c + 1 sits one tenth before k = 0 read with count c + 1
    assert merge_tenths(101, STATES[0]) - merge_tenths(101, STATES[9]) == 1


def test_merge_wraps():
    assert merge_tenths(0, STATES[9]) == WRAP_TENTHS - 1
    assert merge_tenths(1023, STATES[4]) == 10234


@pytest.mark.parametrize("count", [-1, 1024, 3.0, "12", None, True])
def test_bad_count_raises(count):
    with pytest.raises(ValueError):
        merge_tenths(count, STATES[0])


def test_steps_across_the_wrap():
    assert step_tenths(10235, 5) == 10
    assert step_tenths(5, 10235) == WRAP_TENTHS - 10
    assert signed_tenths(WRAP_TENTHS - 10) == -10
    assert signed_tenths(12) == 12


# edge times and true position

def test_crossings_of_a_known_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert np.allclose(crossings(time, wave, 0.25), [0.25, 2.75])
    assert np.allclose(crossings(time, wave, 0.25, rising=True), [0.25])
    assert np.allclose(crossings(time, wave, 0.25, rising=False), [2.75])


@pytest.mark.parametrize("time, wave", [
    ([0.0, 1.0], [0.0]), ([0.0], [0.0]), ([1.0, 0.0], [0.0, 1.0]), ([0.0, 1.0], [0.0, np.nan]),
])
def test_crossings_refuses_bad_waves(time, wave):
    with pytest.raises(ValueError):
        crossings(time, wave, 0.5)


def ring_edges(period, cycles, start=0.0):
    """Five taps of an ideal ring: step s after a p0 rise moves tap s mod 5."""
    edges = [[] for _ in range(5)]
    for cycle in range(cycles):
        for step in range(10):
            edges[step % 5].append(start + period * (cycle + step / 10))
    return edges


def test_true_tenths_counts_every_transition():
    edges = ring_edges(1.0, 5)
    assert list(true_tenths(edges, [0.05, 0.15, 1.05, 2.95])) == [1, 2, 11, 30]


def test_true_tenths_needs_five_taps():
    with pytest.raises(ValueError):
        true_tenths([[0.0]] * 4, [1.0])


# errors and worst read

def test_read_errors_remove_the_offset():
    merged = np.array([500, 512, 527, 530])
    true = np.array([100, 112, 127, 130])
    assert list(read_errors(merged, true)) == [0, 0, 0, 0]


def test_read_errors_show_a_whole_cycle_slip_either_sign():
    assert list(read_errors([500, 510, 530, 530], [100, 110, 120, 130])) == [-5, -5, 5, -5]
    assert list(read_errors([500, 510, 510, 530], [100, 110, 120, 130])) == [5, 5, -5, 5]
    assert spread([500, 510, 530, 530], [100, 110, 120, 130]) == 10
    assert spread([500, 510, 510, 530], [100, 110, 120, 130]) == 10


def test_read_errors_centre_a_constant_latency():
    # reads biased by a fraction of a tenth split between two values; centring leaves 0 and 1 or -1 and 0
    assert list(read_errors([400, 411, 421, 432], [100, 110, 120, 130])) == [-1, 0, 0, 1]
    assert list(read_errors([432, 421, 411, 400], [130, 120, 110, 100])) == [1, 0, 0, -1]
    assert spread([400, 411, 421, 432], [100, 110, 120, 130]) == 2


def test_read_errors_keep_half_of_a_slip_in_a_split_set():
    errors = read_errors([500, 510, 530, 540], [100, 110, 110, 120])
    assert worst(errors) >= 5


def test_read_errors_across_the_wrap():
    merged = [10238, 8, 18]
    true = [5000, 5010, 5020]
    assert list(read_errors(merged, true)) == [0, 0, 0]


def test_read_errors_refuse_unequal_lists():
    with pytest.raises(ValueError):
        read_errors([1, 2], [1])
    with pytest.raises(ValueError):
        read_errors([], [])
    with pytest.raises(ValueError):
        spread([], [])


def test_worst_picks_largest_magnitude_in_either_order():
    assert worst([1, -10, 3]) == 10
    assert worst([-10, 1, 3][::-1]) == 10
    assert worst([2, 1]) == 2
    assert worst([1, 2]) == 2
    with pytest.raises(ValueError):
        worst([])


# bench post-processing

def write_raw(path, names, table, points=None):
    points = len(table) if points is None else points
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack("<d", value) for row in table for value in row)
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_raw_reader_round_trip(tmp_path):
    post = load_post()
    write_raw(tmp_path / "a.raw", ["time", "v(p0)"], [[0.0, 0.1], [1.0, 1.7], [2.0, 0.2]])
    waves = post.read_raw(tmp_path / "a.raw")
    assert np.allclose(waves["v(p0)"], [0.1, 1.7, 0.2])
    assert np.allclose(waves["time"], [0.0, 1.0, 2.0])


def test_raw_reader_refuses_truncated_file(tmp_path):
    post = load_post()
    write_raw(tmp_path / "a.raw", ["time", "v(p0)"], [[0.0, 0.1], [1.0, 1.7]], points=3)
    with pytest.raises(ValueError):
        post.read_raw(tmp_path / "a.raw")


def test_raw_reader_refuses_text_file(tmp_path):
    post = load_post()
    (tmp_path / "a.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(ValueError):
        post.read_raw(tmp_path / "a.raw")


def test_run_lines(tmp_path):
    post = load_post()
    path = tmp_path / "runs.txt"
    path.write_text("runs hot 0\nfast period 1.2e-09 latency 1.5e-10 carry 11 sweep 10\n")
    assert not post.read_runs(path)["hot"]
    assert post.read_runs(path)["fast"] == dict(period=1.2e-9, latency=1.5e-10, carry=11, sweep=10, reads=12)
    path.write_text("runs hot 1\nslow period 6.4e-09 latency 1.6e-10 carry 3 sweep 0\n")
    assert post.read_runs(path)["hot"]
    assert post.read_runs(path)["slow"]["reads"] == 4
    path.write_text("runs hot 1\nslow period 6.4e-09 latency 1.6e-10 carry 8 sweep 10\n")
    with pytest.raises(ValueError):
        post.read_runs(path)
    path.write_text("runs hot 1\nfast period 1.2e-09 latency\n")
    with pytest.raises(ValueError):
        post.read_runs(path)
    path.write_text("runs hot 0\nfast period 1.2e-09 latency 1.5e-10 carry 8 sweep 10 boundary 13\n")
    with pytest.raises(ValueError):
        post.read_runs(path)
    path.write_text("fast period 1.2e-09 latency 1.5e-10 carry 8 sweep 10\n")
    with pytest.raises(ValueError):
        post.read_runs(path)
    path.write_text("runs hot 2\n")
    with pytest.raises(ValueError):
        post.read_runs(path)


def test_missing_run_file_fails(tmp_path):
    post = load_post()
    with pytest.raises(FileNotFoundError):
        post.read_runs(tmp_path / "absent.txt")


def test_carry_lengths():
    post = load_post()
    assert [post.carry_length(value) for value in (1, 2, 4, 8, 16, 32, 64, 128, 0, 3, 6)] == \
        [1, 2, 3, 4, 5, 6, 7, 8, 8, 1, 2]


def test_post_needs_every_run_of_the_corner(tmp_path, monkeypatch):
    post = load_post()
    (tmp_path / "counter_runs.txt").write_text("runs hot 1\nfast period 1.2e-09 latency 1.5e-10 carry 11 sweep 10\n"
                                              "carry7 period 1.2e-09 latency 1.5e-10 carry 3 sweep 0\n"
                                              "carry6 period 1.2e-09 latency 1.5e-10 carry 3 sweep 0\n"
                                              "carry5 period 1.2e-09 latency 1.5e-10 carry 3 sweep 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="slow"):
        post.main()
