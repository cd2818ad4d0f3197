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

The handover was shortened. The fine loop now runs in the ring's domain, with a decision at the bank 4.5 to
7.5 ring cycles after its feedback edge, and the sixth fine bit brings the fine step to about 0.1% of the
period (see "Fine loop in the ring domain"). With the tracking gear at Kp = 3/32 and Ki = 3/128 fine code,
the limit cycle at N = 12 alone is 8.0 ps at tt, 7.4 ps at ss and 6.5 ps at ff, and a 150-cycle run from a
100 ps start stays within 18 to 21 ps after cycle 100 at every corner (model, straight placeholder tables).
The modulator's own wander at N = 12 is still 11.2 to 12.6 ps on the placeholder tables, which the note on
the ring-domain loop keeps open.
