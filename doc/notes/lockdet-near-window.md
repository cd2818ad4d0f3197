# Lock detector: near window off centre

## What failed

The near window first had the same form as the lock window: short lines of M / 4 buffers on each input and a
flop on each side. On the lockdet bench (schematic, M = 8, no mismatch) its edges were -139.6 and +75.2 ps at
tt, -188.5 and +96.7 ps at ss and -86.9 and +77.1 ps at ff. In the model a step of one fine LSB that walks
the feedback edge early then peaked at 186 ps at tt and 250 ps at ss (placeholder tables, N = 12), against
the 190 ps of the hold_excursion row, because the gear rose only once the error had passed the early edge.

## Cause

Each flop wants its data a setup time ahead of its clock, so both windows sit early by that time: 33 ps at
tt, 47 ps at ss and 4 ps at ff, the same offset that the lock window's centre shows. For the lock window this
hardly matters. For a window of 80 to 140 ps it decides how far an early step runs before the gear rises.

## Fix

Two dummy loads (one buffer input and one inverter input) on the clock of the flop that sets the early edge
delay that clock, and the edges are now -83.0 / +75.2 ps at tt, -118.2 / +96.7 ps at ss and -43.9 / +77.1 ps
at ff (lockdet bench, schematic). In a model run outside CI on the model bench's tables of the whole sign-off
run of commit 6dc6fe2 (nominal and six mismatch samples at each corner) the peak after the step is then at
most 187.7 ps (ss, N = 12, a step that walks the edge early), and no tracking run left the floor gear. The
whole sign-off run of commit cef67c5 gives the same 139.6, 187.7 and 117.0 ps at tt, ss and ff.

Tried first, each on the lockdet bench at the three corners:

| change | early edge tt / ss / ff (ps) | why not |
|---|---|---|
| inverter pair on both reference paths | -63 / -91 / -26 | moves the late edge out by as much |
| buffer on the lower flop's clock | -67 / -99 / -26 | ff edge inside the limit cycle and offset |
| lower clock after the bypass's first mux, through a buffer | -228 / -304 / -155 | the second mux stage is slower than a buffer |
| two buffer loads on the lower clock | -71 / -104 / -34 | ff edge too near |
| one buffer load | -104 / -146 / -60 | ss step peak 187.7 to 208 ps over the samples |

A fixed delay cannot centre the window at all three corners, because the setup time at ff is only a
few ps while a gate delay there is still 0.8 of tt. The trim is set between the ss step and the ff limit
cycle: in the model on the placeholder tables a near edge at -35 ps raised the gear 25% of the time in lock
at ff (N = 12) with a -22 ps detector offset, and -45 ps never did.
