# bbpd: edge spacing on the offset bench

## What failed

To shorten the offset bench, the clearing reference edge was moved to 1.2 ns ahead of the edge under test (it had
been 4 ns). The threshold at tt (schematic, no mismatch) moved from -2.8 ps to -3.7 ps.

## Cause

The first decision is not over after 1.2 ns. With the clearing edge 1.6, 2.0 and 2.5 ns ahead the threshold was
-3.4, -3.1 and -2.8 ps, so the sense amplifier and its input buffers need about 2.5 ns to forget a decision. In the
loop the reference edges are 40 ns apart.

## Fix

The two edges are 2.5 ns apart. The run is 4.5 ns at a 5 ps step (2 ps gave the same threshold within 0.01 ps),
the search takes ten steps over ±150 ps (0.3 ps brackets), and each run also records the port skew less the source
skew, so the port skew at the threshold needs no run of its own. The bench then takes 0.12 minutes of CPU a
sample at tt, against 0.5 before.
