# CI: the whole run past its stop on a slower host

## What failed

The whole `.ci/run` of commit 2ec9197 ran on an 8-core host 2.3 to 2.5 times slower a core than the one of commit
3e8ec42. It took 140 minutes, past CI's stop at 120, and two benches ran past their wall time-outs: the extracted
DCO's range deck (30 minutes, 32 of its 34 runs done at tt) and the lockdet bench (4 minutes, no value at any
corner), so lock_window, near_window and the three extracted range rows gave no value.

## Cause

The run is bound by cpu. Its benches printed at least 799 cpu minutes, and the spec check of
signoff/rislok.toml kept the eight cores about 90% busy for its 111 minutes. In that run:

- The loop bench ended after 96 minutes. signoff starts the benches in the order of their first rows, so the
  phasesync bench, named only by rows at the end of signoff/rislok.toml, started then and ran 16 more at ff.
- The faults took 29 minutes after the spec check. signoff gives the relock fault two cores for its 18 model
  bench runs, so their cost is paid on two cores, not eight.
- Each model bench run spent 44% of its wall time in the detector's threshold search (11 runs of the bbpd
  bench's deck to 0.29 ps) and 32% in its band deck, where the three probe runs at a fixed 10 ps step took more
  time steps than the nine runs that the table rests on.
- The lockdet deck moved fb with alterparam and a reset before each of its 32 runs. A reset parses the circuit
  again, which took about half of every run.
- The range deck on the extracted DCO ran the two start runs of bands 0 and 7 (eleven periods at 100 steps a
  period, together about a third of its time steps), though signoff/dco.toml judges range and overlap alone.

## Fix

Each change was measured with ngspice alone on a copy of the deck of that whole run, beside three to seven
other simulations on the 8-core machine (cpu seconds), then with `signoff sim` at tt:

| deck | change | before | after | figures |
|---|---|---|---|---|
| range deck, extracted DCO, ss | KLU | 590 | 518 | equal to six digits |
| model band deck, tt sample 1 | KLU | 66.6 | 56.7 | periods equal to six digits |
| model replica deck, tt sample 1 | KLU | 66.6 | 57.8 | equal to six digits |
| model band deck, tt sample 1 | probes at 20 ps | 56.7 | 40.9 | judged periods within 7 parts in 100,000 |
| phasesync deck, tt | KLU | 446 | 379 | equal to four digits, restart_code (-0.0007%) to three |
| counter deck, tt | KLU | 270 | 245 | within 2 parts per million |
| lockdet deck, tt, one thread | alter on fb's source | 409 | 172 | tld 503.9 ps and near 79.1 ps, equal |
| model detector search, tt sample 1 | 64 ps either side in seven halvings (1 ps) | 47.6 | 36.8 | 6.62 against 6.54 ps |

- KLU was also tried on the code-step deck, where the code step moved by 0.11 ps (0.81 against 0.92 ps at tt),
  about its own spread, and on the bbpd deck, which gained 3%. Both keep the default solver.
- The model bench's search fails when the threshold lies within 1 ps of the end of its range. Through
  `signoff sim` at tt the six mismatch samples gave offsets within 0.4 ps of the run of commit 2ec9197 and the
  same relock figures, in 1.7 to 2.2 cpu minutes a sample.
- `benches/dco.py --range` runs the range deck without the start runs. At tt the extracted DCO gave 193.1 MHz,
  887.3 MHz and 8.47%, as before, in 5.4 cpu minutes.
- The lockdet bench's time-out is 10 minutes. With the alter its tt run took 3.4 cpu minutes through
  `signoff sim` beside three other simulations, and 4 minutes of wall time had not been enough for its 32nd
  run beside five.
- The phasesync rows come first among the rows of signoff/rislok.toml, so that bench starts ahead of the
  counter and lockdet benches.
- The lockdet, duty and power decks now set one thread, as every other deck does. signoff runs ngspice with
  OMP_NUM_THREADS=1, so this changes nothing under it.

## Result

The whole `.ci/run` of commit 3888a3e, in a clean clone with an empty HOME on an 8-core host of the same kind,
took 106 minutes (6,361 s) and exited 0: the spec check of signoff/rislok.toml 83.4 minutes, its faults 22.4,
signoff/dco.toml SIGNOFF PASS beside them (spec check 909 s), and rislok SIGNOFF OPEN with every failing row on
`signoff/pending`. The benches printed 682 cpu minutes against at least 799. The loop bench at ff still sets the
length (fit decks 8.8, settling run 73.3 minutes of wall time), so the run stays over the plan's 75 minutes and
450 cpu minutes (bench-budgets in `signoff/pending`).

Every figure of the README's result tables equals that of the run of commit 3e8ec42 but two. The FEA code alone
moved from +0.150, +0.270 and +0.232% to +0.143, +0.270 and +0.229%. The peak error after a step of one fine
LSB in lock (hold_excursion, at most 190) moved from 146.3, 158.4 and 125.0 ps to 139.1, 162.6 and 137.4 ps.
The nominal model bench at ff was run again with one change taken back at a time (`signoff sim`, `--samples 0`):

| model bench at ff | detector offset (ps) | hold_excursion (ps) |
|---|---|---|
| commit 3888a3e | -8.54 | 137.4 |
| detector search as before (11 runs) | -8.68 | 137.4 |
| probes at 10 ps | -8.54 | 127.5 |
| band and replica decks on the default solver | -8.54 | 126.9 |

So the model's peak moves by about 10 ps with period changes of at most 7 parts in 100,000 in its tables, and its
margin to 190 ps is to be read with that spread.
