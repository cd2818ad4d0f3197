import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'lvs'
SCRIPT = ROOT / 'layout' / 'lvs_netlist.py'
sys.path.insert(0, str(ROOT / 'layout'))
import lvs_netlist  # noqa: E402


def netlist():
    return lvs_netlist.build(CASES / 'block.spice', 'blk', CASES / 'leaves')


def element(text, name):
    found = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


def test_ideal_capacitors_dropped():
    text = netlist()
    names = [line.split()[0].lower() for line in text.splitlines() if line and not line.startswith(('*', '.'))]
    assert not [name for name in names if name.startswith('c')]
    assert 'cwire' not in text.lower()


def test_devices_and_parameters_kept():
    text = netlist()
    assert '.param wire_load=6f' in text
    assert '.param unit_load={2*wire_load}' in text
    assert element(text, 'xinv0') == 'xinv0 vdd vss a n1 inv'
    assert element(text, 'XM2').startswith('XM2 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42')
    assert '.subckt inv vdd vss a y' in text
    assert '.subckt wrapper' not in text


def test_continuation_lines_joined():
    text = netlist()
    assert element(text, 'xdrv0') == 'xdrv0 vdd vss y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2'
    assert element(text, 'XM1').endswith("as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1")


def test_multiplied_instance_written_out():
    text = netlist()
    first = element(text, 'xstack0_XM1').split()
    second = element(text, 'xstack0_XM2').split()
    assert first[1:5] == ['y', 'n1', 'xstack0_mid', 'vss']
    assert second[1:5] == ['xstack0_mid', 'vdd', 'vss', 'vss']
    assert 'm=4' in first and 'mult=4' in first
    assert 'm=8' in second and 'mult=8' in second
    assert 'm=2' not in second and 'mult=2' not in second
    assert '.subckt stack' not in text


def test_multiplier_expression_kept_as_product():
    assert lvs_netlist.times('{legs}', '2') == '{(legs)*(2)}'
    assert lvs_netlist.times('3', '2') == '6'


def test_command_writes_file(tmp_path):
    out = tmp_path / 'lvs' / 'blk.spice'
    subprocess.run([sys.executable, SCRIPT, CASES / 'block.spice', 'blk', '--leaves', CASES / 'leaves', '-o', out],
                   check=True)
    assert out.read_text() == netlist()


def test_missing_source_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / 'absent.spice', 'blk', '--leaves', CASES / 'leaves',
                             '-o', tmp_path / 'out.spice'], capture_output=True, text=True)
    assert result.returncode != 0
    assert 'absent.spice is missing' in result.stderr
    assert not (tmp_path / 'out.spice').exists()


def test_missing_top_fails():
    with pytest.raises(lvs_netlist.NetlistError, match='no .subckt ring'):
        lvs_netlist.build(CASES / 'block.spice', 'ring', CASES / 'leaves')


def test_missing_leaf_file_fails(tmp_path):
    shutil.copy(CASES / 'leaves' / 'inv.spice', tmp_path)
    with pytest.raises(lvs_netlist.NetlistError, match='stack.spice is missing'):
        lvs_netlist.build(CASES / 'block.spice', 'blk', tmp_path)


def test_leaf_file_without_its_subcircuit_fails(tmp_path):
    shutil.copy(CASES / 'leaves' / 'inv.spice', tmp_path)
    (tmp_path / 'stack.spice').write_text((CASES / 'leaves' / 'stack.spice').read_text().replace('stack', 'stak'))
    with pytest.raises(lvs_netlist.NetlistError, match='holds no .subckt stack'):
        lvs_netlist.build(CASES / 'block.spice', 'blk', tmp_path)


def test_unclosed_subcircuit_fails(tmp_path):
    (tmp_path / 'block.spice').write_text('.subckt blk a y\nxinv0 vdd vss a y inv\n')
    with pytest.raises(lvs_netlist.NetlistError, match='no .ends'):
        lvs_netlist.build(tmp_path / 'block.spice', 'blk', CASES / 'leaves')
