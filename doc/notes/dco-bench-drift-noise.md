# Start drift lost in the step noise at 50 steps a period

## What failed

The first version of the start drift in the dco bench ran on to the eleventh rising edge in the run at coarse 0,
fine 0 that the fine figures already use, at 50 steps of the mid-code period. The same design gave
restart_drift_pct of -0.005% in band 7 at tt in one run and +0.029% in the next, after only the enable edge had
moved by 0.2 ns (dco bench, schematic, tt). Copies of the bench deck that print every period gave, for band 0
at coarse 0, fine 0:

| steps a period | tt | ss | ff |
|---|---|---|---|
| 50 | +0.031% | | +0.073% |
| 100 | -0.007% | -0.022% | +0.013% |
| 200 | -0.002% | | +0.003% |

In band 7 the three step sizes agreed within 0.01% (+0.024% and +0.022% at 200 steps at tt and ff).

## Cause

A period taken from two crossings of linearly interpolated time points carries an error that depends on where the
steps fall on the two edges. In band 0, where the edges are slowest against the step, that error moved the
figure by up to 0.07% at 50 steps a period (ff), and the settled periods scattered by about ±0.012% at 100 steps
(ss). The settled periods of band 7 scatter by less than 0.003% at 100 steps.

## Fix

The start run is its own transient at 100 steps of its own period (taken from the fine-0 run before it), and the
fine figures keep their run at the mid-code run's step, so that their step error still cancels. The extra run
costs less than the codes T/4 and 3T/4 that the bench no longer runs (see the note on the bench runtime).
