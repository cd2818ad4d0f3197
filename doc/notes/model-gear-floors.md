# Gear floors of the PI filter

## What failed

With the ring-domain loop, the first gear at Kp = 3 fine codes (0.3% of the period) and Ki = Kp/4, and an
acquisition floor of gear 1 or 2, the start that the step bench uses (fine word 0.3% off, no phase error)
did not settle. In the model at N = 24 on the placeholder tables the phase error peaked at 458 ps (tt),
464 ps (ss) and 504 ps (ff, a sync), and at tt and ss it was not within 25 ps by cycle 40. From -0.3% the
peaks were 481 to 608 ps, with syncs at tt and ff for N = 12.

## Cause

The start has no phase error, so the first detector samples sit on the threshold and change sign before the
frequency error has moved the feedback edge. Each of those changes halves both gains, and after two of them
the integral moves only 0.19 fine code a cycle while 3 codes of error are left to take up. With K = 2 the flag
comes after the second sample, and from there the floor is the tracking gear anyway, so only the halving at
the second sample depends on the acquisition floor.

## Fix

The acquisition floor is gear 0: before the flag the first gear holds, and the flag lowers the floor to the
tracking gear. The tracking gear is 5 (Kp = 3/32 and Ki = 3/128 fine code), the lowest whose limit cycle stays
within 10 ps at N = 12. Gear 4 gives 15.9 ps at tt and gear 6 halves the limit cycle again but takes up drift
half as fast.

Settling cycle (within 25 ps to cycle 40) and peak error in the model, placeholder periods with the lockdet
windows, 40-cycle runs of `loop_run`:

| corner, N | 2 ns start | +0.3% start, floor 0 | +0.3% start, floor 2 | -0.3% start, floor 0 | -0.3% start, floor 2 |
|---|---|---|---|---|---|
| tt, 12 | 36 | 37 (214 ps) | 37 (214 ps) | 15 (366 ps) | 15 (608 ps, sync) |
| tt, 24 | 17 | 25 (293 ps) | none (458 ps) | 10 (272 ps) | none (481 ps) |
| ss, 12 | 23 | 39 (217 ps) | 39 (217 ps) | 16 (350 ps) | 38 (600 ps) |
| ss, 24 | 17 | 20 (302 ps) | none (464 ps) | 10 (272 ps) | none (483 ps) |
| ff, 12 | 32 | 28 (195 ps) | 28 (195 ps) | 19 (310 ps) | 18 (537 ps, sync) |
| ff, 24 | 17 | 24 (328 ps) | 20 (504 ps, sync) | 10 (295 ps) | 18 (524 ps, sync) |

The 2 ns start does not depend on the floor, because its phase sync restarts the loop and the flag follows
two samples later. The budget sweep of the relock (see "Fine loop in the ring domain") gives the same worst
peak at floors 0 to 3, for the same reason.

## Still open

At N = 12 the 2 ns start and the +0.3% start settle only at cycle 32 to 39 of 40, because the gears fall to 3
or 4 by sign changes of the proportional swing while the integral still carries part of the error. A larger
K delays the flag and helps the +0.3% start at N = 24 (settled by cycle 12 with K = 4 in the model), but it
puts the flag past edge 11.
