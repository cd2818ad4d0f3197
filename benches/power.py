#!/usr/bin/env python3
"""Supply power at 600 MHz in lock with the replicas off: the main macro and the idle replicas on decks of their own."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

BLOCKS = ('dco', 'counter', 'divider', 'phasesync', 'refbuf', 'banklatch', 'bbpd', 'lockdet', 'outbuf',
          'rislok_analog')
TOP = ROOT / 'spice' / 'rislok_analog.spice'

# Band 5 and coarse 62 with the fine code at mid-range put the ring near 600 MHz at tt on the band plan of 8 + 2,
# 4 and 10 legs of 2.8/1.4 um with the drawn stage's wire.
BAND = 5
COARSE = 62
RATIO = 24
WINDOW_COUNT = 8
TARGET_MHZ = 600
TARGET_TOLERANCE = 0.02

REF_PERIOD = 40e-9
REF_START = 2e-9
SETTLE = 4e-9
STEP = 40e-12
OUTPUT_LOAD = '500f'
LOGIC_LOAD = '5f'


class BenchError(Exception):
    pass


def fine_mid(ports):
    """Mid-range fine code for as many fine bits as the block has."""
    width = sum(1 for port in ports if re.fullmatch(r'f\d+', port))
    return 1 << (width - 1) if width else 0


CODES = re.compile(r'(band|rep_band|c|f|n|m)(\d+)')
OUTPUTS = re.compile(r'early|in_window|in_near|sdm_clk|fb|(cnt|ph)_(main|l|h)\d+')


def code_inputs(ports, ramp):
    """Voltage sources for every code and ratio port, levels from the bits of the settings."""
    settings = {'band': BAND, 'rep_band': BAND, 'c': COARSE, 'f': fine_mid(ports), 'n': RATIO, 'm': WINDOW_COUNT}
    lines = []
    for port in ports:
        match = CODES.fullmatch(port)
        if match:
            level = (settings[match[1]] >> int(match[2])) & 1
            lines.append(f'v{port} {port} 0 {ramp if level else 0}')
    return lines


def output_loads(ports, handled):
    """A logic input on every output, estimate. A port that is neither handled, a code nor a known output
    is an error rather than a floating net."""
    lines = []
    for port in ports:
        if port in handled or CODES.fullmatch(port):
            continue
        if not OUTPUTS.fullmatch(port):
            raise BenchError(f'port {port} is not known to the power bench')
        lines.append(f'cl_{port} {port} 0 {LOGIC_LOAD}')
    return lines


def main_deck(includes, ports, clock_load, threshold):
    ramp = 'pwl(0 0 1n {vdd})'
    stop = REF_START + SETTLE + REF_PERIOD
    lines = ['* main macro at 600 MHz'] + [f'.include {path}' for path in includes]

    # A whole-macro operating point fails source stepping, so the run starts from zero with the supply
    # and every high input ramped over 1 ns (uic).
    lines += ['vsup vdd 0 ' + ramp, 'vgnd vss 0 0']
    lines += [f'vref ref_src 0 pulse(0 {{vdd}} {REF_START:.3e} 200p 200p {REF_PERIOD / 2 - 200e-12:.4e} '
              f'{REF_PERIOD:.3e})', 'rref ref_src ref_in 50']
    lines += code_inputs(ports, ramp) + [f'vrun run 0 {ramp}']
    lines.append(f'xmain {" ".join(ports)} rislok_main')
    lines.append(f'cout clk_out 0 {OUTPUT_LOAD}')
    lines += output_loads(ports, ('vdd', 'vss', 'ref_in', 'run', 'clk_out', 'clk_ref'))

    # logic and replica clock inputs, the latter as measured on the replica deck
    lines.append(f'cl_clk_ref clk_ref 0 {LOGIC_LOAD}')
    lines.append(f'crep clk_ref 0 {clock_load:.4e}')

    start = REF_START + SETTLE
    lines += ['.option method=trap klu', '.control', 'set num_threads=1', f'tran {STEP:.3e} {stop:.4e} uic',
              f'meas tran supply_current avg i(vsup) from={start:.4e} to={stop:.4e}',
              f'meas tran supply_volts avg v(vdd) from={start:.4e} to={stop:.4e}',
              f'meas tran ring_first when v(xmain.p0)={threshold:.4f} rise=5',
              f'meas tran ring_last when v(xmain.p0)={threshold:.4f} rise=20',
              'let ring_mhz = 15 / (ring_last - ring_first) / 1e6',
              'let main_mw = -supply_current * supply_volts * 1e3',
              'print ring_mhz', 'print main_mw', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def replica_deck(includes, ports):
    ramp = 'pwl(0 0 1n {vdd})'
    edge = 4e-9
    start = edge - 1e-9
    stop = start + REF_PERIOD
    lines = ['* idle replicas'] + [f'.include {path}' for path in includes]

    # The operating point of the unpowered rings fails every stepping method, so this run starts from zero
    # as well. The replica supply nodes are still charging through the headers during the window, so
    # the figure is an upper bound of the settled leakage.
    lines += ['vsup vdd 0 ' + ramp, 'vgnd vss 0 0', 'ven rep_en 0 0']
    lines += code_inputs(ports, ramp)

    # clk_ref from the reference buffer, through a sense source to the replicas' capture inputs
    lines += [f'vref ref_src 0 pulse(0 {{vdd}} {edge:.3e} 200p 200p {REF_PERIOD / 2 - 200e-12:.4e} {REF_PERIOD:.3e})',
              'rref ref_src ref_in 50', 'vbuf vbuf 0 ' + ramp, 'xbuf vbuf 0 ref_in clk_drive refbuf',
              'vsense clk_drive clk_ref 0']
    lines.append(f'xrep {" ".join(ports)} rislok_replicas')
    lines += output_loads(ports, ('vdd', 'vss', 'clk_ref', 'rep_en'))

    lines += ['.option method=trap klu', '.control', 'set num_threads=1', f'tran 50p {stop:.4e} uic',
              f'meas tran supply_current avg i(vsup) from={start:.4e} to={stop:.4e}',
              f'meas tran supply_volts avg v(vdd) from={start:.4e} to={stop:.4e}',
              f'meas tran clock_charge integ i(vsense) from={start:.4e} to={edge + REF_PERIOD / 4:.4e}',
              'let replicas_mw = -supply_current * supply_volts * 1e3',
              'let clock_load_f = clock_charge / supply_volts',
              'print replicas_mw', 'print clock_load_f', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def run_deck(text, name, workdir, expected):
    """One ngspice batch run; returns the figures it printed."""
    path = workdir / f'{name}.sp'
    path.write_text(text)
    log = workdir / f'{name}.log'
    with log.open('w') as handle:
        result = subprocess.run(['ngspice', '-b', path.name], cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors='replace')
    if result.returncode != 0 or re.search(r'^\s*error|failed!', output, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f'ngspice failed on {name} (see {log})')
    try:
        return measure.printed_values(output, expected)
    except ValueError as error:
        raise BenchError(f'{name}: {error} (see {log})') from None


def main():
    try:
        includes = [os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']]
        workdir = Path(os.environ['SIGNOFF_DIR'])
        vdd = float(os.environ['SIGNOFF_VDD'])
    except (KeyError, ValueError) as error:
        raise BenchError(f'signoff environment incomplete: {error}') from None
    includes += [str(ROOT / 'spice' / f'{block}.spice') for block in BLOCKS]
    top = TOP.read_text()

    replicas = run_deck(replica_deck(includes, measure.subckt_ports(top, 'rislok_replicas')), 'replicas', workdir,
                        ('replicas_mw', 'clock_load_f'))
    main_figures = run_deck(main_deck(includes, measure.subckt_ports(top, 'rislok_main'),
                                      replicas['clock_load_f'], vdd / 2), 'main', workdir, ('ring_mhz', 'main_mw'))

    ring = main_figures['ring_mhz']
    if abs(ring / TARGET_MHZ - 1) > TARGET_TOLERANCE:
        raise BenchError(f'ring at {ring:.1f} MHz, more than {TARGET_TOLERANCE:.0%} off {TARGET_MHZ} MHz')
    print(f'ring_mhz = {ring:.2f}')
    print(f'main_mw = {main_figures["main_mw"]:.4f}')
    print(f'replicas_mw = {replicas["replicas_mw"]:.6f}')
    print(f'replica_clock_load_ff = {replicas["clock_load_f"] * 1e15:.3f}')
    print(f'total_mw = {main_figures["main_mw"] + replicas["replicas_mw"]:.4f}')


if __name__ == '__main__':
    try:
        main()
    except BenchError as error:
        print(f'power: {error}', file=sys.stderr)
        sys.exit(1)
    finally:
        used = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime
        print(f'cpu_min = {seconds / 60:.3f}')
