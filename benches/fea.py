#!/usr/bin/env python3
"""FEA code error on the transistor DCO: band ends, replicas and the main ring at the logic's estimate."""
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fea  # noqa: E402
from model import measure  # noqa: E402
from model import supply  # noqa: E402
from model.calibration import cf_ratio_q6, ratio_q14  # noqa: E402
from model.dco_table import BANDS, COARSE_MID, COARSE_TOP, FINE_MID, FINE_TOP, BandPeriods  # noqa: E402
from model.rislok_model import (CALIBRATION_PERIODS, ESTIMATE_PERIODS, REF_PERIOD, Calibration,  # noqa: E402
                                fea_code, window_count)

RATIOS = range(12, 25)
FINE_BITS = FINE_TOP.bit_length()
COARSE_BITS = COARSE_TOP.bit_length()
BAND_BITS = (BANDS - 1).bit_length()

# Every run starts parked and counts over the window around one reference edge, so the capture flops load the
# ring in each clock state for the same time, as in a count over whole reference periods.
ENABLE = 0.5e-9
WINDOW = 18e-9
REPLICA_WINDOW = 12e-9
MAIN_START = 4e-9
REF_EDGE = 200e-12

# The replica header turns on slowly through its small gate driver, and later still when cold. The logic counts
# the replicas from one reference period after rep_en, and the count must see a supply that has settled within
# 0.05%, so a coarse run of both replicas in the most loaded picked band finds the instant from which each
# supply's mean over every ring cycle stays within 0.05% of its mean over the first 20 ns of the count. The
# replica window opens at that instant or at 12 ns, whichever is later, and the bench stops if the instant comes
# after the logic's first count.
REPLICA_START = 12e-9
FIRST_COUNT = ENABLE + REF_PERIOD
SUPPLY_TAIL = 20e-9
SUPPLY_STOP = FIRST_COUNT + SUPPLY_TAIL
SUPPLY_STEP = 50e-12
SUPPLY_TOLERANCE = 5e-4
WINDOW_GRID = 10e-12
SUPPLY_DRIFT = 0.005
# A 50th of the period still lengthens it by about 0.3%, and by less at finer steps, so every run that a
# figure rests on takes its step from its own expected period. A uniform bias cancels in the estimate.
STEPS_PER_CYCLE = 50
STEP_SPREAD = 0.06
# A probe only sets the steps of later runs. At 20 ps in place of 10 the model bench's band deck (tt, sample 1)
# took 28% less cpu and its judged periods moved by at most 7 parts in 100,000.
PROBE_STEP = 20e-12
PROBE_STOP = 10e-9
# span of band 7 at tt, for a first step where no probe has run
SPAN_GUESS = 1.35
# Runs of one ring in two decks agree to a few parts per million; a different ring or load moves the period
# by far more.
MATCH_TOLERANCE = 1e-4

# The ring sees the cells on its taps and, through them, the next stage; the rest of each block sits behind
# those gates. Each list is taken from the block's own netlist, so a change there reaches this bench.
FRONTS = (
    ('counter_front', 'counter', 'vdd vss ref p0 p1 p2 p3 p4',
     ('xtap0', 'xck', 'cck', 'xtap1', 'xtap2', 'xtap3', 'xtap4', 'xref0', 'xref1', 'crefc',
      'xcap0', 'xcap1', 'xcap2', 'xcap3', 'xcap4')),
    ('divider_front', 'divider', 'vdd vss clk', ('xtap', 'cck')),
    ('phasesync_front', 'phasesync', 'vdd vss p0 qab qb2b', ('xpb', 'xen')),
    ('enable_front', 'phasesync', 'vdd vss enb en clamp', ('xed', 'xcl', 'cen')),
    ('outbuf_front', 'outbuf', 'vdd vss in clamp', ('xs1', 'cn1', 'xs2', 'cn2')),
)
REPLICAS = {'low': ('replica_low', COARSE_TOP), 'high': ('replica_high', 0)}
REPLICA_LOADS = ('cp', 'xstop', 'xgate', 'xen', 'xclamp', 'cen', 'xbuf1', 'xbuf2', 'cbuf1', 'cbuf2')

ERROR_LINE = re.compile(r'^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|source stepping failed|'
                        r'no such vector|failed!', re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


# netlist pieces

def fine_ports(prefix=''):
    return [f'{prefix}f{k}' for k in range(FINE_BITS)]


def dco_ports(prefix=''):
    return ([f'{prefix}band{k}' for k in range(BAND_BITS)] + [f'{prefix}c{k}' for k in range(COARSE_BITS)]
            + fine_ports(prefix))


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def spice_lines(text):
    """Logical lines of a SPICE file: continuations joined, comments dropped, blank lines skipped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split('$')[0].rstrip()
        if not line.strip() or line.lstrip().startswith('*'):
            continue
        if line.startswith('+'):
            if not lines:
                raise BenchError('continuation line before any line')
            lines[-1] += ' ' + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """(ports, body lines) of one .subckt in a SPICE text."""
    lines = spice_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == '.subckt' and words[1].lower() == name:
            for stop in range(start + 1, len(lines)):
                if lines[stop].split()[0].lower() == '.ends':
                    return words[2:], lines[start + 1:stop]
            raise BenchError(f'subcircuit {name} has no .ends')
    raise BenchError(f'subcircuit {name} not found')


def pick(body, names, where):
    """The lines of the named instances, in the order asked."""
    found = {line.split()[0].lower(): line for line in body}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f'{where} has no {", ".join(missing)}')
    return [found[name] for name in names]


def block_text(name):
    path = ROOT / 'spice' / f'{name}.spice'
    if not path.is_file():
        raise BenchError(f'{path} is missing')
    return path.read_text()


def fronts():
    lines = []
    for front, block, ports, names in FRONTS:
        _, body = subcircuit(block_text(block), block)
        lines += [f'.subckt {front} {ports}'] + pick(body, names, f'spice/{block}.spice') + [f'.ends {front}']
    return lines


def dco_source(netlist):
    """The DCO text to include, unless the cell netlist defines it, and the dco port list."""
    own = Path(netlist).read_text()
    if re.search(r'^\s*\.subckt\s+dco\s', own, re.IGNORECASE | re.MULTILINE):
        includes, text = [], own
    else:
        path = ROOT / 'spice' / 'dco.spice'
        includes, text = [str(path)], block_text('dco')
    ports, body = subcircuit(text, 'dco')
    expected = ['vdd', 'vss', 'en'] + dco_ports() + [f'p{k}' for k in range(5)]
    if [p.lower() for p in ports] != expected:
        raise BenchError(f'dco ports are {" ".join(ports)}, the model constants give {" ".join(expected)}')
    return includes, ports, band_drives(body)


def band_drives(body):
    """Legs of stage 0 that each band switches on; the ring period goes nearly as their inverse."""
    always, switched = 0, {}
    for line in body:
        words = line.lower().split()
        if 'dco_leg' not in words:
            continue
        cell = words.index('dco_leg')
        nodes, legs = words[1:cell], [int(w[2:]) for w in words[cell + 1:] if w.startswith('m=')]
        if nodes[-1] != 'p0':
            continue
        count = legs[0] if legs else 1
        if nodes[4] == 'vdd':
            always += count
        elif re.fullmatch(r'band\d', nodes[4]):
            switched[int(nodes[4][4:])] = switched.get(int(nodes[4][4:]), 0) + count
    if not always or sorted(switched) != list(range(BAND_BITS)):
        raise BenchError('stage 0 of the dco has no recognisable band legs')
    return [always + sum(switched[k] for k, bit in enumerate(bits(band, BAND_BITS)) if bit) for band in range(BANDS)]


def replica_lines(side, dco_port_names):
    """Replica of the analog top behind its header, with its own copies of the main ring's loads and the
    counter and divider cut to their fronts."""
    name, coarse = REPLICAS[side]
    _, body = subcircuit(block_text('rislok_analog'), name)
    where = f'{name} in spice/rislok_analog.spice'
    header, ring, counter, divider = pick(body, ('xhead', 'xdco', 'xcnt', 'xdiv'), where)
    loads = pick(body, REPLICA_LOADS, where)

    # the tied codes must be the ones the logic assumes
    nodes = dict(zip([p.lower() for p in dco_port_names], ring.split()[1:-1]))
    level = {'vddr': 1, 'vss': 0}
    try:
        tied = [level[nodes[port]] for port in dco_ports()[BAND_BITS:]]
    except KeyError as error:
        raise BenchError(f'{name}: code input not tied to vddr or vss ({error})') from None
    held = (sum(b << k for k, b in enumerate(tied[:COARSE_BITS])),
            sum(b << k for k, b in enumerate(tied[COARSE_BITS:])))
    if held != (coarse, FINE_MID):
        raise BenchError(f'{name} holds coarse {held[0]}, fine {held[1]}; the logic assumes {coarse}, {FINE_MID}')
    running_ties(name, nodes.get('en'), loads)

    counter_nodes, divider_nodes = counter.split()[1:9], divider.split()[1:4]
    return ([f'.subckt fea_{name} vdd vss clk_ref rep_en band0 band1 band2', header, ring,
             f'xcnt {" ".join(counter_nodes)} counter_front', f'xdiv {" ".join(divider_nodes)} divider_front']
            + loads + [f'.ends fea_{name}'])


def running_ties(name, enable, loads):
    """The replica's copies of the phase sync must sit as in a running main ring: the enable gate's other
    inputs low, the enable driver's input low and its output on stage 0, the buffer front unclamped."""
    words = {line.split()[0].lower(): line.lower().split() for line in loads}
    gate, driver, clamp, front = words['xgate'], words['xen'], words['xclamp'], words['xbuf1']
    faults = []
    if gate[3:5] != ['vss', 'vss']:
        faults.append('the enable gate copy has another input high, as in a stopped ring')
    if driver[3] != 'vss' or driver[4] != enable:
        faults.append('stage 0 is not enabled through the copy of the enable driver')
    if clamp[3] != driver[4] or front[4] != clamp[4]:
        faults.append('the buffer front is not clamped by the copy of the clamp inverter')
    if faults:
        raise BenchError(f'{name}: ' + '; '.join(faults))


@dataclass(frozen=True)
class Run:
    name: str
    band: int
    coarse: int = 0
    fine: int = FINE_MID
    period: object = None          # expected period (s), or an ngspice expression of earlier runs' periods
    probe: bool = False            # a short run at a fixed fine step, only to set later steps


def stop_time(start, window=WINDOW):
    return start + window + 0.2e-9


def deck(title, includes, circuit, runs, sources, probes, threshold, start, window=WINDOW, supplies=()):
    """One deck, one ngspice run: every run is a fresh operating point at its codes and a transient.
    KLU took 15% less cpu than the default solver on the model bench's band and replica decks (tt, sample 1),
    with the same periods to six digits.
    Each run's first period after the window start is kept as fea_period_NAME for later steps."""
    lines = [f'* {title}'] + [f'.include {path}' for path in includes] + circuit
    lines += ['.options method=trap klu', '.control', 'set num_threads=1', 'set wr_singlescale', 'option numdgt=12',
              f'save {" ".join([*probes, *supplies])}']
    edge = f'{probes[0]} VAL={threshold:.4g} TD={start:.4e}'
    for run in runs:
        for source, value in sources(run):
            lines.append(f'alter {source} dc = {value:.4g}')
        if run.probe:
            lines += [f'let fea_step = {PROBE_STEP:.4e}', f'tran $&fea_step {PROBE_STOP:.4e} 0 $&fea_step']
        else:
            period = run.period if isinstance(run.period, str) else f'{run.period:.6e}'
            lines += [f'let fea_step = {period} / {STEPS_PER_CYCLE}',
                      f'tran $&fea_step {stop_time(start, window):.4e} 0 $&fea_step']
        lines += [f'echo fea_step {run.name} $&fea_step', f'wrdata {run.name}.txt {" ".join(probes)}']
        if supplies:
            lines.append(f'wrdata {run.name}_supply.txt {" ".join(supplies)}')
        lines += [f'meas tran fea_period TRIG {edge} RISE=1 TARG {edge} RISE=2',
                  f'set fea_period_{run.name} = $&fea_period']
    lines += ['.endc', '.end']
    return '\n'.join(lines) + '\n'


def supply_deck(title, includes, circuit, run, sources, probes):
    """One coarse run of the replica supplies and rings from the operating point into the count."""
    lines = [f'* {title}'] + [f'.include {path}' for path in includes] + circuit
    lines += ['.options method=trap klu', '.control', 'set num_threads=1', 'set wr_singlescale', 'option numdgt=12',
              f'save {" ".join(probes)}']
    lines += [f'alter {source} dc = {value:.4g}' for source, value in sources(run)]
    lines += [f'let fea_step = {SUPPLY_STEP:.4e}', f'tran $&fea_step {SUPPLY_STOP:.4e} 0 $&fea_step',
              f'echo fea_step {run.name} $&fea_step', f'wrdata {run.name}.txt {" ".join(probes)}', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def settle_time(time, level, ring, threshold, stop=SUPPLY_STOP):
    """Instant from which the supply's mean over each ring cycle stays within SUPPLY_TOLERANCE of its mean over
    the last SUPPLY_TAIL of the run, the start of the count."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] < stop * (1 - 1e-6):
        raise BenchError(f'supply run ends at {time[-1] if time.size else 0:.4e} s, before {stop:.4e} s')
    try:
        edges = measure.crossings(time, ring, threshold, 'rising')
        instant, _ = supply.settle_instant(time, level, edges, SUPPLY_TOLERANCE, stop - SUPPLY_TAIL)
    except ValueError as error:
        raise BenchError(f'replica supply: {error}') from None
    return instant


def replica_start(settle):
    """Window start of the replica runs from the settled supply, which must come by the logic's first count."""
    if settle > FIRST_COUNT:
        raise BenchError(f'replica supply settles within {100 * SUPPLY_TOLERANCE:.2f}% only '
                         f'{(settle - ENABLE) * 1e9:.2f} ns after rep_en, after the logic\'s first count at '
                         f'{REF_PERIOD * 1e9:.0f} ns')
    # on a 10 ps grid, so that the deck's four-digit stop time is the window's own
    return max(REPLICA_START, math.ceil(settle / WINDOW_GRID - 1e-6) * WINDOW_GRID)


def supply_drift(time, supply, start, window=REPLICA_WINDOW):
    """Relative change of the supply mean from the first to the last quarter of the window."""
    time, supply = np.asarray(time, dtype=float), np.asarray(supply, dtype=float)
    first = (time >= start) & (time <= start + window / 4)
    last = (time >= start + 3 * window / 4) & (time <= start + window)
    if np.count_nonzero(first) < 2 or np.count_nonzero(last) < 2:
        raise BenchError('supply trace does not cover the window')
    return float(np.mean(supply[last]) / np.mean(supply[first]) - 1)


def main_lines():
    """The main DCO with the loads it has in rislok_main, enabled through the phase sync's driver."""
    _, body = subcircuit(block_text('rislok_analog'), 'rislok_main')
    wire = pick(body, ('cp0',), 'rislok_main in spice/rislok_analog.spice')
    _, periphery = subcircuit(block_text('rislok_analog'), 'rislok_periphery')
    enable_wire = pick(periphery, ('cen',), 'rislok_periphery in spice/rislok_analog.spice')
    codes = ' '.join(dco_ports())
    return ([f'.subckt fea_main vdd vss enb ref {codes}', f'xdco vdd vss en {codes} p0 p1 p2 p3 p4 dco_main',
             'xcnt vdd vss ref p0 p1 p2 p3 p4 counter_front',
             'xdiv vdd vss p0 divider_front',
             'xsync vdd vss p0 vss vss phasesync_front',
             'xenable vdd vss enb en clamp enable_front',
             'xout vdd vss p0 clamp outbuf_front']
            + wire + enable_wire + ['.ends fea_main'])


def enable_source(node, inverted=False):
    low, high = ('{vdd}', 0) if inverted else (0, '{vdd}')
    return [f'ven en_source 0 pwl(0 {low} {ENABLE:.4e} {low} {ENABLE + 100e-12:.4e} {high})',
            f'ren en_source {node} 50']


def reference_source(start, window=WINDOW):
    """A reference edge in the middle of the window, with real edges through 50 ohm."""
    edge = start + window / 2 - REF_EDGE / 2
    return [f'vref ref_source 0 pwl(0 0 {edge:.4e} 0 {edge + REF_EDGE:.4e} {{vdd}})', 'rref ref_source ref 50']


def code_sources(vdd):
    def sources(run):
        values = bits(run.band, BAND_BITS) + bits(run.coarse, COARSE_BITS) + bits(run.fine, FINE_BITS)
        return [(f'v{port}', vdd * value) for port, value in zip(dco_ports(), values)]
    return sources


def band_sources(vdd):
    def sources(run):
        return [(f'vband{k}', vdd * value) for k, value in enumerate(bits(run.band, BAND_BITS))]
    return sources


# runs and waveforms

def run_deck(text, name, workdir, runs):
    path = workdir / f'{name}.sp'
    path.write_text(text)
    for run in runs:
        (workdir / f'{run.name}.txt').unlink(missing_ok=True)
    log = workdir / f'{name}.log'
    with log.open('w') as handle:
        result = subprocess.run(['ngspice', '-b', path.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0 or ERROR_LINE.search(output):
        raise BenchError(f'ngspice failed on {name} (see {log})')
    steps = dict(re.findall(r'^fea_step (\S+) (\S+)\s*$', output, re.MULTILINE))
    if sorted(steps) != sorted(run.name for run in runs):
        raise BenchError(f'{name}: not every run reported its step (see {log})')
    return {run: float(steps[run.name]) for run in runs}


def window_period(time, wave, threshold, start, after, window=WINDOW):
    """Mean period over the window from the ring's phase at both ends. The phase is linear in time between
    rising edges after the given instant, and goes on at the nearest whole period beyond the outer ones."""
    edges = measure.crossings(time, wave, threshold, 'rising')
    edges = edges[edges > after]
    stop = start + window
    inside = np.count_nonzero((edges > start) & (edges < stop))
    if inside < 2:
        raise BenchError(f'{inside} ring edges in the window, the ring is stopped or far too slow')
    count = np.arange(edges.size, dtype=float)

    def phase(t):
        if t <= edges[0]:
            return (t - edges[0]) / (edges[1] - edges[0])
        if t >= edges[-1]:
            return count[-1] + (t - edges[-1]) / (edges[-1] - edges[-2])
        return float(np.interp(t, edges, count))

    return window / (phase(stop) - phase(start))


def run_periods(workdir, run, step, columns, threshold, start, after=0.0, window=WINDOW):
    """Period of each probed ring in one run, after checking that the run reached its end and that its step
    was the 50th of the fastest ring's period that every run keeps."""
    table = measure.read_columns(workdir / f'{run.name}.txt', 1 + columns)
    time = table[:, 0]
    if time[-1] < stop_time(start, window) * (1 - 1e-6):
        raise BenchError(f'{run.name} ends at {time[-1]:.4e} s, before {stop_time(start, window):.4e} s')
    periods = [window_period(time, table[:, column], threshold, start, after, window)
               for column in range(1, 1 + columns)]
    fastest = min(periods)
    if not abs(fastest / step / STEPS_PER_CYCLE - 1) < STEP_SPREAD:
        raise BenchError(f'{run.name}: time step {step:.4e} s is {fastest / step:.1f} steps a cycle, '
                         f'not {STEPS_PER_CYCLE}')
    return periods


# cold start and estimate

def scan_runs(drives):
    """Band ends, from short probes of band 7 at both ends. Each step follows from rings already run: band b at
    code 0 from band b + 1 by the ratio of their legs, and at code T from its code 0 by the span of the band
    above, or for band 7 by the span of its probes."""
    scan = [Run('scan_probe', BANDS - 1, 0, probe=True), Run('scan_probe_full', BANDS - 1, COARSE_TOP, probe=True)]
    previous = 'scan_probe'
    for band in reversed(range(BANDS)):
        scale = drives[band + 1] / drives[band] if band < BANDS - 1 else 1.0
        scan.append(Run(f'scan_b{band}_zero', band, 0, period=f'$fea_period_{previous} * {scale:.6f}'))
        previous = f'scan_b{band}_zero'
    for band in reversed(range(BANDS)):
        span = (f'$fea_period_scan_b{band + 1}_full / $fea_period_scan_b{band + 1}_zero' if band < BANDS - 1
                else '$fea_period_scan_probe_full / $fea_period_scan_probe')
        scan.append(Run(f'scan_b{band}_full', band, COARSE_TOP, period=f'$fea_period_scan_b{band}_zero * {span}'))
    return scan


def cold_start(ends, details, replicas, rng):
    """The logic's cold-start table from counts over 64 periods: main ring ends of every band, and the
    ratios and the coarse/fine step ratio of the bands that the table picks."""
    window = CALIBRATION_PERIODS * REF_PERIOD
    table = Calibration([], [], [None] * BANDS, [None] * BANDS, [None] * BANDS)
    for band in range(BANDS):
        table.main_zero.append(window_count(rng.random(), ends[band][0], window))
        table.main_full.append(window_count(rng.random(), ends[band][1], window))
    for band in sorted(details):
        middle, fine_zero = (window_count(rng.random(), p, window) for p in details[band])
        low, high = (window_count(rng.random(), p, window) for p in replicas[band])
        table.k_low[band] = ratio_q14(table.main_full[band], low)
        table.k_high[band] = ratio_q14(table.main_zero[band], high)
        table.cf_ratio[band] = cf_ratio_q6(table.main_zero[band], table.main_full[band], middle, fine_zero,
                                           FINE_MID)
    return table


def chosen_bands(ends, seed):
    """Band of each ratio by the band table's rule, and the ratios that no band holds."""
    table = cold_start(ends, {}, {}, np.random.default_rng(seed))
    choice, short = {}, []
    for ratio in RATIOS:
        band = table.band_for(ratio)
        if band is None:
            band = table.nearest_band(ratio)
            short.append(ratio)
        choice[ratio] = band
    return choice, short


def estimates(ratio, band, table, replicas):
    """Every code the logic can reach: each live count is the floor or the ceiling of its exact value."""
    window = ESTIMATE_PERIODS * REF_PERIOD * 10
    low, high = (window / period for period in replicas[band])
    cases = []
    for count_low in sorted({math.floor(low), math.ceil(low)}):
        for count_high in sorted({math.floor(high), math.ceil(high)}):
            status, coarse, word = fea_code(ratio, count_low, count_high, table, band)
            cases.append((count_low, count_high, status, coarse, word))
    return cases


def split_word(word):
    """Integer fine code the modulator starts from, and the fraction it averages to."""
    fine = min(word >> 6, FINE_TOP)
    return fine, (word & 63) / 64 if fine < FINE_TOP else 0.0


def fine_code(word):
    fine, fraction = split_word(word)
    return fine + fraction


# bench

def environment():
    try:
        return dict(header=os.environ['SIGNOFF_HEADER'], netlist=os.environ['SIGNOFF_NETLIST'],
                    workdir=Path(os.environ['SIGNOFF_DIR']), vdd=float(os.environ['SIGNOFF_VDD']),
                    corner=os.environ.get('SIGNOFF_CORNER', ''), seed=int(os.environ.get('SIGNOFF_SEED') or 1))
    except (KeyError, ValueError) as error:
        raise BenchError(f'signoff environment incomplete: {error}') from None


def settings(runs):
    return {(run.band, run.coarse, run.fine): period for run, (period, _) in runs.items()}


def main():
    if fea.FINE_MID != FINE_MID << 6:
        raise BenchError(f'model.fea mid-code word {fea.FINE_MID} is not FINE_MID {FINE_MID} of model.dco_table')
    env = environment()
    vdd, workdir, seed = env['vdd'], env['workdir'], env['seed']
    threshold = vdd / 2
    dco_includes, dco_port_names, drives = dco_source(env['netlist'])
    includes = [env['header'], env['netlist']] + dco_includes
    main_ring = (fronts() + main_lines() + ['vsupply vdd 0 {vdd}'] + enable_source('enb', inverted=True)
                 + reference_source(MAIN_START) + [f'v{port} {port} 0 0' for port in dco_ports()]
                 + [f'xmain vdd 0 enb ref {" ".join(dco_ports())} fea_main'])
    codes = code_sources(vdd)

    def main_runs(name, title, runs):
        text = deck(title, includes, main_ring, runs, codes, ['v(xmain.p0)'], threshold, MAIN_START)
        steps = run_deck(text, name, workdir, runs)
        return {run: (run_periods(workdir, run, steps[run], 1, threshold, MAIN_START)[0], steps[run])
                for run in runs if not run.probe}

    scan = scan_runs(drives)
    scanned = main_runs('scan', 'fea main ring, band ends', scan)
    periods = settings(scanned)
    ends = {band: (periods[(band, 0, FINE_MID)], periods[(band, COARSE_TOP, FINE_MID)]) for band in range(BANDS)}
    for band in range(BANDS):
        if not ends[band][0] < ends[band][1]:
            raise BenchError(f'band {band}: the ring is not slower at coarse {COARSE_TOP} than at 0')
    choice, short = chosen_bands(ends, seed)
    bands = sorted(set(choice.values()))

    # mid-code and fine step in the bands that the table picks
    detail = []
    for band in bands:
        zero, full = ends[band]
        line = zero + (full - zero) * COARSE_MID / COARSE_TOP
        detail += [Run(f'detail_b{band}_middle', band, COARSE_MID, period=line),
                   Run(f'detail_b{band}_fine0', band, COARSE_MID, 0, period=line)]
    periods.update(settings(main_runs('detail', 'fea main ring, mid-code and fine step', detail)))

    # both replicas together, as in an estimate, counted once their supply has settled
    def replica_circuit(start):
        return (fronts() + replica_lines('low', dco_port_names) + replica_lines('high', dco_port_names)
                + ['vsupply vdd 0 {vdd}'] + enable_source('rep_en') + reference_source(start, REPLICA_WINDOW)
                + [f'vband{k} band{k} 0 0' for k in range(BAND_BITS)]
                + ['xlow vdd 0 ref rep_en band0 band1 band2 fea_replica_low',
                   'xhigh vdd 0 ref rep_en band0 band1 band2 fea_replica_high'])

    supplies = ['v(xlow.vddr)', 'v(xhigh.vddr)']
    rings = ['v(xlow.ring0)', 'v(xhigh.ring0)']
    supply_run = Run(f'supply_b{bands[-1]}', bands[-1])
    text = supply_deck('fea replica supplies after turn-on', includes, replica_circuit(REPLICA_START), supply_run,
                       band_sources(vdd), supplies + rings)
    run_deck(text, 'supply', workdir, [supply_run])
    trace = measure.read_columns(workdir / f'{supply_run.name}.txt', 1 + len(supplies) + len(rings))
    settle = max(settle_time(trace[:, 0], trace[:, 1 + k], trace[:, 1 + len(supplies) + k], threshold)
                 for k in range(len(supplies)))
    print(f'# replica supply within {100 * SUPPLY_TOLERANCE:.2f}% of its final mean from {settle * 1e9:.2f} ns, '
          f'rep_en rising at {ENABLE * 1e9:.1f} ns, band {supply_run.band}, mean over each ring cycle')
    print(f'replica_settle_ns = {(settle - ENABLE) * 1e9:.3f}')
    start = replica_start(settle)

    replica_runs = [Run(f'replica_b{band}', band, period=ends[band][0]) for band in bands]
    probes = ['v(xlow.ring0)', 'v(xhigh.ring0)']
    text = deck('fea replicas L and H behind their headers', includes, replica_circuit(start), replica_runs,
                band_sources(vdd), probes, threshold, start, REPLICA_WINDOW, supplies)
    steps = run_deck(text, 'replicas', workdir, replica_runs)
    replicas, drifts = {}, {}
    for run in replica_runs:
        replicas[run.band] = tuple(run_periods(workdir, run, steps[run], 2, threshold, start, start,
                                               REPLICA_WINDOW))
        trace = measure.read_columns(workdir / f'{run.name}_supply.txt', 1 + len(supplies))
        drifts[run.band] = max((supply_drift(trace[:, 0], trace[:, column], start)
                                for column in range(1, 1 + len(supplies))), key=abs)
        if not abs(drifts[run.band]) < SUPPLY_DRIFT:
            raise BenchError(f'{run.name}: replica supply moves by {100 * drifts[run.band]:+.2f}% across the '
                             f'window from {start * 1e9:.2f} ns')

    details = {band: (periods[(band, COARSE_MID, FINE_MID)], periods[(band, COARSE_MID, 0)]) for band in bands}
    table = cold_start(ends, details, replicas, np.random.default_rng(seed))
    lines = {band: BandPeriods(ends[band][0], details[band][0], ends[band][1],
                               (details[band][0] - details[band][1]) / FINE_MID) for band in bands}

    # The main ring runs at the code of the count outcome that the band's period curve puts furthest from
    # 40 ns / N. The other outcomes of the same N lie within about one coarse step of it, and take the
    # curve's difference from there.
    cases = {ratio: estimates(ratio, choice[ratio], table, replicas) for ratio in RATIOS}
    simulated = {}
    for ratio in RATIOS:
        band = choice[ratio]
        worst = max(cases[ratio], key=lambda case: abs(REF_PERIOD / ratio / lines[band].period(
            case[3], fine_code(case[4])) - 1))
        simulated[ratio] = (band, worst[3], split_word(worst[4])[0])
    first = next(run for run in scan if run.band == bands[0] and run.coarse == 0 and not run.probe)
    repeat = Run('code_repeat', first.band, first.coarse, first.fine, period=scanned[first][1] * STEPS_PER_CYCLE)
    code_runs = [repeat] + [Run(f'code_b{band}_c{coarse}_f{fine}', band, coarse, fine,
                                period=lines[band].period(coarse, fine))
                            for band, coarse, fine in sorted(set(simulated.values()))]
    at_code = main_runs('code', 'fea main ring at the estimates', code_runs)
    again = at_code.pop(repeat)[0]
    if not abs(again / scanned[first][0] - 1) < MATCH_TOLERANCE:
        raise BenchError(f'band {first.band} at code 0 gives {again:.6e} s in the code deck and '
                         f'{scanned[first][0]:.6e} s in the scan, so the decks hold different rings')
    periods.update(settings(at_code))
    for band, coarse, fine in [key for key in periods if key[0] in bands]:
        if periods[(band, coarse, fine)] > WINDOW / 4:
            raise BenchError(f'band {band}, coarse {coarse}, fine {fine}: the ring is too slow for the window')

    # figures
    print(f'# fea bench, corner {env["corner"]}, seed {seed}: transistor DCO, replicas and ring loads')
    for band in range(BANDS):
        zero, full = ends[band]
        text = f'# band {band}: {1e-6 / full:.1f} to {1e-6 / zero:.1f} MHz'
        if band in bands:
            text += (f', bow {100 * lines[band].bow_fraction():+.3f}% of the span, replica L/main '
                     f'{replicas[band][0] / full:.4f}, H/main {replicas[band][1] / zero:.4f}, '
                     f'kL {table.k_low[band] / fea.RATIO_ONE:.5f}, kH {table.k_high[band] / fea.RATIO_ONE:.5f}, '
                     f'cf_ratio {table.cf_ratio[band] / 64:.3f}')
        print(text)
    print(f'# main ring runs {len(scan) + len(detail) + len(code_runs)}, replica runs {len(replica_runs)}')
    print(f'# replica window {start * 1e9:.2f} to {(start + REPLICA_WINDOW) * 1e9:.2f} ns, supply drift across it '
          f'at most {100 * max(map(abs, drifts.values())):.3f}%')
    print('# N band count_l count_h status coarse fine_word error_pct (* the main ring at this code)')
    errors = []
    for ratio in RATIOS:
        band, coarse_run, fine_run = simulated[ratio]
        curve = lines[band]
        each = []
        for count_low, count_high, status, coarse, word in cases[ratio]:
            period = (periods[simulated[ratio]] + curve.period(coarse, fine_code(word))
                      - curve.period(coarse_run, fine_run))
            each.append((REF_PERIOD / ratio / period - 1) * 100)
            mark = '*' if (coarse, split_word(word)[0]) == (coarse_run, fine_run) else ''
            print(f'# {ratio} {band} {count_low} {count_high} {status} {coarse} {word / 64:.4f} '
                  f'{each[-1]:+.3f}{mark}')
        print(f'# N = {ratio}: {min(each):+.3f} to {max(each):+.3f}%'
              + (', no band holds 40N, the logic raises cal_fail; nearest band shown' if ratio in short else ''))
        errors += each
    print(f'error_pct = {measure.worst_signed(errors):+.4f}')


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


if __name__ == '__main__':
    try:
        main()
    except (BenchError, ValueError, FileNotFoundError) as error:
        print(f'fea bench failed: {error}', file=sys.stderr)
        print(f'cpu_min = {cpu_minutes():.3f}')
        sys.exit(1)
    print(f'cpu_min = {cpu_minutes():.3f}')
