# Loop: the main job in a clean clone

## What failed

Tried as a new user would, in a clean clone with an empty HOME (`bash .ci/run --setup-only && make loop
CORNER=tt`), the main job printed nothing for 29 minutes after the netlists and then stopped with
`make: *** [Makefile:38: loop] Error 1`. No lock-transient plot was drawn.

## Cause

The loop bench prints its figures only when signoff has run it to the end, and signoff sim prints a bench's
output only then. The bench itself had run well: signoff exited non-zero because the tracking_wander row,
which is on the open list, missed. make stopped at that status before the plotting line.

## Fix

The settling and in-lock runs now pause after every reference cycle inside ngspice and write the cycle, the
phase error and the lock flag to a progress file in their run folders, and the fit decks write a line for
each deck. `make loop` starts signoff in the background, follows those files until it ends, prints signoff's
rows, draws the plot from the cycles that the bench saved whether or not a row missed, and then exits with
signoff's status. In a clean clone of commit 484af19 with an empty HOME the set-up and `make loop CORNER=tt`
took 34.6 minutes with three other simulations on the eight cores, most of it the two runs side by side after
some 3 minutes of fit decks. The job printed its progress lines throughout, the rows, and the plot, and exited
with signoff's status 1 for the missed tracking_wander and agree_phase_step rows.

## The monitor's first version

The first monitor printed "phase error none" at every cycle and left files named `0.9000` and `0)` in the
working folder. ngspice reads `<` and `>` in a `let` as redirections, so the lock and window tests were
written to files and never evaluated, and its `echo` drops commas. The monitor now writes its tests with `lt`,
`gt` and `and`, and a test in tests/test_loop_monitor.py checks that no `let`, `if` or `while` line of it holds
`<`, `>` or `&`.
