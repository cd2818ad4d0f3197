#!/usr/bin/env python3
"""Frequency-step bench at N = 24: the loop bench's fit decks and settling run, from a fine-code offset."""
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / 'benches'))

import loop  # noqa: E402
from model import loopmeasure, rislok_model  # noqa: E402

# fine word moved by 0.3% of the period from the lock code, no phase error
OFFSET = 0.003
CYCLES = 30
# the run ends once the settling cycle and the five after it lie in the band
HELD_EDGES = 6


def main():
    for name in ('SIGNOFF_DIR', 'SIGNOFF_HEADER', 'SIGNOFF_NETLIST'):
        if name not in os.environ:
            loop.fail(f'{name} is not set; run the bench through signoff sim')
    work = Path(os.environ['SIGNOFF_DIR']).resolve()
    vdd = float(os.environ.get('SIGNOFF_VDD', '1.8'))
    corner = os.environ.get('SIGNOFF_CORNER', 'tt')
    ledger = loop.Ledger()
    start = time.time()
    label = f'step settling run, {corner}'

    try:
        (work / 'settling').mkdir(exist_ok=True)
        vvp = loop.compile_logic(work / 'settling')
        fits = loop.run_fits(work, vdd, corner, ledger, ratios=(loop.RATIO,))
        fit = fits[loop.RATIO]
        params = loop.model_params(fits, corner)
        lock = (fit['band'],) + loopmeasure.codes_for_period(
            loop.REF_PERIOD / loop.RATIO, fit['zero'] + fit['offset'] - fit['fine_mid'] * fit['dfine'],
            fit['dcoarse'], fit['dfine'], top_coarse=loop.TOP_COARSE, top_fine=(1 << loop.fine_bits()) - 1,
            fine_mid=fit['fine_mid'])
        begin = rislok_model.fine_offset_word(params, lock, OFFSET)
        if begin[2] == lock[2] or not 0 <= begin[2] >> 6 < 1 << loop.fine_bits():
            raise loop.BenchError(f'a {OFFSET:.1%} offset from fine {lock[2] / 64:.3f} gives fine {begin[2] / 64:.3f}')
        print(f'# {label}: lock code band {lock[0]}, coarse {lock[1]}, fine {lock[2] / 64:.3f} on the fitted line; '
              f'start at fine {begin[2] / 64:.3f} ({OFFSET:+.1%} of the period), no phase error')

        deck = loop.settling_deck(work / 'settling', vvp, fit, begin, label, start_error=0.0, cycles=CYCLES,
                                  held=HELD_EDGES)
        wall, cpu = loop.run_ngspice(deck)
        last = loop.monitor_last_cycle(deck)
        if last < 1:
            raise loop.BenchError(f'{label}: the monitor measured no cycle after cycle 0')
        simulated = loop.FIRST_EDGE + (loop.LEAD_EDGES + last) * loop.REF_PERIOD
        simulated += 0.75 * loop.REF_PERIOD if last < CYCLES else 3e-9
        ledger.add('settling', wall, cpu, simulated)
        ended = 'settled and held' if last < CYCLES else 'at its length'
        print(f'# {label}: ended after cycle {last} of {CYCLES} ({ended}), {simulated * 1e9:.0f} ns simulated, '
              f'{cpu:.0f} s cpu, {wall:.0f} s wall')

        latched = [f'cq{k}' for k in range(7)] + [f'fq{k}' for k in range(loop.fine_bits())]
        figures = loop.cycle_figures(deck, work / 'settling' / 'logic.vcd', vdd, dict(ref_m='ref_m', fb='fb', p0='p0'),
                                     last, latched)
        trace = rislok_model.loop_run(loop.RATIO, begin, figures['errors'][0], params, cycles=CYCLES,
                                      first_status=False)
    except (loop.BenchError, loopmeasure.MeasureError) as error:
        loop.fail(f'{label}: {error}')

    loop.save_cycles(work / 'step_cycles.txt', figures)
    loop.report(label, figures, loop.period_at(fit, begin[1], begin[2] / 64))
    settled = loopmeasure.settle_cycle(figures['errors'])
    model_cycle = rislok_model.settling_cycle(trace.phase_error)
    print(f'# {label}: lock held from cycle {loopmeasure.lock_cycle(figures["lock"])}, settled within 25 ps from '
          f'cycle {settled}')
    print(f'# model on the same start, {corner}: settled from cycle {model_cycle}, lock held from cycle '
          f'{loopmeasure.lock_cycle(trace.lock)}')
    loop.settle_agreement(label, settled, model_cycle, last)
    ledger.report(f'step bench, {corner}', time.time() - start)


if __name__ == '__main__':
    main()
