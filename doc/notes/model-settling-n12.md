# Settling band at N = 12 with tracking gains

## What failed

In the model, the loop at N = 12 held lock from edge 2 but its phase error kept a limit cycle of 26 to 29 ps
peak at the placeholder tables of tt, ss and ff, so the settling figure (phase error within 25 ps to the end
of the run) was reached only after 104 to 190 cycles, or not at all in shorter runs. The placeholder numbers
make this a warning, not a result. These runs used the first filter, with the integral started at the first
sign change.

## Cause

At the tracking gear (Kp = 1/16 fine LSB) every correction moves the feedback edge by about 4 ps a reference
period at N = 12, and the loop acts two periods late (one period for the logic to read the detector, most of
another for the handover of the word to the bank). A bang-bang loop with that delay swings about three steps
either side, plus the slow integral, which sits right at the 25 ps band.

## Fix

None applied yet. The figure must be checked again with the measured DCO table. If it holds, the tracking
gear at N = 12 needs one more halving, or the handover must be shortened.
