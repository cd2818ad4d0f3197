#!/usr/bin/env python3
"""Closed-loop bench at N = 24 in the two-run form: fit decks, FEA preset, settling run and in-lock run."""
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fea, loopmeasure  # noqa: E402

REF_PERIOD = 40e-9
REF_EDGE = 200e-12
FIRST_EDGE = 1e-9
RATIO = 24
LOW_RATIO = 12
START_ERROR = 2e-9
CYCLES = 40
IN_LOCK_CYCLES = 10
IN_LOCK_OFFSET = 60e-12
IN_LOCK_LAST = 5
WINDOW_COUNT = 8
TOP_COARSE = 127
FINE_FRACTION = 6
STEP = 20e-12
# ngspice drops trtol from 7 to 1 in a deck with XSPICE devices. The in-lock run keeps the 7 of the fit decks
# that its lock code comes from: at the 20 ps limit that moved the ring period by 0.025% and the first edges by
# 3 to 12 ps against trtol 1, and saved about a quarter of the transient (first 120 ns at tt). The settling run keeps trtol 1, because at its
# longer step limit trtol 7 put the reference copy's edge 55 to 80 ps late.
IN_LOCK_TRTOL = 7
# The settling run's ring and divider are phase integrators, which trap integrates exactly, so that run's step
# is left to the truncation-error control of the transistor periphery up to this limit (0.83 against 1.43 s a
# simulated ns at 20 ps without KLU, over the first 150 ns of the settling run at tt).
SETTLING_STEP = 100e-12
# Gates of the 48 stage-0 legs on en, which the behavioural ring does not load. Without them en rose in 49 ps
# against 221 ps in the transistor decks at tt and started the ring about 80 ps early. 95 fF was interpolated
# from runs with 80 and 110 fF; in the whole sign-off run it gave 222, 308 and 175 ps at tt, ss and ff against
# 221, 343 and 170 ps in the in-lock run, so a fixed capacitor is 35 ps fast at ss.
RING_ENABLE_LOAD = 95e-15
# fit decks: run rises before reference edge 0, which restarts the ring
RUN_RISE = 0.5e-9
# the park switch opens this long before the reference edge that restarts the ring
PARK_LEAD = 100e-12
# In the loop runs the logic raises run in reset on reference edge 0, the ring restarts on edge 1, and the
# logic leaves reset before edge 2, which is cycle 0, the first edge at which the detectors see the ring.
RESET_TIME = REF_PERIOD + FIRST_EDGE + 10e-9
LEAD_EDGES = 2
# Flop clock-to-output of the logic. A zero-delay output would race the phase-sync flop on the same edge.
LOGIC_DELAY = 300e-12
# the behavioural ring starts where it stops, p0 high and about to fall
STOP_PHASE = 0.47
ESTIMATE_PERIODS = 4
ESTIMATE_SEED = 1
BARE_SETTLE = 2e-9

SPICE_BLOCKS = ('dco', 'counter', 'divider', 'phasesync', 'refbuf', 'banklatch', 'bbpd', 'lockdet', 'outbuf',
                'rislok_analog')


class BenchError(Exception):
    pass


def fail(message):
    print(f'loop: {message}', file=sys.stderr)
    sys.exit(1)


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


# ports

def subckt_ports(name):
    """Port names of a subcircuit in spice/, continuation lines joined."""
    for path in sorted((ROOT / 'spice').glob('*.spice')):
        lines = path.read_text().splitlines()
        for k, line in enumerate(lines):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == '.subckt' and words[1] == name:
                ports = words[2:]
                for more in lines[k + 1:]:
                    if not more.startswith('+'):
                        break
                    ports += more[1:].split()
                return [port for port in ports if '=' not in port]
    raise BenchError(f'subcircuit {name} not found in spice/')


def instance(label, subckt, nodes=None):
    """Instance line of a subcircuit; a port connects to the node of its own name unless nodes maps it."""
    nodes = dict(vss='0', **(nodes or {}))
    return f'x{label} ' + ' '.join(nodes.get(port, port) for port in subckt_ports(subckt)) + f' {subckt}'


def fine_bits():
    count = len([port for port in subckt_ports('dco') if re.fullmatch(r'f\d+', port)])
    if count == 0:
        raise BenchError('the dco subcircuit has no fine ports')
    return count


def rtl_ports(module='rislok_ctrl'):
    """(direction, name, width) of each port of a module in rtl/, in declaration order."""
    for path in sorted((ROOT / 'rtl').glob('*.sv')):
        text = path.read_text()
        match = re.search(rf'\bmodule\s+{module}\b', text)
        if not match:
            continue
        body = text[match.end():]
        if body.lstrip().startswith('#'):
            depth, index = 0, body.index('(')
            while True:
                depth += {'(': 1, ')': -1}.get(body[index], 0)
                index += 1
                if depth == 0:
                    break
            body = body[index:]
        body = body[body.index('(') + 1:body.index(');')]
        body = re.sub(r'//[^\n]*', '', body)
        ports = []
        for declaration in body.split(','):
            found = re.match(r'\s*(input|output)\s+(?:logic|wire|reg)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*$',
                             declaration)
            if not found:
                raise BenchError(f'{module}: port declaration not understood: {declaration.strip()!r}')
            direction, high, low, name = found.groups()
            width = int(high) - int(low) + 1 if high is not None else 1
            ports.append((direction, name, width))
        return ports
    raise BenchError(f'module {module} not found in rtl/')


# decks

def reference_pwl(edges, step_from, step):
    """25 MHz reference with 200 ps edges, rising edge k at FIRST_EDGE + k periods, step later from step_from."""
    points = [(0.0, 0.0)]
    half = REF_PERIOD / 2
    for k in range(edges):
        t0 = FIRST_EDGE + k * REF_PERIOD + (step if k >= step_from else 0.0)
        points += [(t0, 0.0), (t0 + REF_EDGE, 1.0), (t0 + half, 1.0), (t0 + half + REF_EDGE, 0.0)]
    return ' '.join(f'{t:.6e} {{vdd*{v:g}}}' for t, v in points)


def progress(work, text):
    """One line to the run folder's progress file, which make loop follows while the bench runs."""
    with open(Path(work) / 'progress.txt', 'a') as output:
        output.write(text + '\n')


def supply():
    return float(os.environ.get('SIGNOFF_VDD', '1.8'))


def header():
    return [f'.include {os.environ["SIGNOFF_HEADER"]}', f'.include {os.environ["SIGNOFF_NETLIST"]}']


def includes():
    return [f'.include {ROOT}/spice/{block}.spice' for block in SPICE_BLOCKS]


def levels(prefix, value, width):
    return [f'v{prefix}{k} {prefix}{k} 0 {{vdd*{b}}}' for k, b in enumerate(bits(value, width))]


def parked(en='en', p0='p0', sync='xsync', restart_edge=0):
    """Start from a long park, ring stopped with p0 high ("Loop: ring period depends on how the ring was started").

    An initial condition holds en low, p0 high and both stop flops of the phase sync clear through every
    stepping of the operating point, which a nodeset does not. With en and p0 alone a stop flop could come out
    set and start the ring as soon as en was let go. A switch keeps en low until just before the reference edge
    that restarts the ring; open, it leaves 1e12 ohm on en.
    """
    text = (ROOT / 'spice' / 'phasesync.spice').read_text()
    if not all(re.search(rf'\b{net}\b', text) for net in ('qb1', 'qb2')):
        raise BenchError('the phase sync has no stop flop outputs qb1 and qb2 for the park')
    release = FIRST_EDGE + restart_edge * REF_PERIOD - PARK_LEAD
    return '\n'.join([f'.ic v({en})=0 v({p0})={{vdd}} v({sync}.qb1)=0 v({sync}.qb2)=0',
                      f'spark {en} 0 park 0 park_hold',
                      '.model park_hold sw vt=0.9 vh=0.1 ron=10 roff=1e12',
                      f'vpark park 0 pwl(0 1.8 {release:.4e} 1.8 {release + 20e-12:.4e} 0)'])


class Monitor:
    """Reference-cycle watch of a loop run inside ngspice: the run pauses three quarters of a period after
    each source reference edge from cycle 0 on, writes the cycle's phase error and lock flag to a progress file,
    and, where held is given, ends once the error has stayed within the settling band for that many edges in a
    row."""

    def __init__(self, label, progress, cycles, step_from, start_error, vdd, ref='ref_m', fb='fb', held=None):
        self.label, self.progress, self.cycles = label, progress, cycles
        self.step_from, self.start_error, self.vdd = step_from, start_error, vdd
        self.ref, self.fb, self.held = ref, fb, held

    def pause(self, cycle):
        """Reference edge of the cycle, by the source's timing, plus three quarters of a period: the matched
        reference follows the source by a few ns, and the nearest feedback edge lies within half a period."""
        edge = FIRST_EDGE + (self.step_from + cycle) * REF_PERIOD + self.start_error
        return edge + 0.75 * REF_PERIOD

    def control(self, step, stop):
        """Lines that take the place of the plain tran command."""
        level = self.vdd / 2
        # ngspice's echo drops commas, and < and > in a let are redirections, so the tests use lt, gt and and
        name = re.sub(r'[^\w .=-]', '', self.label)
        lines = [f'echo {name}: running > {self.progress}',
                 'let mon_k = 0', 'let mon_held = 0', 'let mon_last = -1',
                 f'stop when time > {self.pause(0):.6e}',
                 f'tran {step:.3e} {stop:.4e} 0 {step:.3e}',
                 f'while mon_k le {self.cycles}',
                 '  let mon_ref = -1', '  let mon_fb = -1',
                 f'  let mon_rise = mon_k + {self.step_from + 1}',
                 f'  meas tran mon_ref when v({self.ref})={level:.4f} rise=$&mon_rise',
                 '  if mon_ref lt 0',
                 f'    echo {name}: reference edge of cycle $&mon_k missing >> {self.progress}',
                 '    break',
                 '  end',
                 f'  let mon_from = mon_ref - {REF_PERIOD / 2:.4e}',
                 f'  meas tran mon_fb when v({self.fb})={level:.4f} rise=1 td=$&mon_from',
                 f'  let mon_at = mon_ref - 1e-9',
                 '  meas tran mon_lock find v(lock) at=$&mon_at',
                 '  meas tran mon_run find v(run) at=$&mon_at',
                 f'  let mon_flag = mon_lock gt {level:.4f}',
                 f'  let mon_error = mon_fb - mon_ref',
                 f'  let mon_seen = (mon_fb gt 0) and (abs(mon_error) lt {REF_PERIOD / 2:.4e}) and (mon_run gt {level:.4f})',
                 '  if mon_seen',
                 '    let mon_ps = mon_error * 1e12',
                 f'    echo {name} cycle $&mon_k: phase error $&mon_ps ps   lock $&mon_flag >> {self.progress}',
                 '  else',
                 f'    echo {name} cycle $&mon_k: phase error none   lock $&mon_flag >> {self.progress}',
                 '  end',
                 '  let mon_last = mon_k']
        if self.held is not None:
            lines += [f'  if mon_seen and (abs(mon_error) le {loopmeasure.SETTLE_BAND:.4e})',
                      '    let mon_held = mon_held + 1',
                      '  else',
                      '    let mon_held = 0',
                      '  end',
                      f'  if mon_held ge {self.held}',
                      f'    echo {name}: settled and held for {self.held - 1} more cycles so the run ends at cycle $&mon_k >> {self.progress}',
                      '    break',
                      '  end']
        lines += [f'  if mon_k ge {self.cycles}', '    break', '  end',
                  '  let mon_k = mon_k + 1',
                  '  delete all']
        # the last chunk runs to the deck's own stop time
        lines += [f'  if mon_k lt {self.cycles}',
                  f'    let mon_pause = {FIRST_EDGE + self.step_from * REF_PERIOD + self.start_error + 0.75 * REF_PERIOD:.6e}'
                  f' + mon_k * {REF_PERIOD:.4e}',
                  '    stop when time > $&mon_pause',
                  '  end',
                  '  resume',
                  'end',
                  'echo monitor_last_cycle = $&mon_last']
        return lines


def monitor_last_cycle(deck):
    """Last cycle that the run's monitor measured, from the ngspice log."""
    found = re.findall(r'^monitor_last_cycle = (-?\d+)', deck.with_suffix('.log').read_text(errors='replace'), re.M)
    if not found:
        raise BenchError(f'{deck.name}: the monitor printed no last cycle')
    return int(found[-1])


def write_deck(path, title, body, stop, probes, data, step=STEP, xspice_trtol=None, monitor=None):
    deck = [title] + header() + body
    deck += ['.options method=trap klu', '.control', 'set num_threads=1']
    if xspice_trtol is not None:
        deck += [f'set xtrtol={xspice_trtol}']
    deck += [f'save {" ".join(probes)}']
    deck += monitor.control(step, stop) if monitor else [f'tran {step:.3e} {stop:.4e} 0 {step:.3e}']
    deck += ['set wr_singlescale', 'set wr_vecnames', 'option numdgt=12',
             f'wrdata {data} {" ".join(probes)}',
             'echo loop_run_done',
             '.endc', '.end']
    Path(path).write_text('\n'.join(deck) + '\n')


def run_ngspice(deck):
    """One batch run; returns (wall, cpu) seconds. The runs are bounded by their length, not by a timer."""
    log = deck.with_suffix('.log')
    start = time.time()
    with open(log, 'w') as output:
        process = subprocess.Popen(['ngspice', '-b', str(deck)], stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    wall = time.time() - start
    text = log.read_text(errors='replace')
    if code < 0:
        raise BenchError(f'{deck.name} was stopped by signal {-code}, see {log}')
    if code != 0 or 'loop_run_done' not in text:
        raise BenchError(f'{deck.name} failed, see {log}')
    for line in text.splitlines():
        # a monitor's feedback edge is missing while the ring is stopped; the run's figures judge that cycle
        if re.match(r'error: measure\s+mon_fb\b', line.lower()):
            continue
        if line.lower().startswith('error'):
            raise BenchError(f'{deck.name}: {line}')
    return wall, usage.ru_utime + usage.ru_stime


# fit decks on transistors

def bare_deck(work, tag, band, settings, corner):
    """The bare main DCO at (coarse, fine) settings of one band, started by a bench enable, run for about
    four periods of its slowest ring after a short start."""
    from model.dco_table import placeholder
    slowest = placeholder(corner).bands[band].full * 1.3
    body = includes() + ['vdd vdd 0 {vdd}', 'ven en_src 0 pwl(0 0 0.3n 0 0.5n {vdd})', 'ren en_src en 50']
    body += levels('band', band, 3)
    for name, (coarse, fine) in settings.items():
        nodes = {f'c{k}': ('vdd' if b else '0') for k, b in enumerate(bits(coarse, 7))}
        nodes.update({f'f{k}': ('vdd' if b else '0') for k, b in enumerate(bits(fine, fine_bits()))})
        nodes.update({f'p{k}': f'{name}_p{k}' for k in range(5)})
        body.append(instance(f'dco_{name}', 'dco_main', nodes))
    deck = work / f'bare_{tag}.sp'
    deck.with_suffix('.json').write_text(repr(dict(settle=BARE_SETTLE, run=4.5 * slowest, names=list(settings))))
    write_deck(deck, f'Rislok loop fit, bare main DCO in band {band}', body, BARE_SETTLE + 4.5 * slowest + 0.2e-9,
               [f'v({name}_p0)' for name in settings], deck.with_suffix('.dat'))
    return deck, BARE_SETTLE + 4.5 * slowest


def bare_periods(deck, vdd):
    import ast
    window = ast.literal_eval(deck.with_suffix('.json').read_text())
    data = loopmeasure.read_wrdata(deck.with_suffix('.dat'), [f'v({name}_p0)' for name in window['names']])
    periods = {}
    for name in window['names']:
        edges = loopmeasure.rising_edges(data['time'], data[f'v({name}_p0)'], vdd / 2)
        periods[name] = loopmeasure.mean_period(edges, window['settle'], window['settle'] + window['run'])
    return periods


def fit_deck(work, tag, band, coarse, fine, ratio):
    """The main ring with the loads it has in rislok_main, restarted on reference edge 0 from a park.

    The run request rises before edge 0, so the phase sync restarts the ring on that edge, and the divider,
    held at N while run was low, gives its first feedback edge N ring cycles later. That first feedback
    interval is one whole reference period, the average that the counts and the divider see, because the
    counter's capture flops load the ring more while clk_ref is low (doc/notes/loop-reference-load.md).
    The detector and lock detector load fb as they do in the loop.
    """
    body = includes() + ['vdd vdd 0 {vdd}', f'vref ref_src 0 pwl({reference_pwl(2, 99, 0.0)})',
                         'rref ref_src ref_in 50',
                         f'vrun run_src 0 pwl(0 0 {RUN_RISE - 50e-12:.4e} 0 {RUN_RISE:.4e} {{vdd}})',
                         'rrun run_src run 50']
    body += levels('band', band, 3) + levels('c', coarse, 7) + levels('f', fine, fine_bits())
    body += levels('n', ratio, 5) + levels('m', WINDOW_COUNT, 4)
    body += [instance('refbuf', 'refbuf', dict(ref='clk_ref')), 'cref clk_ref 0 15f',
             instance('match', 'refmatch', dict(ref='clk_ref')), 'cref_m ref_m 0 6f',
             instance('sync', 'phasesync', dict(ref='clk_ref')), 'cen en 0 3f',
             instance('dco', 'dco_main'),
             instance('cnt', 'counter', dict(ref='clk_ref')), 'csdm sdm_clk 0 5f',
             instance('div', 'divider', dict(clk='p0')), 'cp0 p0 0 5f', 'cfb fb 0 8f',
             instance('out', 'outbuf', dict(**{'in': 'p0', 'out': 'clk_out'})), 'cload clk_out 0 500f',
             instance('bbpd', 'bbpd'), instance('lockdet', 'lockdet'), parked()]
    probes = ['v(en)', 'v(p0)', 'v(fb)', 'v(ref_m)']
    deck = work / f'fit_{tag}.sp'
    stop = FIRST_EDGE + REF_PERIOD + 5e-9
    write_deck(deck, f'Rislok loop fit, loaded main ring at band {band}, coarse {coarse}, fine {fine}', body,
               stop, probes, deck.with_suffix('.dat'))
    return deck


def fit_figures(deck, ratio, vdd):
    """Ring period up to the first feedback edge after the restart, restart latency and skew."""
    data = loopmeasure.read_wrdata(deck.with_suffix('.dat'), ['v(en)', 'v(p0)', 'v(fb)', 'v(ref_m)'])
    edges = {name: loopmeasure.rising_edges(data['time'], data[f'v({name})'], vdd / 2)
             for name in ('en', 'p0', 'fb', 'ref_m')}
    if len(edges['en']) == 0:
        raise BenchError(f'{deck.name}: the ring did not restart')
    period, latency, skew = loopmeasure.restart_timing(edges['en'], edges['ref_m'], edges['fb'], edges['p0'],
                                                       ratio, REF_PERIOD)
    rise = loopmeasure.rise_time(data['time'], data['v(fb)'], vdd, after=edges['en'][0])
    return dict(period=period, latency=latency, skew=skew, fb_rise=rise)


def band_margins(periods, ratio):
    """Margin of 40N inside each band's four-period counts, in tenths (the band table's rule)."""
    window = ESTIMATE_PERIODS * REF_PERIOD * 10
    return {band: min(window / zero - 40 * ratio, 40 * ratio - window / top)
            for band, (zero, top) in periods.items()}


def pick_band(ratio, corner, measure, start=None):
    """Band of the best margin for N = ratio, measuring only the bands on the way to it.

    The search starts at the band that the dco bench's table picks and walks one band at a time towards the
    end of the nearer limit, while the margin grows. A band's margin falls away from its best on both sides,
    so the walk stops at the band that a search of all eight would pick. measure(band) gives (zero, top)."""
    band = start
    if band is None:
        from model.dco_table import placeholder
        table = placeholder(corner)
        guess = band_margins({b: (table.bands[b].zero, table.bands[b].full) for b in range(8)}, ratio)
        band = max(range(8), key=lambda b: guess[b])
    margin = band_margins({band: measure(band)}, ratio)[band]
    window = ESTIMATE_PERIODS * REF_PERIOD * 10
    while True:
        zero, top = measure(band)
        # the target sits nearer the fast end, so a faster band, one up, may hold it better
        towards = band + 1 if window / zero - 40 * ratio < 40 * ratio - window / top else band - 1
        if not 0 <= towards < 8:
            break
        further = band_margins({towards: measure(towards)}, ratio)[towards]
        if further <= margin:
            break
        band, margin = towards, further
    if margin <= 0:
        raise BenchError(f'no band holds N = {ratio} at {corner}')
    return band, margin


def run_fits(work, vdd, corner, ledger, ratios=(RATIO, LOW_RATIO)):
    """Band lines for each N of ratios at the corner, N = 24 first.

    The slopes and ends come from the bare DCO, cheap decks because parsing grows faster than the device
    count. The loads on p0 (counter, divider, phase sync, output buffer, wires) slow only stage 0 by a
    fixed charge, so a loaded ring is the bare ring plus an offset, which one deck of the loaded ring near the
    lock code measures together with the restart latency and skew. The offset scales with the band's drive,
    as the coarse step does, for the N = 12 band.
    """
    fine_mid = 1 << (fine_bits() - 1)
    bare = {}

    def measure(band):
        if band not in bare:
            deck, length = bare_deck(work, f'b{band}', band, dict(zero=(0, fine_mid), top=(TOP_COARSE, fine_mid)),
                                     corner)
            ledger.add('fit', *run_ngspice(deck), length)
            figures = bare_periods(deck, vdd)
            bare[band] = (figures['zero'], figures['top'])
            progress(work, f'fit decks, {corner}: bare ring in band {band}, {figures["zero"] * 1e12:.1f} ps at coarse 0 '
                           f'and {figures["top"] * 1e12:.1f} ps at {TOP_COARSE}')
        return bare[band]

    fits = {}
    for ratio in ratios:
        band, margin = pick_band(ratio, corner, measure)
        margins = band_margins(bare, ratio)
        print(f'# fit decks, {corner}: bare DCO margins for N = {ratio} (tenths), '
              + ', '.join(f'band {b} {margins[b]:.0f}' for b in sorted(margins)) + f'; band {band}')
        zero, top = bare[band]
        fits[ratio] = dict(band=band, zero=zero, top=top, dcoarse=(top - zero) / TOP_COARSE, fine_mid=fine_mid)
    print(f'# fit decks, {corner}: {len(bare)} of 8 bands measured')

    # fine step in the N = 24 band
    fit = fits[RATIO]
    deck, length = bare_deck(work, 'fine', fit['band'], dict(fine=(0, 0)), corner)
    ledger.add('fit', *run_ngspice(deck), length)
    fit['dfine'] = (fit['zero'] - bare_periods(deck, vdd)['fine']) / fine_mid
    if fit['dfine'] <= 0:
        raise BenchError('the fine bank does not slow the ring')
    for ratio, other in fits.items():
        if ratio != RATIO:
            other['dfine'] = fit['dfine'] * other['dcoarse'] / fit['dcoarse']

    # loaded ring near the lock code, restarted
    coarse = int(round((REF_PERIOD / RATIO - fit['zero']) / fit['dcoarse']))
    coarse = min(max(coarse, 0), TOP_COARSE)
    deck = fit_deck(work, 'loaded', fit['band'], coarse, fine_mid, RATIO)
    ledger.add('fit', *run_ngspice(deck), REF_PERIOD)
    figures = fit_figures(deck, RATIO, vdd)
    progress(work, f'fit decks, {corner}: loaded ring restarted, {figures["period"] * 1e12:.2f} ps')
    line = fit['zero'] + coarse * fit['dcoarse']
    fit.update(offset=figures['period'] - line, latency=figures['latency'], skew=figures['skew'],
               fb_rise=figures['fb_rise'], anchor=(coarse, fine_mid, figures['period']))
    for ratio, other in fits.items():
        if ratio != RATIO:
            other['offset'] = fit['offset'] * other['dcoarse'] / fit['dcoarse']
    print(f'# fit decks, {corner}: loaded ring restarted at band {fit["band"]}, coarse {coarse}, fine {fine_mid}: '
          f'{figures["period"] * 1e12:.2f} ps over the first reference period, bare {line * 1e12:.2f} ps, so the loads '
          f'add {fit["offset"] * 1e12:.2f} ps; restart latency {figures["latency"] * 1e12:.0f} ps, skew against the '
          f'matched reference {figures["skew"] * 1e12:+.1f} ps, fb rise {figures["fb_rise"] * 1e12:.0f} ps')
    for ratio, line in fits.items():
        zero = line['zero'] + line['offset']
        print(f'# fit decks, {corner}: N = {ratio} band {line["band"]} loaded line, {zero * 1e12:.1f} ps at coarse 0, '
              f'{(zero + TOP_COARSE * line["dcoarse"]) * 1e12:.1f} ps at {TOP_COARSE}, coarse step '
              f'{line["dcoarse"] * 1e12:.3f} ps, fine step {line["dfine"] * 1e12:.3f} ps')
    return fits


# FEA preset by the logic's arithmetic

def fea_preset(fit, corner):
    """Codes for N = 24 from four-period counts of the replica periods, which are the fitted main ring's at
    codes T and 0 (same cell, same loads), with the counter's quantisation at a seeded start phase."""
    from model import rislok_model

    rng = np.random.default_rng(ESTIMATE_SEED)
    count_low = rislok_model.live_count(rng.random(), fit['top'] + fit['offset'])
    count_high = rislok_model.live_count(rng.random(), fit['zero'] + fit['offset'])
    cf_ratio = round(64 * fit['dcoarse'] / fit['dfine'])
    status, coarse, fine = fea.estimate(count_low, count_high, RATIO, fea.RATIO_ONE, fea.RATIO_ONE, cf_ratio)
    if status != 'ok':
        raise BenchError(f'FEA: N = {RATIO} lies outside band {fit["band"]} ({status})')
    word = fine / 64
    predicted = period_at(fit, coarse, word)
    print(f'# FEA preset, {corner}: counts L {count_low} and H {count_high} tenths over four periods, '
          f'cf_ratio {cf_ratio / 64:.3f}; band {fit["band"]}, coarse {coarse}, fine {word:.3f}; on the fitted line '
          f'{predicted * 1e12:.1f} ps against {REF_PERIOD / RATIO * 1e12:.1f} ps '
          f'({100 * (REF_PERIOD / RATIO / predicted - 1):+.3f}% frequency)')
    return fit['band'], coarse, fine


def period_at(fit, coarse, word):
    return fit['zero'] + fit.get('offset', 0.0) + coarse * fit['dcoarse'] + (word - fit['fine_mid']) * fit['dfine']


# logic

def compile_logic(work):
    """rislok_ctrl inside a wrapper with the same ports that dumps its whole hierarchy."""
    ports = rtl_ports()
    wrapper = ['`timescale 1ns/1ps', 'module rislok_ctrl_probe (']
    declarations = [f'    {direction} logic {f"[{width - 1}:0] " if width > 1 else ""}{name}'
                    for direction, name, width in ports]
    wrapper += [',\n'.join(declarations), ');',
                '    rislok_ctrl core (' + ', '.join(f'.{name}' for _, name, _ in ports) + ');',
                '    initial begin', f'        $dumpfile("{work / "logic.vcd"}");', '        $dumpvars(0, core);',
                '    end', 'endmodule']
    (work / 'rislok_ctrl_probe.sv').write_text('\n'.join(wrapper) + '\n')
    vvp = work / 'rislok_ctrl_probe.vvp'
    sources = sorted(str(p) for p in (ROOT / 'rtl').glob('*.sv'))
    result = subprocess.run(['iverilog', '-g2012', '-s', 'rislok_ctrl_probe', '-o', str(vvp), *sources,
                             str(work / 'rislok_ctrl_probe.sv')], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError('logic does not compile: ' + result.stderr.strip())
    return vvp


# analog node of each logic output bit
OUTPUT_NODES = dict(band='band', coarse='c', fine='f')


def output_node(name, width, k):
    prefix = OUTPUT_NODES.get(name, name)
    return f'{prefix}{k}' if width > 1 or name in OUTPUT_NODES else name


def logic_interface(vvp, preset, ratio, analog_inputs, vcd):
    """The d_cosim instance of rislok_ctrl and its bridges, built from the module's port list.

    An input port is bridged from the analog node of its name (bit k of a bus from name + k) when the deck
    has it, or tied to a constant below; any other input stops the bench. Outputs reach the deck through the
    flops' clock-to-output delay and a dac_bridge with 50 ps edges. Until the first reference edge the outputs
    are unknown, and their bridges give the levels of a long reset (preset codes, run low, replicas off), so
    that the operating point holds the preset banks.
    """
    # N comes from the register block, whose reset value is the only ratio a deck without register writes can run
    reset_ratio = re.search(r'\bn\s*<=\s*5\'d(\d+);', (ROOT / 'rtl' / 'regs.sv').read_text())
    if reset_ratio is None:
        raise BenchError('reset value of N not found in rtl/regs.sv')
    if int(reset_ratio.group(1)) != ratio:
        raise BenchError(f'the logic resets to N = {reset_ratio.group(1)}, not the N = {ratio} of this run')
    band, coarse, fine = preset
    constants = dict(preset_band=band, preset_coarse=coarse, preset_fine=fine, cal_bypass=1, reg_we=0,
                     reg_addr=0, reg_wdata=0)
    idle = re.compile(r'(cnt|ph)_(main|l|h)$')
    reset_levels = dict(band=band, coarse=coarse, fine=fine >> FINE_FRACTION, rep_band=band)
    inputs, outputs, lines = [], [], ['* logic', f'vrst rst_n 0 pwl(0 0 {RESET_TIME:.4e} 0 '
                                      f'{RESET_TIME + 50e-12:.4e} {{vdd}})',
                                      'ahigh dhigh logic_one', '.model logic_one d_pullup',
                                      'alow dlow logic_zero', '.model logic_zero d_pulldown']
    bridged = []
    for direction, name, width in rtl_ports():
        nodes = [name] if width == 1 else [f'{name}{k}' for k in range(width)]
        if direction == 'input':
            if all(node in analog_inputs for node in nodes):
                bridged += nodes
                inputs += [f'd{node}' for node in reversed(nodes)]
            elif name in constants or idle.match(name):
                value = constants.get(name, 0)
                if value >> width:
                    raise BenchError(f'{name} = {value} does not fit {width} bits')
                inputs += ['dhigh' if b else 'dlow' for b in reversed(bits(value, width))]
            else:
                raise BenchError(f'logic input {name} has no node or constant in this deck')
        else:
            for k in reversed(range(width)):
                node = output_node(name, width, k)
                level = (reset_levels.get(name, 0) >> k) & 1
                outputs.append((node, level))
    lines.append(f'alogic_in [{" ".join(bridged)}] [{" ".join("d" + node for node in bridged)}] logic_in')
    lines += [f'actrl [{" ".join(inputs)}] [{" ".join("q" + node for node, _ in outputs)}] rislok_ctrl',
              f'.model rislok_ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"]',
              f'.model logic_clk_to_out d_buffer rise_delay={LOGIC_DELAY:.3e} fall_delay={LOGIC_DELAY:.3e}']
    for node, level in outputs:
        lines += [f'aout_{node} q{node} r{node} logic_clk_to_out',
                  f'aout_{node}_bridge [r{node}] [{node}] logic_out_{"high" if level else "low"}']
    lines += [
        '.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p',
        '.model logic_out_low dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p',
        '.model logic_out_high dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=50p t_fall=50p',
    ]
    return lines, [node for node, _ in outputs]


def logic_signals(vcd):
    """Names of the logic's signals in a VCD file, to see which optional ones this RTL has."""
    names = set()
    with open(vcd) as handle:
        for line in handle:
            if line.startswith('$enddefinitions'):
                break
            words = line.split()
            if len(words) >= 5 and words[0] == '$var':
                names.add(words[4])
    return names


# the two runs

def settling_deck(work, vvp, fit, preset, label, start_error=START_ERROR, cycles=CYCLES, held=None):
    """40 cycles from a 2 ns error: behavioural ring, prescaler and divider fitted at the corner, with
    rislok_periphery (reference buffer, matched reference, phase sync, bank latch, detectors) on transistors.
    The output buffer is not in the loop, and its load on the ring is in the fit. The step bench runs the
    same deck from its own start."""
    bits_fine = fine_bits()
    band = fit['band']
    tmin = fit['zero'] + fit['offset'] - fit['fine_mid'] * fit['dfine']
    edges = LEAD_EDGES + cycles + 1
    body = [f'.include {ROOT}/benches/behavioural/ring.spice'] + includes()
    body += ['vdd vdd 0 {vdd}', f'vref ref_src 0 pwl({reference_pwl(edges, LEAD_EDGES, start_error)})',
             'rref ref_src ref_in 50']
    body += levels('n', RATIO, 5) + levels('m', WINDOW_COUNT, 4)
    body.append(instance('io', 'rislok_periphery'))
    fine_nodes = [f'fq{k}' if k < bits_fine else '0' for k in range(6)]
    codes = 'band0 band1 band2 ' + ' '.join(f'cq{k}' for k in range(7)) + ' ' + ' '.join(fine_nodes)
    body += ['* behavioural ring, prescaler and divider',
             f'xdco vdd 0 en {codes} p0 p1 p2 p3 p4 phase beh_dco tmin{band}={tmin:.6e} '
             f'dcoarse{band}={fit["dcoarse"]:.6e} dfine{band}={fit["dfine"]:.6e} phase0={STOP_PHASE}',
             'xpre vdd 0 phase sdm_clk beh_prescale',
             f'xdiv vdd 0 phase en n0 n1 n2 n3 n4 fb beh_divider latency={fit["latency"] / period_at(fit, preset[1], preset[2] / 64):.5f} '
             f'tref={REF_PERIOD:.4e} rise={fit["fb_rise"]:.4e}',
             f'cring en 0 {RING_ENABLE_LOAD:.3e}',
             parked(sync='xio.xsync', restart_edge=1)]
    analog = {'clk_ref', 'sdm_clk', 'early', 'in_window', 'in_near', 'fb', 'rst_n'}
    logic, outputs = logic_interface(vvp, preset, RATIO, analog, work / 'logic.vcd')
    body += logic
    latched = [f'cq{k}' for k in range(7)] + [f'fq{k}' for k in range(bits_fine)]
    probes = [f'v({node})' for node in ('ref_m', 'fb', 'p0', 'en', 'run', 'lock', 'early', 'in_window',
                                         'sdm_clk', *latched)]
    deck = work / 'settling.sp'
    monitor = Monitor(label, work / 'progress.txt', cycles, LEAD_EDGES, start_error, supply(), held=held)
    write_deck(deck, 'Rislok loop settling run, behavioural ring and divider, periphery on transistors', body,
               FIRST_EDGE + (edges - 1) * REF_PERIOD + start_error + 3e-9, probes, deck.with_suffix('.dat'),
               step=SETTLING_STEP, monitor=monitor)
    return deck


def in_lock_deck(work, vvp, codes, offset, label):
    """rislok_main on transistors with the logic, from the fitted lock code, every edge from cycle 0 on moved
    by the offset. The replicas are gated off for the whole closed loop, so they are not in the deck.

    The logic's preset path (cal_bypass) starts the filter at its first gear with the flag clear, as after any
    restart, and has no way to start in tracking, so the first cycles are an acquisition until the flag."""
    edges = LEAD_EDGES + IN_LOCK_CYCLES + 1
    counts = [f'cnt_main{k}' for k in range(10)] + [f'ph_main{k}' for k in range(5)]
    body = includes() + ['vdd vdd 0 {vdd}', f'vref ref_src 0 pwl({reference_pwl(edges, LEAD_EDGES, offset)})',
                         'rref ref_src ref_in 50', 'cload clk_out 0 500f']
    body += levels('n', RATIO, 5) + levels('m', WINDOW_COUNT, 4)
    body += [instance('main', 'rislok_main'), parked('xmain.en', 'xmain.p0', 'xmain.xio.xsync', restart_edge=1)]
    analog = {'clk_ref', 'sdm_clk', 'fb', 'early', 'in_window', 'in_near', 'rst_n', *counts}
    logic, outputs = logic_interface(vvp, codes, RATIO, analog, work / 'logic.vcd')
    body += logic
    probes = [f'v({node})' for node in ('xmain.ref_m', 'fb', 'xmain.p0', 'xmain.en', 'run', 'lock',
                                         'early', 'in_window')]
    deck = work / 'in_lock.sp'
    monitor = Monitor(label, work / 'progress.txt', IN_LOCK_CYCLES, LEAD_EDGES, offset, supply(), ref='xmain.ref_m')
    write_deck(deck, 'Rislok loop in-lock run, rislok_main on transistors', body,
               FIRST_EDGE + (edges - 1) * REF_PERIOD + offset + 3e-9, probes, deck.with_suffix('.dat'),
               xspice_trtol=IN_LOCK_TRTOL, monitor=monitor)
    return deck


def run_pair(runs):
    """The settling and in-lock runs side by side, one thread each: {name: (wall, cpu)}."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_ngspice, deck) for name, deck in runs.items()}
        return {name: future.result() for name, future in futures.items()}


# per-cycle figures

def cycle_figures(deck, vcd, vdd, nodes, cycles, latched=()):
    """Per-cycle phase error, lock flag, run, filter word and coarse code, cycle 0 at reference edge LEAD_EDGES."""
    probe = {name: f'v({node})' for name, node in nodes.items()}
    names = list(probe.values()) + ['v(run)', 'v(lock)'] + [f'v({node})' for node in latched]
    if latched:
        names.append('v(sdm_clk)')
    data = loopmeasure.read_wrdata(deck.with_suffix('.dat'), names)
    t = data['time']
    level = vdd / 2
    reference = loopmeasure.rising_edges(t, data[probe['ref_m']], level)[LEAD_EDGES:]
    if len(reference) < cycles + 1:
        raise loopmeasure.MeasureError(f'{len(reference)} reference edges from cycle 0, {cycles + 1} expected')
    reference = reference[:cycles + 1]
    feedback = loopmeasure.rising_edges(t, data[probe['fb']], level)
    ring = loopmeasure.rising_edges(t, data[probe['p0']], level)
    errors = loopmeasure.phase_errors(reference, feedback, REF_PERIOD)
    lock = loopmeasure.levels_at(t, data['v(lock)'], reference - 1e-9, level)
    run = loopmeasure.levels_at(t, data['v(run)'], reference - 1e-9, level)
    # With run low at an edge the ring is stopped and fb is the divider's held level, not a feedback edge.
    errors = np.where(run, errors, np.nan)
    # the filter's registered word, which the bank takes half an sdm_clk after each strobe
    changes = loopmeasure.read_vcd(vcd, ['loop_filter.fine', 'loop_filter.coarse', 'loop_filter.gear'])
    values = {}
    for name, (change_times, words) in changes.items():
        index = np.searchsorted(change_times, reference + 1e-9, side='right') - 1
        if np.any(index < 0):
            raise loopmeasure.MeasureError(f'{name} not known at a reference edge')
        picked = [words[i] for i in index]
        if any(w is None for w in picked):
            raise loopmeasure.MeasureError(f'{name} unknown at a reference edge')
        values[name] = np.array(picked)
    word = values['loop_filter.fine'] / 64
    coarse = values['loop_filter.coarse']
    figures = dict(reference=reference, feedback=feedback, ring=ring, errors=errors, lock=lock, run=run,
                   word=word, coarse=coarse, gear=values['loop_filter.gear'],
                   code=coarse * logic_cf_ratio() / 64 + word)

    # Decision to bank, where the logic has a strobe. The strobe signal rises with the rising sdm_clk that
    # first sees fb high and acts on the falling edge after it; the latch takes the word on the next rising
    # edge. The latched codes themselves change on every rising edge with the modulator's dither, so they
    # can't mark the decision.
    if latched and 'strobe' in logic_signals(vcd):
        sdm = data['v(sdm_clk)']
        sdm_rises = loopmeasure.rising_edges(t, sdm, level)
        sdm_falls = loopmeasure.rising_edges(t, 2 * level - sdm, level)
        strobe_times, strobe_values = loopmeasure.read_vcd(vcd, ['core.strobe'])['core.strobe']
        rises = [x for x, (a, b) in zip(strobe_times[1:], zip(strobe_values, strobe_values[1:])) if a == 0 and b == 1]
        actions, banks = [], []
        for rise in rises:
            falls = sdm_falls[sdm_falls > rise]
            if len(falls) == 0:
                continue
            latches = sdm_rises[sdm_rises > falls[0]]
            actions.append(falls[0])
            if len(latches):
                banks.append(latches[0])
        figures['strobes'] = np.array(actions)
        figures['bank_edges'] = np.array(banks)
    return figures


def logic_cf_ratio():
    """Coarse step in fine LSB (Q2.6) that the logic uses for re-centring, from its parameter."""
    for path in sorted((ROOT / 'rtl').glob('*.sv')):
        match = re.search(r"CF_RATIO\s*=\s*\d*'d(\d+)", path.read_text())
        if match:
            return int(match.group(1))
    raise BenchError('CF_RATIO not found in rtl/')


def report(label, figures, period):
    """One log line a cycle: phase error, lock flag, run, filter word and coarse code, and where the logic has
    a strobe, its time and the bank-latch change after the feedback edge, in ring cycles."""
    latency = None
    if figures.get('strobes') is not None:
        feedback = figures['reference'] + np.nan_to_num(figures['errors'])
        latency = loopmeasure.decision_latency(feedback, figures['strobes'], figures['bank_edges'], period)
    for k, error in enumerate(figures['errors']):
        text = 'none' if np.isnan(error) else f'{error * 1e12:+.1f} ps'
        line = (f'# {label} cycle {k}: phase error {text}, lock {figures["lock"][k]}, run {figures["run"][k]}'
                f'{" (phase sync)" if not figures["run"][k] else ""}, fine {figures["word"][k]:.3f}, '
                f'coarse {figures["coarse"][k]}, gear {figures["gear"][k]}')
        if latency is not None and not np.isnan(error):
            strobe, bank = latency[0][k], latency[1][k]
            line += ', strobe ' + ('none' if np.isnan(strobe) else f'{strobe:.1f}') + ' and bank '
            line += ('none' if np.isnan(bank) else f'{bank:.1f}') + ' ring cycles after fb'
        print(line)


def save_cycles(path, figures):
    rows = ['cycle phase_error_ps fine lock run']
    for k in range(len(figures['errors'])):
        code = figures['code'][k] - figures['code'][0] + figures['word'][0]
        rows.append(f'{k} {figures["errors"][k] * 1e12:.2f} {code:.4f} {figures["lock"][k]} {figures["run"][k]}')
    Path(path).write_text('\n'.join(rows) + '\n')


# model

def model_params(fits, corner):
    from model.dco_table import COARSE_MID, BandPeriods, placeholder
    base = placeholder(corner)
    bands = list(base.bands)
    for fit in fits.values():
        zero = fit['zero'] + fit.get('offset', 0.0)
        bands[fit['band']] = BandPeriods(zero, zero + COARSE_MID * fit['dcoarse'], zero + TOP_COARSE * fit['dcoarse'],
                                         fit['dfine'])
    return base.with_changes(bands=tuple(bands), restart_skew=fits[RATIO].get('skew', 0.0),
                             placeholder=False, source='loop bench fit')


def model_settling(params, preset, start_error):
    """Settling cycle of the loop model on the settling run's start.

    In both runs the logic's ring side leaves reset after the feedback edge of cycle 0, so the model drops
    that edge's status too.
    """
    from model import rislok_model
    trace = rislok_model.loop_run(RATIO, preset, start_error, params, cycles=CYCLES, first_status=False)
    return rislok_model.settling_cycle(trace.phase_error), trace


def model_tracking(params, fits, corner):
    """Tracking limit cycle and modulator wander of the model at N = 12 and 24 on the fitted lines, the worst
    of the two printed as the figures of their own rows."""
    from model import rislok_model
    worst_cycle, worst_wander = 0.0, 0.0
    for ratio, fit in sorted(fits.items()):
        cycle, wander = rislok_model.tracking_figures(params, ratio, band=fit['band'])
        print(f'# model on the fitted band {fit["band"]} line, {corner}: N = {ratio}, limit cycle at the tracking '
              f'gains {cycle:.1f} ps, modulator wander {wander:.1f} ps')
        worst_cycle, worst_wander = max(worst_cycle, cycle), max(worst_wander, wander)
    print(f'# model on the fitted lines of N = 12 and 24, {corner}')
    print(f'limit_cycle_ps = {worst_cycle:.2f}')
    print(f'# model on the fitted lines of N = 12 and 24, {corner}')
    print(f'wander_ps = {worst_wander:.2f}')


class Ledger:
    """Simulated time, wall and cpu of every ngspice run, by kind."""

    def __init__(self):
        self.rows = {}

    def add(self, kind, wall, cpu, simulated):
        row = self.rows.setdefault(kind, [0, 0.0, 0.0, 0.0])
        row[0] += 1
        row[1] += simulated
        row[2] += wall
        row[3] += cpu

    def report(self, bench, wall):
        for kind, (count, simulated, run_wall, cpu) in self.rows.items():
            print(f'# {bench} {kind}: {count} ngspice runs, {simulated * 1e9:.0f} ns simulated, {cpu / 60:.1f} cpu '
                  f'min, {run_wall / 60:.1f} wall min')
        print(f'# {bench}: {wall / 60:.1f} wall min')
        print(f'cpu_min = {cpu_minutes():.2f}')


def settle_agreement(label, settled, model_cycle, cycles):
    """settle_error_pct of a run against the model on its start, or why it can't be given."""
    if settled is None or model_cycle is None:
        which = ' and '.join(name for name, cycle in ((label, settled), ('model', model_cycle)) if cycle is None)
        print(f'# settle_error_pct not measured: the {which} did not settle within +-25 ps in {cycles} cycles')
    elif settled == 0:
        print(f'# settle_error_pct not measured: the {label} started inside +-25 ps and stayed there')
    else:
        print(f'# {label} against the model on the same start')
        print(f'settle_error_pct = {loopmeasure.settle_error_pct(model_cycle, settled):.1f}')


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--settling-only', action='store_true',
                        help='fit decks and the settling run alone, for the loop filter; prints no in-lock figures')
    parser.add_argument('--fit-from', help='fit.json of an earlier run at the same corner, in place of the fit decks')
    args = parser.parse_args()
    for name in ('SIGNOFF_DIR', 'SIGNOFF_HEADER', 'SIGNOFF_NETLIST'):
        if name not in os.environ:
            fail(f'{name} is not set; run the bench through signoff sim')
    work = Path(os.environ['SIGNOFF_DIR']).resolve()
    vdd = float(os.environ.get('SIGNOFF_VDD', '1.8'))
    corner = os.environ.get('SIGNOFF_CORNER', 'tt')
    ledger = Ledger()
    start = time.time()

    try:
        missing = [name for name in SPICE_BLOCKS if not (ROOT / 'spice' / f'{name}.spice').is_file()]
        if missing:
            raise BenchError('blocks missing: ' + ', '.join(missing))
        for name in ('settling', 'in_lock'):
            (work / name).mkdir(exist_ok=True)
        vvp = {name: compile_logic(work / name) for name in ('settling', 'in_lock')}

        # fit decks and preset
        if args.fit_from:
            fits = {int(ratio): line for ratio, line in json.loads(Path(args.fit_from).read_text()).items()}
            print(f'# fit decks, {corner}: not run, the lines of {args.fit_from} are used')
        else:
            fits = run_fits(work, vdd, corner, ledger)
            (work / 'fit.json').write_text(json.dumps(fits, indent=1))
        fit = fits[RATIO]
        preset = fea_preset(fit, corner)
        params = model_params(fits, corner)
        model_tracking(params, fits, corner)
        lock_codes = (fit['band'],) + loopmeasure.codes_for_period(
            REF_PERIOD / RATIO, fit['zero'] + fit['offset'] - fit['fine_mid'] * fit['dfine'], fit['dcoarse'],
            fit['dfine'], top_coarse=TOP_COARSE, top_fine=(1 << fine_bits()) - 1, fine_mid=fit['fine_mid'])

        # the two runs side by side, each with its own copy of the logic
        runs = {'settling': settling_deck(work / 'settling', vvp['settling'], fit, preset, f'settling run, {corner}')}
        if not args.settling_only:
            runs['in_lock'] = in_lock_deck(work / 'in_lock', vvp['in_lock'], lock_codes, IN_LOCK_OFFSET,
                                           f'in-lock run, {corner}')
        times = run_pair(runs)
        simulated = dict(settling=FIRST_EDGE + (LEAD_EDGES + CYCLES) * REF_PERIOD,
                         in_lock=FIRST_EDGE + (LEAD_EDGES + IN_LOCK_CYCLES) * REF_PERIOD)
        for name, (wall, cpu) in times.items():
            ledger.add(name, wall, cpu, simulated[name])
            print(f'# {name.replace("_", "-")} run, {corner}: {simulated[name] * 1e9:.0f} ns simulated, {cpu:.0f} s cpu, '
                  f'{wall:.0f} s wall, {cpu / (simulated[name] * 1e9):.2f} s a ns')
    except (BenchError, loopmeasure.MeasureError) as error:
        fail(str(error))

    # settling run
    label = f'settling run, {corner}'
    try:
        latched = [f'cq{k}' for k in range(7)] + [f'fq{k}' for k in range(fine_bits())]
        settling = cycle_figures(runs['settling'], work / 'settling' / 'logic.vcd', vdd,
                                 dict(ref_m='ref_m', fb='fb', p0='p0'), CYCLES, latched)
        model_cycle, trace = model_settling(params, preset, settling['errors'][0])
    except (BenchError, loopmeasure.MeasureError) as error:
        fail(f'{label}: {error}')
    print(f'# {label}: FEA preset band {preset[0]}, coarse {preset[1]}, fine {preset[2] / 64:.3f}, '
          f'start error {START_ERROR * 1e9:.1f} ns')
    save_cycles(work / 'loop_cycles.txt', settling)
    report(label, settling, period_at(fit, preset[1], preset[2] / 64))
    syncs = [k for k, run in enumerate(settling['run']) if not run]
    print(f'# {label}: phase sync (run low) at cycles {syncs or "none"}')
    lock_at = loopmeasure.lock_cycle(settling['lock'])
    settled = loopmeasure.settle_cycle(settling['errors'])
    print(f'# {label}: lock held from cycle {lock_at}, settled within 25 ps from cycle {settled}')
    print(f'# model on the settling run\'s start, {corner}: settled from cycle {model_cycle}, lock held from cycle '
          f'{loopmeasure.lock_cycle(trace.lock)}')
    if lock_at is None:
        print(f'# lock_cycle not measured: the lock flag is clear at the end of the {label}')
    else:
        print(f'# {label}')
        print(f'lock_cycle = {lock_at}')
    settle_agreement(label, settled, model_cycle, CYCLES)

    # in-lock run
    if not args.settling_only:
        label = f'in-lock run, {corner}'
        print(f'# {label}: rislok_main on transistors from codes {lock_codes[0]}, {lock_codes[1]}, '
              f'{lock_codes[2] / 64:.3f} (40 ns / N on the fitted line), {IN_LOCK_OFFSET * 1e12:.0f} ps offset')
        try:
            in_lock = cycle_figures(runs['in_lock'], work / 'in_lock' / 'logic.vcd', vdd,
                                    dict(ref_m='xmain.ref_m', fb='fb', p0='xmain.p0'), IN_LOCK_CYCLES)
            save_cycles(work / 'in_lock_cycles.txt', in_lock)
            report(label, in_lock, REF_PERIOD / RATIO)
            _, count, wrong = loopmeasure.in_lock_figures(in_lock['reference'], in_lock['feedback'], in_lock['ring'],
                                                          in_lock['errors'], in_lock['lock'], in_lock['code'], RATIO,
                                                          REF_PERIOD)
        except loopmeasure.MeasureError as error:
            print(f'# count_error and wrong_sign_corrections not measured: {label}: {error}')
        else:
            print(f'# {label}')
            print(f'count_error = {count}')
            print(f'# {label}')
            print(f'wrong_sign_corrections = {wrong}')
        try:
            peak = loopmeasure.in_lock_peak(in_lock['errors'], IN_LOCK_LAST)
            turned = loopmeasure.turn_back_cycle(in_lock['errors'])
        except loopmeasure.MeasureError as error:
            print(f'# in_lock_peak_ps not measured: {label}: {error}')
        else:
            print(f'# {label}: the error turned back at cycle {turned}' if turned is not None
                  else f'# {label}: the error never turned back')
            print(f'# {label}, largest error over the last {IN_LOCK_LAST} cycles')
            print(f'in_lock_peak_ps = {peak * 1e12:.1f}')

    ledger.report(f'loop bench, {corner}', time.time() - start)


if __name__ == '__main__':
    main()
