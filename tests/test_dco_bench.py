import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_codestep import scenario, write  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / 'benches' / 'dco.py'
sys.path.insert(0, str(ROOT / 'benches'))
import dco  # noqa: E402

RANGE_LOG = '''Circuit: DCO tuning range
first               =  1.145610e-09
current             = -3.175000e-03 from=  1.0e-09 to=  2.0e-09
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 158
f_b0_c0_mhz = 270.711
fmin_mhz = 199.778

cpu_min = 1.811
'''
STEP_LOG = '''pilot_r2            =  7.421524e-09
step_period_ns = 4.39
cpu_min = 0.9
'''


def fake_ngspice(folder, logs, codes=None, data=None):
    """An ngspice stand-in on PATH that prints the given log for each deck and exits with its code."""
    codes = codes or {}
    lines = ['#!/bin/sh', 'case "$2" in']
    for deck, text in logs.items():
        lines += [f'  {deck})', f"    cat <<'EOF'\n{text}EOF"]
        if deck == 'dco_step.sp' and data:
            lines.append(f'    cp {data} dco_step.dat')
        lines += [f'    exit {codes.get(deck, 0)};;']
    lines += ['esac', 'exit 3']
    path = folder / 'bin' / 'ngspice'
    path.parent.mkdir()
    path.write_text('\n'.join(lines) + '\n')
    path.chmod(0o755)
    return path.parent


def run_bench(tmp_path, logs, codes=None, kick=2e-12):
    data = tmp_path / 'step.dat'
    write(data, scenario(coarse=(12e-9, kick, {'v(q0)': 9e-12})))
    work = tmp_path / 'run'
    work.mkdir()
    binary = fake_ngspice(tmp_path, logs, codes, data)
    env = dict(os.environ, PATH=f'{binary}:{os.environ["PATH"]}', SIGNOFF_DIR=str(work),
               SIGNOFF_HEADER=str(tmp_path / 'header.spice'), SIGNOFF_NETLIST=str(tmp_path / 'cells.spice'))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True, cwd=ROOT), work


def printed(stdout):
    values = {}
    for line in stdout.splitlines():
        if '=' in line and not line.startswith('#'):
            name, value = line.split('=')
            values.setdefault(name.strip(), []).append(float(value))
    return values


def test_both_decks_figures_and_the_step_are_printed_with_one_cpu_min(tmp_path):
    done, work = run_bench(tmp_path, {'dco.sp': RANGE_LOG, 'dco_step.sp': STEP_LOG})
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values['fmin_mhz'] == [199.778]
    assert values['current'] == [-3.175e-3]
    assert values['step_period_ns'] == [4.39]
    assert values['code_step_coarse_ps'][0] == pytest.approx(2.0, abs=0.05)
    assert values['code_step_ps'][0] == pytest.approx(2.0, abs=0.05)
    assert values['code_skew_coarse_ps'][0] == pytest.approx(9.0, abs=0.3)
    assert len(values['cpu_min']) == 1
    assert 'TEMP' not in values and 'Doing analysis at TEMP' not in done.stdout
    deck = (work / 'dco.sp').read_text().splitlines()
    assert deck[1] == f'.include {tmp_path / "header.spice"}' and deck[2] == f'.include {tmp_path / "cells.spice"}'
    assert '$ROOT' not in (work / 'dco_step.sp').read_text()


@pytest.mark.parametrize('kick', [-3.5e-12, 3.5e-12])
def test_row_figure_is_the_magnitude_and_the_step_keeps_its_sign(tmp_path, kick):
    done, _ = run_bench(tmp_path, {'dco.sp': RANGE_LOG, 'dco_step.sp': STEP_LOG}, kick=kick)
    values = printed(done.stdout)
    assert values['code_step_ps'][0] == pytest.approx(3.5, abs=0.05)
    assert values['code_step_coarse_ps'][0] == pytest.approx(kick * 1e12, abs=0.05)


@pytest.mark.parametrize('logs,codes', [
    ({'dco.sp': RANGE_LOG + 'Error: no such vector first\n', 'dco_step.sp': STEP_LOG}, None),
    ({'dco.sp': RANGE_LOG, 'dco_step.sp': STEP_LOG}, {'dco.sp': 1}),
    ({'dco.sp': 'Circuit: empty\n', 'dco_step.sp': STEP_LOG}, None),
    ({'dco.sp': RANGE_LOG, 'dco_step.sp': STEP_LOG + 'doAnalyses: TRAN:  Timestep too small\n'}, None),
])
def test_an_ngspice_error_or_a_silent_deck_fails(tmp_path, logs, codes):
    done, _ = run_bench(tmp_path, logs, codes)
    assert done.returncode != 0
    assert 'code_step_ps' not in done.stdout


def test_missing_step_data_fails(tmp_path):
    binary = fake_ngspice(tmp_path, {'dco.sp': RANGE_LOG, 'dco_step.sp': STEP_LOG})
    work = tmp_path / 'run'
    work.mkdir()
    env = dict(os.environ, PATH=f'{binary}:{os.environ["PATH"]}', SIGNOFF_DIR=str(work),
               SIGNOFF_HEADER='h.spice', SIGNOFF_NETLIST='n.spice')
    done = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert 'code step' in done.stderr


def test_without_the_signoff_environment_the_bench_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith('SIGNOFF_')}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0


def test_figure_lines_are_read_and_others_left():
    text = 'a_b = 1.5\nx.y = -2e-3 at= 4\nvdd#branch -9e-08\nDoing analysis at TEMP = 25.0\nbad = 1.2.3\ncpu_min = 2\n'
    assert dco.figures(text) == [('a_b', 1.5), ('x.y', -2e-3)]


@pytest.mark.parametrize('coarse,fine', [(2e-12, -3e-12), (-3e-12, 2e-12)])
def test_worst_of_the_two_steps_in_either_order(tmp_path, coarse, fine):
    path = tmp_path / 'dco_step.dat'
    write(path, scenario(coarse=(12e-9, coarse, {}), fine=(28e-9, fine, {})))
    values = printed('\n'.join(dco.step_lines(path)))
    assert values['code_step_ps'][0] == pytest.approx(3.0, abs=0.05)
    assert values['code_step_fine_ps'][0] == pytest.approx(fine * 1e12, abs=0.05)


DCO_NETLIST = '''* extracted stand-in
.subckt dco vdd vss en band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 p0 p1 p2 p3 p4
XM1 p0 p4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
.ends
'''


LVS_NETLIST = '''* merged
.subckt dco vdd vss p0
xa p0 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4
+ mult=4
xc p0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends dco
.subckt dco_inv a y
xb y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xd y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
'''


def test_device_count_takes_the_named_subcircuit_only():
    text = LVS_NETLIST + '.subckt dco2 a\nx1 a a a a n\nx2 a a a a n\n.ends\n'
    assert dco.device_count(text) == 2
    assert dco.device_count(text, 'dco_inv') == 2
    assert dco.device_count(text, 'dco2') == 2
    with pytest.raises(dco.BenchError):
        dco.device_count('.subckt dcox a\n.ends\n')


def test_device_count_opens_the_calls_of_defined_subcircuits():
    text = LVS_NETLIST.replace('.ends dco', 'xi1 p0 q dco_inv\nxi2 q r dco_inv\n.ends dco')
    assert dco.device_count(text) == 6
    assert dco.device_count(text.replace('.subckt dco_inv a y', '.subckt dco_inv2 a y')) == 4
    with pytest.raises(dco.BenchError):
        dco.device_count('.subckt dco a\nx1 a dco\n.ends\n')


def leaf_folder(tmp_path, skip=()):
    folder = tmp_path / 'leaves'
    folder.mkdir()
    for name in dco.calls((ROOT / 'benches' / 'dco.sp').read_text()) + ['dco_hdr']:
        if name not in skip and name != 'dco_main':
            (folder / f'{name}.spice').write_text(f'.subckt {name} a b\n.ends\n')
    return folder


def run_range(tmp_path, logs, netlist=DCO_NETLIST, skip=()):
    work = tmp_path / 'run'
    work.mkdir()
    (tmp_path / 'cells.spice').write_text(netlist)
    binary = fake_ngspice(tmp_path, logs)
    env = dict(os.environ, PATH=f'{binary}:{os.environ["PATH"]}', SIGNOFF_DIR=str(work),
               SIGNOFF_HEADER=str(tmp_path / 'header.spice'), SIGNOFF_NETLIST=str(tmp_path / 'cells.spice'))
    (tmp_path / 'lvs.spice').write_text(LVS_NETLIST)
    command = [sys.executable, str(SCRIPT), '--range', '--leaves', str(leaf_folder(tmp_path, skip)),
               '--schematic', str(tmp_path / 'lvs.spice')]
    return subprocess.run(command, env=env, capture_output=True, text=True, cwd=ROOT), work


def test_range_mode_runs_the_range_deck_alone_on_the_given_dco(tmp_path):
    done, work = run_range(tmp_path, {'dco.sp': RANGE_LOG})
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values['fmin_mhz'] == [199.778]
    assert values['f_b0_c0_mhz'] == [270.711]
    assert 'code_step_ps' not in values and len(values['cpu_min']) == 1
    assert values['devices_schematic'] == [2]
    assert values['devices_extracted'] == [1]
    assert not (work / 'dco_step.sp').exists()

    deck = (work / 'dco.sp').read_text()
    assert 'set start_runs = 0' in deck.splitlines() and 'set start_runs = 1' not in deck
    assert deck.splitlines()[2] == f'.include {tmp_path / "cells.spice"}'
    assert 'spice/dco.spice' not in deck
    assert f'.include {work / "dco_wrapper.spice"}' in deck
    assert f'.include {tmp_path / "leaves" / "dco_hdr.spice"}' in deck
    assert f'.include {tmp_path / "leaves" / "cnt_capture.spice"}' in deck
    wrapper = (work / 'dco_wrapper.spice').read_text()
    assert '.subckt dco_main ' in wrapper and '.subckt dco_header ' in wrapper
    assert '.subckt dco ' not in wrapper and 'cwire' not in wrapper


def test_range_mode_needs_dco_in_the_netlist(tmp_path):
    done, _ = run_range(tmp_path, {'dco.sp': RANGE_LOG}, netlist='.subckt dco_main a b\n.ends\n')
    assert done.returncode != 0
    assert 'holds no .subckt dco' in done.stderr
    assert 'fmin_mhz' not in done.stdout


def test_range_mode_with_a_leaf_missing_fails(tmp_path):
    done, _ = run_range(tmp_path, {'dco.sp': RANGE_LOG}, skip=('dco_hdr',))
    assert done.returncode != 0
    assert 'dco_hdr.spice is missing' in done.stderr


def test_range_mode_ngspice_error_fails(tmp_path):
    done, _ = run_range(tmp_path, {'dco.sp': RANGE_LOG + 'Error: unknown subckt: xdco.xhead\n'})
    assert done.returncode != 0
    assert 'fmin_mhz' not in done.stdout


def test_range_mode_on_a_deck_without_the_start_setting_fails(tmp_path):
    deck = tmp_path / 'dco.sp'
    deck.write_text((ROOT / 'benches' / 'dco.sp').read_text().replace('set start_runs = 1', 'set start_runs=1'))
    with pytest.raises(dco.BenchError):
        dco.deck_text(deck, 'h.spice', 'n.spice', settings=dco.RANGE_ONLY)


def test_schematic_decks_keep_the_start_runs():
    deck = dco.deck_text(ROOT / 'benches' / 'dco.sp', 'h.spice', 'n.spice')
    assert 'set start_runs = 1' in deck.splitlines()
