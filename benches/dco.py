#!/usr/bin/env python3
"""dco bench: the tuning-range deck, then the code-step deck, one ngspice run at a time (--range: the first alone)."""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import codestep  # noqa: E402

DECKS = ('dco.sp', 'dco_step.sp')
RANGE_DECK = 'dco.sp'
DCO_SOURCE = '.include $ROOT/spice/dco.spice'
RANGE_ONLY = (('set start_runs = 1', 'set start_runs = 0'),)
KIT_DEVICE = re.compile(r'sky130_fd_pr__\w+', re.IGNORECASE)
FIGURE = re.compile(r'^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])')
ERROR_LINE = re.compile(r'^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|source stepping failed|'
                        r'no such vector|failed!|could not find|unknown subckt', re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def deck_text(path, header, netlist, source=None, settings=()):
    """The deck as written, behind the corner's models and cells, with $ROOT resolved.

    source replaces the deck's include of spice/dco.spice, for a run on a netlist that holds dco itself, and
    settings are (line, replacement) pairs, each of whose lines the deck must hold exactly once."""
    if not path.is_file():
        raise BenchError(f'{path} is missing')
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f'{path} is empty')
    body = lines[1:]
    if source is not None:
        if DCO_SOURCE not in body:
            raise BenchError(f'{path} has no line "{DCO_SOURCE}" to replace')
        body = [source if line == DCO_SOURCE else line for line in body]
    for line, replacement in settings:
        if body.count(line) != 1:
            raise BenchError(f'{path} has {body.count(line)} lines "{line}" where one is expected')
        body = [replacement if each == line else each for each in body]
    body = '\n'.join(body).replace('$ROOT', str(ROOT))
    return f'{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n'


def calls(text):
    """Subcircuits that the X lines of a netlist or deck call, control section left out."""
    text = re.sub(r'(?ims)^\.control\b.*?^\.endc\b', '', text)
    text = re.sub(r'\n\+', ' ', text)
    found = []
    for line in text.splitlines():
        words = re.split(r'\s\$', line, maxsplit=1)[0].split()
        if words and words[0][0] in 'xX':
            plain = [word for word in words[1:] if '=' not in word]
            if plain:
                found.append(plain[-1].lower())
    return found


def defined(text):
    return {name.lower() for name in re.findall(r'(?im)^\.subckt\s+(\S+)', text)}


def range_source(workdir, netlist, leaves=ROOT / 'build' / 'netlist'):
    """Include lines for a run of the range deck on a netlist that holds dco: the wrapper and header of
    spice/dco.spice without its dco, then the schematic leaves of the header and of the deck's loads."""
    if not Path(netlist).is_file():
        raise BenchError(f'{netlist} is missing')
    netlist_text = Path(netlist).read_text(errors='replace')
    if 'dco' not in defined(netlist_text):
        raise BenchError(f'{netlist} holds no .subckt dco')
    source = (ROOT / 'spice' / 'dco.spice').read_text()
    wrapper, count = re.subn(r'(?ims)^\.subckt\s+dco\s.*?^\.ends\b[^\n]*\n', '', source)
    if count != 1:
        raise BenchError(f'spice/dco.spice holds {count} subcircuits dco, not one')
    (workdir / 'dco_wrapper.spice').write_text(wrapper)

    deck = (ROOT / 'benches' / RANGE_DECK).read_text()
    known = defined(netlist_text) | defined(wrapper)
    needed = [name for name in dict.fromkeys(calls(deck) + calls(wrapper))
              if name not in known and not KIT_DEVICE.fullmatch(name)]
    lines = [f'.include {workdir / "dco_wrapper.spice"}']
    for name in needed:
        path = Path(leaves) / f'{name}.spice'
        if not path.is_file():
            raise BenchError(f'{path} is missing for {name}; run make netlists')
        lines.append(f'.include {path}')
    return '\n'.join(lines)


def device_count(text, cell='dco'):
    """Devices of one subcircuit, each call of a subcircuit that the text defines counted by its own devices;
    a netlist without the cell is an error."""
    bodies = {match.group(1).lower(): match.group(2).splitlines()
              for match in re.finditer(r'(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b', text)}

    def count(name, seen):
        if name not in bodies:
            raise BenchError(f'no .subckt {name} to count')
        if name in seen:
            raise BenchError(f'.subckt {name} calls itself')
        total = 0
        for line in bodies[name]:
            words = line.split()
            if not words or words[0][0] not in 'XxMm':
                continue
            called = next((word.lower() for word in reversed(words) if '=' not in word), '')
            total += count(called, seen | {name}) if words[0][0] in 'Xx' and called in bodies else 1
        return total

    return count(cell.lower(), frozenset())


def run_deck(name, workdir, header, netlist, source=None, settings=()):
    """Runs one deck in workdir and returns its log; an ngspice error or a non-zero exit is a failure."""
    deck = workdir / name
    deck.write_text(deck_text(ROOT / 'benches' / name, header, netlist, source, settings))
    log = deck.with_suffix('.log')
    with log.open('w') as handle:
        result = subprocess.run(['ngspice', '-b', deck.name], cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors='replace')
    if result.returncode != 0:
        raise BenchError(f'ngspice stopped with {result.returncode} on {name} (see {log})')
    error = ERROR_LINE.search(text)
    if error:
        line = text[text.rfind('\n', 0, error.start()) + 1:text.find('\n', error.start())]
        raise BenchError(f'{name}: {line.strip()} (see {log})')
    return text


def figures(text):
    """'name = number' lines in the order printed, cpu_min left out."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) != 'cpu_min':
            found.append((match.group(1), float(match.group(2))))
    return found


def step_lines(path):
    steps, spread, period = codestep.step_figures(codestep.load(path))
    lines = [f'# code steps in a ring of {period * 1e9:.3f} ns, against its twin stepped at once']
    for name, step in steps.items():
        lines.append(f'code_step_{name}_ps = {step["phase"] * 1e12:.4f}')
        lines.append(f'code_skew_{name}_ps = {step["skew"] * 1e12:.3f}')
    worst = max(abs(step['phase']) for step in steps.values())
    lines.append(f'code_step_ps = {worst * 1e12:.4f}')
    lines.append(f'code_skew_ps = {max(step["skew"] for step in steps.values()) * 1e12:.3f}')
    lines.append(f'code_step_spread_ps = {spread * 1e12:.4f}')
    return lines


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--range', action='store_true',
                        help='the tuning-range deck alone, on a netlist that holds dco (such as the extracted one)')
    parser.add_argument('--leaves', default=ROOT / 'build' / 'netlist', type=Path,
                        help='folder of the schematic leaves that the range deck needs beside dco')
    parser.add_argument('--schematic', default=ROOT / 'build' / 'lvs' / 'dco.spice', type=Path,
                        help='netlist that the layout is matched against, whose devices are counted beside it')
    args = parser.parse_args(argv)
    try:
        header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
        workdir = Path(os.environ['SIGNOFF_DIR'])
    except KeyError as missing:
        raise BenchError(f'{missing} is not set; run the bench through signoff') from None

    # The drawn DCO comes from the netlist in place of spice/dco.spice's; its wrapper, header and the deck's
    # loads stay schematic.
    if args.range:
        found = figures(run_deck(RANGE_DECK, workdir, header, netlist, range_source(workdir, netlist, args.leaves),
                                 RANGE_ONLY))
        if not found:
            raise BenchError(f'{RANGE_DECK} printed no figure')
        print('\n'.join(f'{key} = {value:.6g}' for key, value in found))

        # The extracted netlist keeps a device a finger; the LVS netlist has them merged as m
        schematic = args.schematic
        if not schematic.is_file():
            raise BenchError(f'{schematic} is missing; run make lvs')
        print(f'devices_extracted = {device_count(Path(netlist).read_text(errors="replace"))}')
        print(f'devices_schematic = {device_count(schematic.read_text())}')
        return

    output = []
    for name in DECKS:
        found = figures(run_deck(name, workdir, header, netlist))
        if not found:
            raise BenchError(f'{name} printed no figure')
        output += [f'{key} = {value:.6g}' for key, value in found]
    try:
        output += step_lines(workdir / 'dco_step.dat')
    except (codestep.StepError, ValueError) as error:
        raise BenchError(f'code step: {error}') from None
    print('\n'.join(output))


if __name__ == '__main__':
    try:
        main()
    except BenchError as error:
        print(f'dco bench failed: {error}', file=sys.stderr)
        print(f'cpu_min = {cpu_minutes():.3f}')
        sys.exit(1)
    print(f'cpu_min = {cpu_minutes():.3f}')
