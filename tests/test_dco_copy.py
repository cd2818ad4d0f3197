import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
WIRE = ('legs', 'wire_fixed', 'wire_leg', 'wire_unit')


def body(text, name):
    """Lines of one .subckt, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ['.subckt', name]:
            inside = True
        elif inside and words[:1] == ['.ends']:
            return lines
        elif inside and line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        elif inside:
            lines.append(line)
    raise ValueError(f'no subcircuit {name}')


def stage(lines, output, wired=True):
    """Leg multipliers of the stage that drives output, its band complement multipliers, the wire parameters
    and the wire element on output."""
    legs, inverters, wire, element = {}, {}, {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        multiplier = next((int(w[2:]) for w in words if w.startswith('m=')), 1)
        if 'dco_leg' in words and words[words.index('dco_leg') - 1] == output:
            legs[re.sub(r'\d+(_\d)?$', r'\1', words[0])] = multiplier
        elif 'dco_inv' in words and words[0].startswith('xbandb'):
            inverters[words[0]] = multiplier
        elif words[0] == '.param' and words[1] in WIRE:
            wire[words[1]] = ''.join(line.split('=', 1)[1].split())
        elif words[0].startswith('cwire') and words[1] == output:
            element = ' '.join(words[2:])
    if sorted(legs) != ['xbase', 'xleg_0', 'xleg_1', 'xleg_2'] or len(inverters) != 3 or sorted(wire) != sorted(WIRE):
        raise ValueError(f'stage on {output}: legs {legs}, inverters {inverters}, wire {wire}')
    if wired and element is None:
        raise ValueError(f'stage on {output}: no wire element')
    return legs, inverters, wire, element


def ring():
    return body((ROOT / 'spice' / 'dco.spice').read_text(), 'dco')


def copy():
    return body((ROOT / 'spice' / 'phasesync.spice').read_text(), 'refmatch')


def counted(wire):
    found = re.fullmatch(r'\{([\d+]+)\}', wire['legs'])
    if not found:
        raise ValueError(f'legs = {wire["legs"]} is not a sum of leg counts')
    return sum(int(n) for n in found.group(1).split('+'))


def test_wire_counts_the_legs_of_every_stage():
    first = stage(ring(), 'p0')
    for k in range(5):
        legs, _, wire, element = stage(ring(), f'p{k}')
        assert counted(wire) == sum(legs.values())
        assert element == first[3] and 'legs' in element


def test_reference_copy_matches_stage_0():
    assert stage(copy(), 'p0m') == stage(ring(), 'p0')


def test_reference_copy_load_matches_stage_1():
    assert stage(copy(), 'nl1', wired=False)[0] == stage(ring(), 'p1')[0]


def test_a_changed_copy_is_seen():
    lines = [line.replace('dco_leg m=10', 'dco_leg m=12', 1) if line.startswith('xleg0_2') else line for line in copy()]
    assert stage(lines, 'p0m') != stage(ring(), 'p0')
    lines = [re.sub(r'(\.param wire_leg = )\S+', r'\g<1>9.99f', line) for line in copy()]
    assert stage(lines, 'p0m') != stage(ring(), 'p0')
    lines = [line.replace('(127 + 63)', '127') for line in copy()]
    assert stage(lines, 'p0m') != stage(ring(), 'p0')


def test_missing_pieces_fail():
    with pytest.raises(ValueError):
        stage([line for line in copy() if not line.startswith('xleg0_1')], 'p0m')
    with pytest.raises(ValueError):
        stage([line for line in copy() if not line.startswith('cwire0')], 'p0m')
    with pytest.raises(ValueError):
        stage([line for line in copy() if 'wire_unit =' not in line], 'p0m')
    with pytest.raises(ValueError):
        counted({'legs': '{legs_base * 2}'})
    with pytest.raises(ValueError):
        body('.subckt other a b\n.ends\n', 'dco')
