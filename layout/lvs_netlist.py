#!/usr/bin/env python3
"""LVS schematic of a SPICE block: the block without its wire estimates, and its leaves without ideal capacitors."""
import argparse
import re
import sys
from pathlib import Path

KIT_DEVICE = re.compile(r'sky130_fd_pr__\w+', re.IGNORECASE)
TOKEN = re.compile(r"""(?:[^\s'"{}]+|'[^']*'|"[^"]*"|\{[^}]*\})+""")


class NetlistError(Exception):
    pass


def logical_lines(path):
    """Lines of a SPICE file with '+' continuations joined and inline '$' comments cut."""
    if not Path(path).is_file():
        raise NetlistError(f'{path} is missing')
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = re.split(r'\s\$', raw, maxsplit=1)[0].rstrip()
        if text.startswith('+'):
            if not lines:
                raise NetlistError(f'{path}: continuation line with nothing before it')
            lines[-1] += ' ' + text[1:].strip()
        elif text.strip() and not text.lstrip().startswith('*'):
            lines.append(text.strip())
    return lines


def split_line(line):
    words = TOKEN.findall(line)
    if TOKEN.sub('', line).strip():
        raise NetlistError(f'unbalanced quote or brace in: {line}')
    return words


def subcircuits(path):
    """{name: (ports, body lines)} of every subcircuit in the file, and the lines outside them."""
    found, outside, current = {}, [], None
    for line in logical_lines(path):
        words = split_line(line)
        keyword = words[0].lower()
        if keyword == '.subckt':
            if current:
                raise NetlistError(f'{path}: .subckt {words[1]} opens inside .subckt {current}')
            current = words[1].lower()
            if current in found:
                raise NetlistError(f'{path}: .subckt {current} is defined twice')
            found[current] = (words[2:], [])
        elif keyword == '.ends':
            if not current:
                raise NetlistError(f'{path}: .ends without .subckt')
            current = None
        elif current:
            found[current][1].append(line)
        else:
            outside.append(line)
    if current:
        raise NetlistError(f'{path}: .subckt {current} has no .ends')
    return found, outside


def instance_parts(words):
    """(nodes, model, {parameter: value}) of an X line."""
    plain = [word for word in words[1:] if '=' not in word]
    values = dict(word.split('=', 1) for word in words[1:] if '=' in word)
    if not plain:
        raise NetlistError(f'{words[0]} names no subcircuit')
    return plain[:-1], plain[-1], {key.lower(): value for key, value in values.items()}


def times(first, second):
    """m of a device inside a multiplied instance, as a number where both are numbers."""
    try:
        product = float(first.strip("'{}")) * float(second.strip("'{}"))
    except ValueError:
        return f"{{({first.strip(chr(39) + '{}')})*({second.strip(chr(39) + '{}')})}}"
    return f'{product:g}'


class Leaves:
    """Leaf subcircuits read from one folder, a file each, with their ideal capacitors dropped."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cells = {}

    def get(self, name):
        if name not in self.cells:
            path = self.folder / f'{name}.spice'
            found, _ = subcircuits(path)
            if name not in found:
                raise NetlistError(f'{path} holds no .subckt {name}')
            ports, body = found[name]
            if any('=' in port for port in ports):
                raise NetlistError(f'{path}: .subckt {name} takes parameters, which this script does not pass on')
            self.cells[name] = (ports, [line for line in body if not line[0] in 'cC'])
        return self.cells[name]


def flattened(words, leaves):
    """Device lines of an instance with m, written out.

    netgen and signoff's LVS take m on a subcircuit call as that many copies, each with its own inner nodes,
    where ngspice multiplies every element inside and the copies share their inner nodes. The drawn legs and
    units share theirs as ngspice does, so such an instance is written as its leaf's devices with m multiplied
    and inner nodes named INSTANCE_NODE."""
    name = words[0]
    nodes, model, values = instance_parts(words)
    multiple = values.pop('m')
    if values:
        raise NetlistError(f'{name}: parameters {sorted(values)} beside m can not be flattened')
    ports, body = leaves.get(model.lower())
    if len(ports) != len(nodes):
        raise NetlistError(f'{name} has {len(nodes)} nodes and {model} has {len(ports)} ports')
    outer = dict(zip((port.lower() for port in ports), nodes))

    lines = []
    for line in body:
        inner = split_line(line)
        if inner[0].lower().startswith('.param'):
            raise NetlistError(f'{model} holds .param lines, which can not be flattened into {name}')
        if not inner[0][0] in 'xX':
            raise NetlistError(f'{model}: {inner[0]} is no subcircuit call, which this script does not flatten')
        inner_nodes, inner_model, inner_values = instance_parts(inner)
        renamed = [outer.get(node.lower(), node if node == '0' else f'{name}_{node}') for node in inner_nodes]
        if KIT_DEVICE.fullmatch(inner_model):
            scaled = [word for word in inner[len(inner_nodes) + 2:] if word.split('=')[0].lower() not in ('m', 'mult')]
            scaled.append(f'm={times(multiple, inner_values.get("m", "1"))}')
            if 'mult' in inner_values:
                scaled.append(f'mult={times(multiple, inner_values["mult"])}')
            lines.append(' '.join([f'{name}_{inner[0]}', *renamed, inner_model, *scaled]))
        else:
            others = [f'{key}={value}' for key, value in inner_values.items() if key != 'm']
            call = [f'{name}_{inner[0]}', *renamed, inner_model, *others, f'm={times(multiple, inner_values.get("m", "1"))}']
            lines += flattened(call, leaves)
    return lines


def build(source, top, folder):
    """Text of the LVS netlist: the top subcircuit, then every leaf that it calls."""
    found, outside = subcircuits(source)
    if top not in found:
        raise NetlistError(f'{source} holds no .subckt {top}')
    ports, body = found[top]
    leaves = Leaves(folder)

    kept, called = [], []
    for line in body:
        words = split_line(line)
        if words[0].lower().startswith('cwire'):
            continue
        if words[0][0] in 'xX':
            _, model, values = instance_parts(words)
            if KIT_DEVICE.fullmatch(model):
                kept.append(line)
            elif values.get('m', '1') != '1':
                kept.append(f'* {words[0]}: {model} with m={values["m"]}, written out')
                kept += flattened(words, leaves)
            else:
                called.append(model.lower())
                kept.append(line)
        else:
            kept.append(line)

    # leaves that stay subcircuits, and the ones they call
    written, pending = [], list(dict.fromkeys(called))
    while pending:
        name = pending.pop(0)
        written.append(name)
        for line in leaves.get(name)[1]:
            words = split_line(line)
            if words[0][0] in 'xX':
                model = instance_parts(words)[1].lower()
                if not KIT_DEVICE.fullmatch(model) and model not in written + pending:
                    pending.append(model)

    text = [f'* LVS netlist of {top}, written by layout/lvs_netlist.py from {source} and {folder}/', '']
    text += [line for line in outside if line.lower().startswith('.param')]
    text += [f'.subckt {top} {" ".join(ports)}', *kept, f'.ends {top}', '']
    for name in written:
        leaf_ports, leaf_body = leaves.get(name)
        text += [f'.subckt {name} {" ".join(leaf_ports)}', *leaf_body, f'.ends {name}', '']
    return '\n'.join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('source', help='SPICE file holding the top subcircuit')
    parser.add_argument('top', help='name of the top subcircuit')
    parser.add_argument('--leaves', required=True, help='folder of leaf netlists, NAME.spice each')
    parser.add_argument('-o', '--output', required=True)
    args = parser.parse_args(argv)
    text = build(args.source, args.top.lower(), args.leaves.rstrip('/'))
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)


if __name__ == '__main__':
    try:
        main()
    except NetlistError as error:
        sys.exit(f'lvs_netlist: {error}')
