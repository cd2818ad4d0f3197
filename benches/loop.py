#!/usr/bin/env python3
"""Closed-loop bench at N = 24: FEA preset on transistors, then the loop from a 2 ns phase error."""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loopmeasure  # noqa: E402

REF_PERIOD = 40e-9
REF_EDGE = 200e-12
RATIO = 24
START_ERROR = 2e-9
CYCLES = 40
STEP_EDGE = 2
IN_LOCK_CYCLES = 10
IN_LOCK_OFFSET = 60e-12
MODEL_WINDOW = 500e-12
# the behavioural ring starts where it stops, p0 high and about to fall
STOP_PHASE = 0.47
# The replicas are gated off for the whole in-lock run and their counts are not read, so that run places
# rislok_main alone, which takes a fraction of the time of rislok_analog (doc/notes/loop-runtime.md).
IN_LOCK_REPLICAS = False
RESTART_RUN = 20e-9
LOGIC_DELAY = 300e-12
TOP_FINE = 31
TOP_COARSE = 127
ESTIMATE_PERIODS = 4
WINDOW_COUNT = 8
RESET_TIME = 50e-9
LOOP_STEP = 20e-12
PRESET_STEP = 20e-12
BARE_RUN = 16e-9
RING_SETTLE = 4e-9
# Loads slow every ring by a few percent, which moves the two ends of a band's margin in opposite directions,
# so bands within 100 tenths of the best bare margin are measured again with their loads.
CLOSE_MARGIN = 100
TOP_PROBES = dict(ref_m='xtop.xmain.ref_m', fb='xtop.xmain.fb', p0='xtop.xmain.p0', en='xtop.xmain.en')
MAIN_PROBES = dict(ref_m='xmain.ref_m', fb='xmain.fb', p0='xmain.p0', en='xmain.en')


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def reference_pwl(cycles, step_edge, step):
    """25 MHz reference with 200 ps edges; every rising edge from step_edge on comes step later."""
    points = [(0.0, 0.0)]
    half = REF_PERIOD / 2
    for k in range(cycles + 1):
        t0 = k * REF_PERIOD + 1e-9 + (step if k >= step_edge else 0.0)
        points += [(t0, 0.0), (t0 + REF_EDGE, 1.0), (t0 + half, 1.0), (t0 + half + REF_EDGE, 0.0)]
    return ' '.join(f'{t:.6e} {{vdd*{v:g}}}' for t, v in points)


def logic_block(vvp, preset, ratio, reset_until, replicas=False):
    """d_cosim instance of rislok_ctrl with its bridges.

    Inputs are bridged at mid-rail. Outputs pass a 300 ps buffer, the clock-to-output delay of the logic's
    flops, because a zero-delay output would race the phase-sync flop clocked by the same reference edge.
    Until the first reference edge the logic's outputs are unknown; their bridges then give the levels of a
    long reset (preset codes, run low, replicas off), so that the operating point holds the preset banks.
    """
    band, coarse, fine = preset
    one, zero = 'dhigh', 'dlow'

    def const(value, width):
        return ' '.join(one if b else zero for b in reversed(bits(value, width)))

    def counter(name):
        return ' '.join(f'd{name}{k}' for k in reversed(range(10))), ' '.join(f'd{name.replace("cnt", "ph")}{k}'
                                                                            for k in reversed(range(5)))

    sides = ('cnt_main', 'cnt_l', 'cnt_h') if replicas else ('cnt_main',)
    inputs = ['dclk_ref', 'drst_n', 'dsdm_clk', 'dearly', 'din_window', const(ratio, 5), const(band, 3),
              const(coarse, 7), const(fine, 11)]
    inputs += list(counter('cnt_main'))
    inputs += list(counter('cnt_l')) + list(counter('cnt_h')) if replicas else [const(0, 10), const(0, 5)] * 2
    reset_levels = dict(zip([f'band{k}' for k in range(3)], bits(band, 3)))
    reset_levels.update(zip([f'c{k}' for k in range(7)], bits(coarse, 7)))
    reset_levels.update(zip([f'f{k}' for k in range(5)], bits(fine >> 6, 5)))
    reset_levels.update(zip([f'rep_band{k}' for k in range(3)], bits(band, 3)))
    outputs = (['band2', 'band1', 'band0'] + [f'c{k}' for k in reversed(range(7))]
               + [f'f{k}' for k in reversed(range(5))]
               + ['run', 'rep_en', 'rep_band2', 'rep_band1', 'rep_band0', 'lock', 'cal_fail'])
    lines = [
        '* logic',
        f'vrst rst_n 0 pwl(0 0 {reset_until:.4e} 0 {reset_until + 50e-12:.4e} {{vdd}})',
        'ahigh dhigh logic_one',
        '.model logic_one d_pullup',
        'alow dlow logic_zero',
        '.model logic_zero d_pulldown',
        'alogic_in [clk_ref rst_n sdm_clk early in_window] [dclk_ref drst_n dsdm_clk dearly din_window] logic_in',
    ]
    for side in sides:
        counts = [f'{side}{k}' for k in reversed(range(10))] + [f'{side.replace("cnt", "ph")}{k}'
                                                                 for k in reversed(range(5))]
        lines.append(f'a{side}_in [{" ".join(counts)}] [{" ".join("d" + name for name in counts)}] logic_in')
    lines += [
        f'actrl [{" ".join(inputs)}] [{" ".join("q" + name for name in outputs)}] rislok_ctrl',
        f'.model rislok_ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"]',
    ] + [f'aout_{name} q{name} r{name} logic_clk_to_out' for name in outputs] + [
        f'.model logic_clk_to_out d_buffer rise_delay={LOGIC_DELAY:.3e} fall_delay={LOGIC_DELAY:.3e}',
    ]
    for name in outputs:
        level = 'high' if reset_levels.get(name, 0) else 'low'
        lines.append(f'aout_{name}_bridge [r{name}] [{name}] logic_out_{level}')
    lines += [
        '.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p',
        '.model logic_out_low dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p',
        '.model logic_out_high dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=50p t_fall=50p',
    ]
    return lines


def behavioural_ring(fit, latched=False):
    """Ring, prescaler and divider stand-ins with the period line and restart latency fitted at the corner."""
    band = fit['band']
    table = f'tmin{band}={fit["tmin"]:.6e} dcoarse{band}={fit["dcoarse"]:.6e} dfine{band}={fit["dfine"]:.6e}'
    coarse, fine = ('cq', 'fq') if latched else ('c', 'f')
    codes = 'band0 band1 band2 ' + ' '.join(f'{coarse}{k}' for k in range(7)) + ' ' + \
        ' '.join(f'{fine}{k}' for k in range(5))
    return [
        '* behavioural ring and divider',
        f'xdco vdd 0 en {codes} p0 p1 p2 p3 p4 phase beh_dco {table} phase0={STOP_PHASE}',
        'xpre vdd 0 phase sdm_clk beh_prescale',
        f'xdiv vdd 0 phase en n0 n1 n2 n3 n4 fb beh_divider latency={fit.get("latency", 0.0):.5f}',
    ]


def behavioural_detectors(fit):
    return [
        '* behavioural sync and detectors',
        f'xsync vdd 0 ref run en beh_phasesync delay={fit["sync_delay"]:.4e}',
        f'xmatch vdd 0 ref ref_m beh_refmatch delay={fit["sync_delay"]:.4e}',
        'xbbpd vdd 0 ref_m fb early beh_bbpd',
        f'xlockdet vdd 0 ref_m fb in_window beh_lockdet window={fit["window"]:.4e}',
        'vclk_ref clk_ref ref 0',
    ]


def static_inputs(ratio, window_count):
    lines = ['* divide ratio and window count']
    lines += [f'vn{k} n{k} 0 {{vdd*{b}}}' for k, b in enumerate(bits(ratio, 5))]
    lines += [f'vm{k} m{k} 0 {{vdd*{b}}}' for k, b in enumerate(bits(window_count, 4))]
    return lines


def header():
    if 'SIGNOFF_HEADER' in os.environ:
        return [f'.include {os.environ["SIGNOFF_HEADER"]}', f'.include {os.environ["SIGNOFF_NETLIST"]}']
    return [f'.param vdd={os.environ.get("SIGNOFF_VDD", "1.8")}']


def write_deck(path, title, body, stop, probes, step, data):
    deck = [title] + header() + body
    deck += ['.options method=trap', '.control', 'set num_threads=1',
             f'save {" ".join(probes)}',
             f'tran {step:.3e} {stop:.4e} 0 {step:.3e}',
             'set wr_singlescale', 'set wr_vecnames', 'option numdgt=12',
             f'wrdata {data} {" ".join(probes)}',
             'echo loop_run_done',
             '.endc', '.end']
    Path(path).write_text('\n'.join(deck) + '\n')


BLOCKS = ('dco', 'counter', 'divider', 'phasesync', 'refbuf', 'banklatch', 'bbpd', 'lockdet', 'outbuf',
          'rislok_analog')
PROBE_SIGNALS = ('fine_next', 'lock')


def fail(message):
    print(f'loop: {message}', file=sys.stderr)
    sys.exit(1)


def run_ngspice(deck, log):
    """One batch run; returns (wall, cpu) seconds. No time limit here, the runs are bounded by their length."""
    start = time.time()
    with open(log, 'w') as output:
        process = subprocess.Popen(['ngspice', '-b', str(deck)], stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.time() - start
    text = Path(log).read_text(errors='replace')
    if process.returncode < 0:
        fail(f'{deck.name} was stopped by signal {-process.returncode}, see {log}')
    if process.returncode != 0 or 'loop_run_done' not in text:
        fail(f'{deck.name} failed, see {log}')
    for line in text.splitlines():
        if line.lower().startswith('error'):
            fail(f'{deck.name}: {line}')
    return wall, usage.ru_utime + usage.ru_stime


def run_ngspice_all(runs):
    """Decks two at a time, each on one thread; returns the wall time and the summed cpu time."""
    start = time.time()
    with ThreadPoolExecutor(max_workers=2) as pool:
        times = list(pool.map(lambda run: run_ngspice(*run), runs))
    return time.time() - start, sum(cpu for _, cpu in times)


def compile_logic(work):
    """rislok_ctrl inside a wrapper with the same ports that dumps the filter's word and the lock flag."""
    source = (ROOT / 'rtl' / 'rislok_ctrl.sv').read_text()
    head = source[source.index('module rislok_ctrl'):source.index(');', source.index('module rislok_ctrl'))]
    ports = head[head.index('(', head.index(')') + 1) + 1:] if '#(' in head else head[head.index('(') + 1:]
    names = [line.split()[-1].rstrip(',') for line in ports.splitlines() if line.strip().startswith(('input', 'output'))]
    wrapper = ['`timescale 1ns/1ps', 'module rislok_ctrl_probe (']
    wrapper += [line.rstrip() for line in ports.splitlines() if line.strip()]
    wrapper += [');', '    rislok_ctrl core (' + ', '.join(f'.{name}' for name in names) + ');',
                '    initial begin',
                f'        $dumpfile("{work / "logic.vcd"}");',
                '        $dumpvars(1, core.loop_filter);',
                '        $dumpvars(1, core);',
                '    end', 'endmodule']
    (work / 'rislok_ctrl_probe.sv').write_text('\n'.join(wrapper) + '\n')
    vvp = work / 'rislok_ctrl_probe.vvp'
    sources = sorted(str(p) for p in (ROOT / 'rtl').glob('*.sv'))
    result = subprocess.run(['iverilog', '-g2012', '-s', 'rislok_ctrl_probe', '-o', str(vvp), *sources,
                             str(work / 'rislok_ctrl_probe.sv')], capture_output=True, text=True)
    if result.returncode != 0:
        fail('logic does not compile: ' + result.stderr.strip())
    return vvp


def cycle_figures(data_path, vcd_path, start_edge, vdd, nodes=None):
    """Per-cycle phase error, lock flag and fine-word correction from a loop run, cycle 0 at start_edge."""
    nodes = nodes or dict(ref_m='ref_m', fb='fb', p0='p0')
    probe = {name: f'v({node})' for name, node in nodes.items()}
    data = loopmeasure.read_wrdata(data_path, list(probe.values()) + ['v(run)', 'v(lock)'])
    t = data['time']
    level = vdd / 2
    reference = loopmeasure.rising_edges(t, data[probe['ref_m']], level)[start_edge:]
    feedback = loopmeasure.rising_edges(t, data[probe['fb']], level)
    ring = loopmeasure.rising_edges(t, data[probe['p0']], level)
    if len(reference) < 2:
        raise loopmeasure.MeasureError('fewer than two reference edges')
    errors = loopmeasure.phase_errors(reference, feedback, REF_PERIOD)
    lock = loopmeasure.levels_at(t, data['v(lock)'], reference - 1e-9, level)
    run = loopmeasure.levels_at(t, data['v(run)'], reference - 1e-9, level)
    changes = loopmeasure.read_vcd(vcd_path, ['fine_next', 'coarse_next'])
    values = {}
    for name, (change_times, words) in changes.items():
        if any(w is None for w in words):
            raise loopmeasure.MeasureError(f'{name} unknown during the run')
        index = np.searchsorted(change_times, reference + 1e-9, side='right') - 1
        if np.any(index < 0):
            raise loopmeasure.MeasureError(f'{name} not known at a reference edge')
        values[name] = np.array(words)[index]
    word = values['fine_next'] / 64
    coarse = values['coarse_next']
    code = coarse * logic_cf_ratio() / 64 + word
    return dict(reference=reference, feedback=feedback, ring=ring, errors=errors, lock=lock, run=run, word=word,
                coarse=coarse, code=code)


def logic_cf_ratio():
    """Coarse step in fine LSB (Q2.6) that the logic uses for re-centring, from its parameter."""
    match = re.search(r"CF_RATIO\s*=\s*8'd(\d+)", (ROOT / 'rtl' / 'rislok_ctrl.sv').read_text())
    if not match:
        fail('CF_RATIO not found in rtl/rislok_ctrl.sv')
    return int(match.group(1))


def loaded_ring(tag, band, coarse, fine):
    """The main DCO with the loads it has in rislok_main: counter, divider, phase sync, output buffer, wires."""
    def level(value, width, high):
        return ' '.join(high if b else '0' for b in bits(value, width))

    phases = ' '.join(f'{tag}_p{k}' for k in range(5))
    counts = ' '.join(f'{tag}_cnt{k}' for k in range(10)) + ' ' + ' '.join(f'{tag}_ph{k}' for k in range(5))
    return [f'xdco_{tag} vdd 0 en_ring {level(band, 3, "vdd")} {level(coarse, 7, "vdd")} {level(fine, 5, "vdd")} '
            f'{phases} dco',
            f'xcnt_{tag} vdd 0 ref {phases} {tag}_sdm {counts} counter',
            f'xdiv_{tag} vdd 0 {tag}_p0 vdd {level(RATIO, 5, "vdd")} {tag}_fb divider',
            f'xsync_{tag} vdd 0 ref vdd {tag}_p0 {tag}_en {tag}_clamp phasesync',
            f'xout_{tag} vdd 0 {tag}_p0 0 {tag}_out outbuf', f'cout_{tag} {tag}_out 0 500f',
            f'cwire_{tag} {tag}_p0 0 5f']


def ring_periods(data, nodes, after, vdd, before=math.inf):
    """Mean p0 period of each ring between two instants; nodes maps a name to the ring's p0 node."""
    periods = {}
    for tag, node in nodes.items():
        edges = loopmeasure.rising_edges(data['time'], data[f'v({node})'], vdd / 2)
        try:
            periods[tag] = loopmeasure.mean_period(edges, after, before)
        except loopmeasure.MeasureError as error:
            raise loopmeasure.MeasureError(f'ring {tag}: {error}')
    return periods


def ring_deck(work, name, settings, loaded):
    """Main rings at (band, coarse, fine) settings, started by a bench enable. A loaded ring carries its loads of
    rislok_main and runs for one whole reference period, because the counter's capture flops load the ring more
    while clk_ref is low. A bare ring has the DCO alone, which is enough to rank the bands."""
    def level(value, width):
        return ' '.join('vdd' if b else '0' for b in bits(value, width))

    body = [f'.include {ROOT}/spice/{block}.spice' for block in BLOCKS]
    body += ['vdd vdd 0 {vdd}', 'ven en_src 0 pwl(0 0 0.3n 0 0.5n {vdd})', 'ren en_src en_ring 50']
    if loaded:
        body += [f'vref ref_src 0 pwl({reference_pwl(2, 99, 0.0)})', 'rref ref_src ref_in 50',
                 'xrefbuf vdd 0 ref_in ref refbuf', 'cref ref 0 15f']
    for tag, (band, coarse, fine) in settings.items():
        if loaded:
            body += loaded_ring(tag, band, coarse, fine)
        else:
            phases = ' '.join(f'{tag}_p{k}' for k in range(5))
            body += [f'xdco_{tag} vdd 0 en_ring {level(band, 3)} {level(coarse, 7)} {level(fine, 5)} {phases} dco']
    probes = [f'v({tag}_p0)' for tag in settings]
    deck = work / f'{name}.sp'
    stop = RING_SETTLE + (REF_PERIOD if loaded else BARE_RUN) + 1e-9
    write_deck(deck, f'Rislok loop, main ring periods ({name})', body, stop, probes, PRESET_STEP, work / f'{name}.dat')
    return deck


def ring_deck_periods(deck, settings, vdd, loaded):
    data = loopmeasure.read_wrdata(deck.with_suffix('.dat'), [f'v({tag}_p0)' for tag in settings])
    before = RING_SETTLE + (REF_PERIOD if loaded else BARE_RUN)
    return ring_periods(data, {tag: f'{tag}_p0' for tag in settings}, RING_SETTLE, vdd, before)


def replica_deck(work, side, band):
    """One replica of the analog top behind its header, powered at edge 0 and counted over edges 1 to 5."""
    def level(value, width):
        return ' '.join('vdd' if b else '0' for b in bits(value, width))

    counts = ' '.join(f'cnt{k}' for k in range(10)) + ' ' + ' '.join(f'ph{k}' for k in range(5))
    body = [f'.include {ROOT}/spice/{block}.spice' for block in BLOCKS]
    body += ['vdd vdd 0 {vdd}', 'ven rep_en_src 0 pwl(0 0 1.3n 0 1.35n {vdd})', 'ren rep_en_src rep_en 50',
             f'vref ref_src 0 pwl({reference_pwl(8, 99, 0.0)})', 'rref ref_src ref_in 50',
             'xrefbuf vdd 0 ref_in ref refbuf', 'cref ref 0 15f',
             f'xrep vdd 0 ref rep_en {level(band, 3)} {level(RATIO, 5)} {counts} replica_{side}']
    probes = ['v(ref)', 'v(xrep.vddr)', 'v(xrep.ring0)'] + [f'v({name})' for name in counts.split()]
    deck = work / f'replica_{side}.sp'
    write_deck(deck, f'Rislok loop, replica {side} counted on transistors', body, 6 * REF_PERIOD + 2e-9, probes,
               PRESET_STEP, deck.with_suffix('.dat'))
    return deck, probes


def counter_read(t, data, when, vdd):
    """(cnt, ph) of a counter at one instant."""
    def word(name, width):
        return loopmeasure.bus_value(t, [data[f'v({name}{k})'] for k in range(width)], when, vdd / 2)

    return word('cnt', 10), word('ph', 5)


def fea_preset(work, vdd):
    """FEA preset on transistors: the band of N = 24 by the band table's rule, the cold-start ratios from the
    loaded main ring in that band, and the codes from the replica counts through the logic's arithmetic."""
    from model import fea
    from model.rislok_model import Calibration

    def margins(periods, bands):
        window = ESTIMATE_PERIODS * REF_PERIOD * 10 * 16
        table = Calibration(main_zero=[window / periods[f'zero{b}'] if b in bands else 0 for b in range(8)],
                            main_full=[window / periods[f'top{b}'] if b in bands else 0 for b in range(8)],
                            k_low=[], k_high=[], cf_ratio=[])
        return {b: table.margin(RATIO, b) / 16 for b in bands}

    # band ranking on bare rings
    scans = {band: {f'zero{band}': (band, 0, 16), f'top{band}': (band, TOP_COARSE, 16)} for band in range(8)}
    decks = {band: ring_deck(work, f'scan{band}', settings, loaded=False) for band, settings in scans.items()}
    wall, cpu = run_ngspice_all([(deck, deck.with_suffix('.log')) for deck in decks.values()])
    print(f'# band scan (bare main DCO at coarse 0 and T in every band, transistors): {wall:.0f} s wall, '
          f'{cpu:.0f} s cpu')
    bare = {}
    for band, deck in decks.items():
        bare.update(ring_deck_periods(deck, scans[band], vdd, loaded=False))
    scan = margins(bare, range(8))
    for b in range(8):
        print(f'# band {b} bare: {1e-6 / bare[f"zero{b}"]:.1f} to {1e-6 / bare[f"top{b}"]:.1f} MHz, '
              f'margin {scan[b]:.1f} tenths')
    best = max(scan.values())
    if best <= 0:
        fail(f'no band holds N = {RATIO}')
    candidates = [b for b in range(8) if scan[b] >= best - CLOSE_MARGIN]

    # candidate bands again with their loads
    loaded = {}
    for b in candidates:
        loaded.update({f'zero{b}': (b, 0, 16), f'top{b}': (b, TOP_COARSE, 16)})
    decks = {tag: ring_deck(work, f'ring_{tag}', {tag: setting}, loaded=True) for tag, setting in loaded.items()}
    wall, cpu = run_ngspice_all([(deck, deck.with_suffix('.log')) for deck in decks.values()])
    print(f'# loaded main ring at coarse 0 and T in bands {candidates} (transistors): {wall:.0f} s wall, '
          f'{cpu:.0f} s cpu')
    periods = {}
    for tag, deck in decks.items():
        periods.update(ring_deck_periods(deck, {tag: loaded[tag]}, vdd, loaded=True))
    ranked = margins(periods, candidates)
    for b in candidates:
        print(f'# band {b} loaded: {1e-6 / periods[f"zero{b}"]:.1f} to {1e-6 / periods[f"top{b}"]:.1f} MHz, '
              f'margin {ranked[b]:.1f} tenths')
    band = max(candidates, key=lambda b: ranked[b])
    if ranked[band] <= 0:
        fail(f'no band holds N = {RATIO}')
    print(f'# band for N = {RATIO}: {band}')

    # replica counts, and the fine step at mid-code beside them
    runs = {side: replica_deck(work, side, band) for side in ('low', 'high')}
    fine_steps = {f'fine{code}': (band, 64, code) for code in (0, 16)}
    decks = {tag: ring_deck(work, f'ring_{tag}', {tag: setting}, loaded=True) for tag, setting in fine_steps.items()}
    order = [runs['low'][0], decks['fine0'], runs['high'][0], decks['fine16']]
    wall, cpu = run_ngspice_all([(deck, deck.with_suffix('.log')) for deck in order])
    print(f'# replicas L and H counted, fine step measured (transistors): {wall:.0f} s wall, {cpu:.0f} s cpu')
    for tag, deck in decks.items():
        periods.update(ring_deck_periods(deck, {tag: fine_steps[tag]}, vdd, loaded=True))
    reads, replica = {}, {}
    for side, (deck, probes) in runs.items():
        data = loopmeasure.read_wrdata(deck.with_suffix('.dat'), probes)
        t = data['time']
        edges = loopmeasure.rising_edges(t, data['v(ref)'], vdd / 2)
        if len(edges) < 6:
            raise loopmeasure.MeasureError(f'replica {side}: fewer than six reference edges')
        taken = [counter_read(t, data, edge + REF_PERIOD - 2e-9, vdd) for edge in edges[1:6]]
        reads[side] = fea.window_count(taken)
        replica.update(ring_periods(data, {side: 'xrep.ring0'}, edges[1], vdd, edges[5]))
        print(f'# replica {side} reads (cnt, ph) at edges 1 to 5: {taken}, {reads[side]} tenths over four periods')

    # cold-start ratios from periods, the counts of a long window without their quantisation
    zero, top = periods[f'zero{band}'], periods[f'top{band}']
    k_low = round(fea.RATIO_ONE * replica['low'] / top)
    k_high = round(fea.RATIO_ONE * replica['high'] / zero)
    dcoarse = (top - zero) / TOP_COARSE
    dfine = (periods['fine16'] - periods['fine0']) / 16
    cf_ratio = round(64 * dcoarse / dfine)
    status, coarse, fine = fea.estimate(reads['low'], reads['high'], RATIO, k_low, k_high, cf_ratio)
    print(f'# replica periods L {replica["low"] * 1e12:.1f} ps, H {replica["high"] * 1e12:.1f} ps; main ring '
          f'{top * 1e12:.1f} ps at T, {zero * 1e12:.1f} ps at 0; coarse step {dcoarse * 1e12:.3f} ps, '
          f'fine step {dfine * 1e12:.3f} ps')
    print(f'# kL {k_low / fea.RATIO_ONE:.5f}, kH {k_high / fea.RATIO_ONE:.5f}, cf_ratio {cf_ratio / 64:.3f}')
    if status != 'ok':
        fail(f'N = {RATIO} lies outside band {band} ({status})')
    code = coarse + (fine - fea.FINE_MID) / cf_ratio
    predicted = zero + code * dcoarse
    print(f'# FEA preset: band {band}, coarse {coarse}, fine {fine / 64:.3f} (F = {code:.3f}); on the line through '
          f'the end points that is {predicted * 1e12:.1f} ps against {REF_PERIOD / RATIO * 1e12:.1f} ps')
    fit = dict(band=band, dcoarse=dcoarse, dfine=dfine, periods=periods)
    return (band, coarse, fine), fit


def parked(nodes, vdd):
    """Start from a long park: the operating point with the ring stopped (en low, p0 high).

    The DCO banks hold floating nodes whose charge depends on how the ring got to where it is, and the period
    follows by up to 3% (doc/notes/loop-bank-history.md). Every deck that restarts the main ring begins from
    this one state, so their periods agree with each other.
    """
    return f'.nodeset v({nodes["en"]})=0 v({nodes["p0"]})={vdd:g}'


def restart_run(work, preset, vdd):
    """rislok_main at the preset codes, stopped and restarted on reference edge 1 by a bench run line.

    Gives the ring period at the preset (the FEA error on transistors) and the restart latency: the time from
    en rising to the first feedback edge, less N ring periods. The behavioural divider of the settling run
    takes that latency so that its first feedback edge lands where the transistor divider's does.
    """
    band, coarse, fine = preset

    def level(value, width):
        return ' '.join('vdd' if b else '0' for b in bits(value, width))

    counts = ' '.join(f'cnt_main{k}' for k in range(10)) + ' ' + ' '.join(f'ph_main{k}' for k in range(5))
    body = [f'.include {ROOT}/spice/{block}.spice' for block in BLOCKS]
    body += ['vdd vdd 0 {vdd}', f'vref ref_src 0 pwl({reference_pwl(3, 99, 0.0)})',
             'rref ref_src ref_in 50', 'rrun run_src run 50', 'cload clk_out 0 500f',
             f'vrun run_src 0 pwl(0 0 {RESTART_RUN:.4e} 0 {RESTART_RUN + 50e-12:.4e} {{vdd}})',
             f'xmain vdd 0 ref_in clk_out {level(band, 3)} {level(coarse, 7)} {level(fine >> 6, 5)} run '
             f'{level(RATIO, 5)} {level(WINDOW_COUNT, 4)} early in_window clk_ref sdm_clk {counts} rislok_main',
             parked(MAIN_PROBES, vdd)]
    probes = ['v(xmain.en)', 'v(xmain.p0)', 'v(xmain.fb)', 'v(xmain.ref_m)']
    deck = work / 'restart.sp'
    write_deck(deck, 'Rislok loop, restart of the main ring at the preset', body, 2 * REF_PERIOD + 5e-9, probes,
               LOOP_STEP, work / 'restart.dat')
    wall, cpu = run_ngspice(deck, work / 'restart.log')
    print(f'# restart run (rislok_main at the preset, transistors): {wall:.0f} s wall, {cpu:.0f} s cpu')

    data = loopmeasure.read_wrdata(work / 'restart.dat', probes)
    edges = {name: loopmeasure.rising_edges(data['time'], data[f'v(xmain.{name})'], vdd / 2)
             for name in ('en', 'ref_m', 'fb', 'p0')}
    restarts = edges['en'][edges['en'] > RESTART_RUN]
    period, latency, skew = loopmeasure.restart_timing(restarts, edges['ref_m'], edges['fb'], edges['p0'], RATIO,
                                                       REF_PERIOD)
    print(f'# ring at the preset (fine code {fine >> 6}): {period * 1e12:.2f} ps, {1e-6 / period:.2f} MHz '
          f'({100 * (REF_PERIOD / RATIO / period - 1):+.3f}% against N x fref, transistors)')
    print(f'# restart: latency {latency * 1e12:.0f} ps, skew against the matched reference {skew * 1e12:.0f} ps')
    return period, latency, skew


def analog_loop(work, vvp, preset, cycles, step_edge, step, replicas=True):
    """Every analog block as transistors with the logic through d_cosim: rislok_analog, or rislok_main where
    the replicas, gated off for the whole run, are left out of the deck."""
    counts = {side: ' '.join(f'cnt_{side}{k}' for k in range(10)) + ' ' + ' '.join(f'ph_{side}{k}' for k in range(5))
              for side in ('main', 'l', 'h')}
    codes = ('band0 band1 band2 ' + ' '.join(f'c{k}' for k in range(7)) + ' ' + ' '.join(f'f{k}' for k in range(5)))
    common = 'n0 n1 n2 n3 n4 m0 m1 m2 m3 early in_window clk_ref sdm_clk'
    if replicas:
        top = (f'xtop vdd 0 ref_in clk_out {codes} rep_en rep_band0 rep_band1 rep_band2 run {common} '
               f'{counts["main"]} {counts["l"]} {counts["h"]} rislok_analog')
        nodes = TOP_PROBES
    else:
        top = f'xmain vdd 0 ref_in clk_out {codes} run {common} {counts["main"]} rislok_main'
        nodes = MAIN_PROBES
    body = [f'.include {ROOT}/spice/{name}.spice' for name in BLOCKS]
    body += ['vdd vdd 0 {vdd}', f'vref ref_src 0 pwl({reference_pwl(cycles + step_edge + 2, step_edge, step)})',
             'rref ref_src ref_in 50', 'cload clk_out 0 500f', top]
    body += [parked(nodes, float(os.environ.get('SIGNOFF_VDD', '1.8')))]
    body += static_inputs(RATIO, WINDOW_COUNT)
    body += logic_block(vvp, preset, RATIO, RESET_TIME, replicas=replicas)
    probes = [f'v({nodes[name]})' for name in ('ref_m', 'fb', 'p0', 'en')]
    probes += ['v(run)', 'v(lock)', 'v(early)', 'v(in_window)', 'v(clk_out)']
    name = f'loop_{cycles}' + ('' if replicas else '_main')
    stop = (cycles + step_edge + 1) * REF_PERIOD + 3e-9
    write_deck(work / f'{name}.sp', 'Rislok closed loop on transistors', body, stop, probes, LOOP_STEP,
               work / f'{name}.dat')
    times = run_ngspice(work / f'{name}.sp', work / f'{name}.log')
    return work / f'{name}.dat', times, nodes


def behavioural_loop(work, vvp, preset, fit, cycles, step_edge, step, detectors='transistors'):
    """Settling run: ring, prescaler and divider behavioural, fitted at the corner; the reference path, phase
    sync, bank latch, detectors and output buffer on transistors (rislok_periphery); logic through d_cosim.
    With detectors='behavioural' everything analog is behavioural, which only serves the first loop."""
    body = [f'.include {ROOT}/benches/behavioural/ring.spice', 'vdd vdd 0 {vdd}',
            f'vref ref_src 0 pwl({reference_pwl(cycles + step_edge + 2, step_edge, step)})']
    if detectors == 'transistors':
        codes = ' '.join(f'c{k}' for k in range(7)) + ' ' + ' '.join(f'f{k}' for k in range(5))
        latched = ' '.join(f'cq{k}' for k in range(7)) + ' ' + ' '.join(f'fq{k}' for k in range(5))
        body += [f'.include {ROOT}/spice/{name}.spice' for name in BLOCKS]
        body += ['rref ref_src ref_in 50', 'cload clk_out 0 500f',
                 f'xio vdd 0 ref_in clk_ref ref_m run p0 en clamp sdm_clk {codes} {latched} fb m0 m1 m2 m3 early '
                 'in_window clk_out rislok_periphery']
        body += behavioural_ring(fit, latched=True)
        body += [parked(dict(en='en', p0='p0'), float(os.environ.get('SIGNOFF_VDD', '1.8')))]
        name, title = 'settling', 'Rislok loop settling run, behavioural ring and divider'
    else:
        body += [f'.include {ROOT}/benches/behavioural/detectors.spice', 'rref ref_src ref 50', 'cref ref 0 20f']
        body += behavioural_ring(fit) + behavioural_detectors(fit)
        name, title = 'behavioural', 'Rislok loop, every analog block behavioural'
    body += static_inputs(RATIO, WINDOW_COUNT)
    body += logic_block(vvp, preset, RATIO, RESET_TIME)
    probes = ['v(ref_m)', 'v(fb)', 'v(p0)', 'v(en)', 'v(run)', 'v(lock)', 'v(early)', 'v(in_window)']
    deck = work / f'{name}.sp'
    write_deck(deck, title, body, (cycles + step_edge + 1) * REF_PERIOD + 3e-9, probes, LOOP_STEP,
               work / f'{name}.dat')
    times = run_ngspice(deck, work / f'{name}.log')
    return work / f'{name}.dat', times


def model_settling(preset, fit, start_error, cycles):
    """Settling cycle of the loop model on the same start, with the period line and restart skew of this run.

    The lock window is the lock detector's design value (M = 8, 0.5 ns); the other bands keep the model's
    placeholder table, which this start never visits.
    """
    from model import rislok_model
    from model.dco_table import COARSE_MID, BandPeriods, placeholder
    base = placeholder(os.environ.get('SIGNOFF_CORNER', 'tt'))
    zero = fit['tmin'] + 16 * fit['dfine']
    bands = list(base.bands)
    bands[fit['band']] = BandPeriods(zero, zero + COARSE_MID * fit['dcoarse'], zero + TOP_COARSE * fit['dcoarse'],
                                     fit['dfine'])
    params = base.with_changes(bands=tuple(bands), window=MODEL_WINDOW, restart_skew=fit.get('skew', 0.0),
                               placeholder=False, source='loop bench fit')
    trace = rislok_model.loop_run(RATIO, preset, start_error, params, cycles=cycles)
    return rislok_model.settling_cycle(trace.phase_error)


def report(label, cycles):
    for k, (error, lock, run) in enumerate(zip(cycles['errors'], cycles['lock'], cycles['run'])):
        text = 'none' if np.isnan(error) else f'{error * 1e12:.1f} ps'
        sync = ', run low (sync)' if not run else ''
        print(f'# {label} cycle {k}: phase error {text}, coarse {cycles["coarse"][k]}, fine {cycles["word"][k]:.3f}, '
              f'lock {lock}{sync}')


def save_cycles(path, cycles):
    rows = ['cycle phase_error_ps fine lock run']
    for k in range(len(cycles['errors'])):
        rows.append(f'{k} {cycles["errors"][k] * 1e12:.2f} {cycles["code"][k] - cycles["code"][0] + cycles["word"][0]:.4f} '
                    f'{cycles["lock"][k]} {cycles["run"][k]}')
    Path(path).write_text('\n'.join(rows) + '\n')


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--form', choices=('two-run', 'full'), default='two-run',
                        help='full: the 40-cycle run on transistors (over 30 minutes at tt, see doc/notes/loop-runtime.md)')
    parser.add_argument('--behavioural', action='store_true',
                        help='every analog block behavioural on the placeholder table; prints no figures')
    args = parser.parse_args()
    work = Path(os.environ.get('SIGNOFF_DIR', '.')).resolve()
    vdd = float(os.environ.get('SIGNOFF_VDD', '1.8'))
    corner = os.environ.get('SIGNOFF_CORNER', 'tt')
    vvp = compile_logic(work)

    try:
        if args.behavioural:
            fit = dict(band=5, tmin=1.29e-9, dcoarse=3.4e-12, dfine=2.6e-12, sync_delay=200e-12, window=500e-12)
            data, times = behavioural_loop(work, vvp, (5, 99, 16 << 6), fit, CYCLES, STEP_EDGE, START_ERROR,
                                           detectors='behavioural')
            cycles = cycle_figures(data, work / 'logic.vcd', STEP_EDGE, vdd)
            report('behavioural run', cycles)
            print(f'# behavioural run: lock from cycle {loopmeasure.lock_cycle(cycles["lock"])}, '
                  f'settled from cycle {loopmeasure.settle_cycle(cycles["errors"][:CYCLES + 1])}')
            return

        missing = [name for name in BLOCKS if not (ROOT / 'spice' / f'{name}.spice').is_file()]
        if missing:
            fail('blocks missing: ' + ', '.join(missing))

        # FEA preset and restart on transistors
        preset, fit = fea_preset(work, vdd)
        period, latency, skew = restart_run(work, preset, vdd)
        fit['tmin'] = period - preset[1] * fit['dcoarse'] - (preset[2] >> 6) * fit['dfine']
        fit['latency'] = latency / period
        fit['skew'] = skew

        # settling run
        if args.form == 'full':
            data, times, nodes = analog_loop(work, vvp, preset, CYCLES, STEP_EDGE, START_ERROR)
            label = f'full run on transistors, {corner}'
        else:
            data, times = behavioural_loop(work, vvp, preset, fit, CYCLES, STEP_EDGE, START_ERROR)
            label = f'settling run (behavioural ring and divider, the rest transistors), {corner}'
            nodes = None
        print(f'# {label}: {times[0]:.0f} s wall, {times[1]:.0f} s cpu')
        settling = cycle_figures(data, work / 'logic.vcd', STEP_EDGE, vdd, nodes)
        for name in ('errors', 'lock', 'run', 'word', 'coarse', 'code'):
            settling[name] = settling[name][:CYCLES + 1]
        if len(settling['errors']) < CYCLES + 1:
            raise loopmeasure.MeasureError(f'{len(settling["errors"])} reference edges after the step, '
                                           f'{CYCLES + 1} expected')
        save_cycles(work / 'loop_cycles.txt', settling)
        report(label, settling)
        syncs = [k for k, run in enumerate(settling['run']) if not run]
        print(f'# {label}: phase sync (run low) at cycles {syncs or "none"}')
        lock_at = loopmeasure.lock_cycle(settling['lock'])
        settled = loopmeasure.settle_cycle(settling['errors'])
        model_cycle = model_settling(preset, fit, settling['errors'][0], CYCLES)
    except loopmeasure.MeasureError as error:
        fail(str(error))
    print(f'# {label}: lock held from cycle {lock_at}, settled within 25 ps from cycle {settled}')
    print(f'# model on the same start: settled from cycle {model_cycle}')
    if lock_at is None:
        print(f'# lock_cycle not measured: the lock flag is clear at the end of the {label}')
    else:
        print(f'lock_cycle = {lock_at}')
    if settled is None or model_cycle is None:
        which = ' and '.join(name for name, cycle in ((label, settled), ('model', model_cycle)) if cycle is None)
        print(f'# settle_error_pct not measured: the {which} did not settle within +-25 ps in {CYCLES} cycles')
    elif settled == 0:
        print('# settle_error_pct not measured: the run started inside +-25 ps')
    else:
        print(f'settle_error_pct = {loopmeasure.settle_error_pct(model_cycle, settled):.1f}')

    # in-lock cycles on transistors
    if args.form == 'full':
        in_lock, label = settling, f'in-lock part of the {label}'
    else:
        try:
            final = (preset[0],) + loopmeasure.codes_for_period(REF_PERIOD / RATIO, fit['tmin'], fit['dcoarse'],
                                                                fit['dfine'])
        except loopmeasure.MeasureError as error:
            fail(f'in-lock codes: {error}')
        data, times, nodes = analog_loop(work, vvp, final, IN_LOCK_CYCLES, STEP_EDGE, IN_LOCK_OFFSET,
                                         replicas=IN_LOCK_REPLICAS)
        full = times[1] / (IN_LOCK_CYCLES + STEP_EDGE + 1) * (CYCLES + STEP_EDGE + 1) / 60
        label = f'in-lock run on transistors, {corner}'
        print(f'# {label}, {IN_LOCK_CYCLES} cycles from codes {final} (where the restart run puts 40 ns / N) '
              f'and a {IN_LOCK_OFFSET * 1e12:.0f} ps offset: '
              f'{times[0]:.0f} s wall, {times[1]:.0f} s cpu; the full form at this rate would take about '
              f'{full:.0f} cpu minutes')
        try:
            in_lock = cycle_figures(data, work / 'logic.vcd', STEP_EDGE, vdd, nodes)
        except loopmeasure.MeasureError as error:
            fail(f'{label}: {error}')
        save_cycles(work / 'in_lock_cycles.txt', in_lock)
        report(label, in_lock)
    try:
        _, count, wrong = loopmeasure.in_lock_figures(in_lock['reference'], in_lock['feedback'], in_lock['ring'],
                                                      in_lock['errors'], in_lock['lock'], in_lock['code'], RATIO,
                                                      REF_PERIOD)
    except loopmeasure.MeasureError as error:
        print(f'# count_error and wrong_sign_corrections not measured: {label}: {error}')
        return
    print(f'count_error = {count}')
    print(f'wrong_sign_corrections = {wrong}')


if __name__ == '__main__':
    main()
