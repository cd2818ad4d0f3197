# Logic: bow measured on a straight band

## What failed

The first cold start gave bows of +24 to +62 (in 2^-14 of the band span) in five of the eight bands of the logic bench plant, whose period
is exactly linear in the coarse code. The bow correction would then have moved a mid-band estimate by up to half
a coarse code.

## Cause

The bow was taken against the mean of the end periods, which is the straight line at code 63.5. The cold start
measures the mid point at code 64, half a code further along the line, and 0.5/127 of the span is 64 in 2^-14.

## Fix

The bow is now the distance of the period at code 64 from the straight line at code 64, in counts
(127·C0·CT − Cm·(63·CT + 64·C0)) / (127·Cm·(C0 − CT)). The shape factor 4u(1 − u) at u = 64/127 is 0.99994 and
is taken as 1. A straight band now gives a bow of 0 or ±1, and the cold-start case of the logic bench limits it to
±20 on the plant.
