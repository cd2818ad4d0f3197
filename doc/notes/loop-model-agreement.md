# Loop: model and settling runs disagree on the settling cycle

## What failed

In the whole sign-off run the model, started from each run's first phase error on the period lines fitted at the
corner, settled within ±25 ps earlier than the transistor-periphery settling runs:

| run | tt | ss | ff |
|---|---|---|---|
| 2 ns phase step, run / model settling cycle | 24 / 19 | 40 / 19 | 22 / 12 |
| +0.3% fine-code step, run / model settling cycle | 26 / 27 | none in 30 / 15 | 22 / 12 |

Only the frequency step at tt was inside ±20%.

## Causes

The runs were read cycle by cycle against the model on the same start. Before the first phase sync the two agree
within 2 ps at every corner, so the fitted period lines and the FEA preset are right. The differences all come at
and after the restart, and three of them belong to the benches and the model, not to the loop:

1. The model restarted the ring one edge after a re-sync began, the logic two (design review C2). The loop bench
   also counted the status of cycle 0, which the logic drops, because its ring side leaves reset after that
   feedback edge.
2. In the settling deck the behavioural fb edge rose in 30 ps against 84 ps from the transistor divider (tt),
   and the ring's enable, with no transistor stage on it, in 49 ps against 221 ps, so the behavioural ring
   restarted about 80 ps early (C3).
3. The behavioural divider did not hold fb high while the ring was stopped, as the transistor divider does. The
   logic drops the strobe of that held level after a restart (its fb_strobe), so without it the settling run
   dropped the first real feedback edge after each restart instead. The model, run with that edge dropped on
   purpose, follows the tt run's errors after the restart within about 45 ps, decaying, and settles at 18
   against the run's 17; run as the logic works, it settles at 21.

With 1 and 2 fixed (a rerun of the loop bench at each corner, schematic, this machine shared with seven other
runs) the figures were:

| run | tt | ss | ff |
|---|---|---|---|
| 2 ns phase step, run / model settling cycle | 17 / 21 | 30 / 21 | 25 / 14 |
| +0.3% fine-code step, run / model settling cycle | 22 / 6 | not run | 9 / 6 |

## Fix

The model's re-sync takes two edges and the benches' model runs drop the status of cycle 0. The settling deck's
fb edge takes the rise time measured in the loaded fit deck, en carries 95 fF for the stage-0 legs, and the
behavioural divider holds fb high while the ring is stopped and until N/2 cycles after the restart.

A settling cycle against a ±25 ps band is a fragile figure for a bang-bang loop: once the error is within a few
ps, the next sign decides the path. On these starts a detector offset of ±10 ps moves the model's settling cycle by
up to 7 cycles, and one of 20 ps by up to 18. At ss the runs also hold about +10 to +30 ps late for several cycles after lock, which a
model without detector offset does not show; the detector bench gives only +2.8 ps at ss.

## Attempts

| attempt | what changed | phase step, run / model (tt, ss, ff) | frequency step, run / model (tt, ss, ff) |
|---|---|---|---|
| 1 | whole sign-off run of commit 59d3e4a, as first built | 24 / 19, 40 / 19, 22 / 12 | 26 / 27, none in 30 / 15, 22 / 12 |
| 2 | causes 1 and 2 fixed; loop and step benches rerun at each corner, schematic | 17 / 21, 30 / 21, 25 / 14 | 22 / 6, not run, 9 / 6 |
| 3 | cause 3 fixed as well; whole sign-off run of commit 98184bf | 17 / 21, 40 / 21, 13 / 14 | 13 / 11, 14 / 9, 20 / 11 |
| 4 | gears raised by a miss of the lock detector's near window, in the logic and the model alike; whole sign-off run of commit cef67c5 | 25 / 19, 29 / 25, 15 / 15 | 19 / 16, 19 / 16, 14 / 11 |
| 5 | loop decks parked by a held initial condition, static ripple stages, step run ended once settled and held; whole sign-off run of commit af8cf5a | 25 / 15, 29 / 25, 14 / 15 | 14 / 11, 20 / 15, 10 / 12 |

After three attempts the phase step agreed at ff alone and the frequency step at tt alone. With the fourth,
the frequency steps agree at tt and ss (run 19, model 16 at both) and the phase step at ss and ff, but the phase
step at tt and the frequency step at ff still miss, by 24.0 and 21.4%. The step runs' cycle logs have not been
compared with the model's cycle by cycle, so which part of the gain comes from the gear rise in the run and
which from the model is not known. Both rows stay listed with the fourth attempt's figures. What is left is not a single fault: at ss the run's error makes a slow
excursion in the tracking gear that the model does not show, at tt the first feedback edge after the phase sync
comes about 50 ps earlier in the run than the fitted restart skew puts it, and in the frequency steps the runs'
integral undershoots in tracking. Each moves a settling cycle against a ±25 ps band by several cycles.

The fifth row was not aimed at the agreement, but it shows how loose the figure is. The held park takes away
the extra ring cycle that the behavioural ring used to make after the operating point, so its prescaler sits
one ring cycle later against fb and a decision reaches the bank 6.1 instead of 5.1 ring cycles after fb at tt
and ss. The runs' settling cycles moved by up to five (the frequency step at tt from 19 to 14), and the model's
by four at tt with 0.2 ps more fitted restart skew (19 to 15 on the phase step, 16 to 11 on the frequency step),
since its error at tt hangs at 20 to 25 ps through cycles 16 to 21. We then gave the model the prescaler phase
of each step run, read from the run's first rising sdm_clk after the restart (2.5 ring cycles at every corner,
prescaler_phase 2), on the fits of the same run: it settles at 11, 11 and 10 against the runs' 14, 20 and 10,
so the phase does not close the gap at ss, and the bench was left as it is. Across the four prescaler phases,
from the 2 ns start, the model's phase step at tt settles anywhere from cycle 15 to 22 and at ss from 20 to 32. A settling cycle
against a ±25 ps band is too coarse a figure for agreement to within 20% while the tracking error lingers near
the band's edge, which is where both rows stand.
