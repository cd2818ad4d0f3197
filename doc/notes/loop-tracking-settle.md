# Loop: phase error not settled within 40 cycles after lock

## What failed

On the behavioural settling run (tt, placeholder period table, preset fine code 16 where about 15.4 is exact,
a 0.09% slow start) the loop synced, locked at cycle 7 and held lock, but the phase error then drifted to
+359 ps and was still +69 ps at cycle 40. Settling to within 25 ps was not reached, so settle_error_pct could
not be measured. The model on the same start settles at cycle 31.

## Cause

The lock flag sets after two in-window edges, and the filter then drops to its tracking gears. At that point
the integral still holds most of the preset residual, and the tracking gears take it up at about 1/32 fine LSB
a cycle (about 0.08 ps of period a cycle with a 2.6 ps fine step), so the phase error keeps running for tens of cycles. The model settles
earlier on the same start, so the two also disagree on this stimulus.

## Fix

Open. The gear schedule after lock belongs to the loop filter. The bench prints the per-cycle phase error and
fine word so that a change can be checked on the same start.
