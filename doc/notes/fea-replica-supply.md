# fea bench: band 7 step and replica supply at ss and -40 °C

## What failed

At the crossing of ss with -40 °C and 1.71 V (`signoff sim signoff/rislok.toml fea --corner ss --at temp=-40
--samples 0`) the fea bench stopped on its own step check twice. Band 7 at coarse 127 ran at 46.6 steps a
cycle against 50 ± 6%, and once that was patched in a copy, replica_b3 ran at 41.2 steps a cycle, because its
period came out 13% short.

## Cause

The scan sets the step of each band at coarse 127 from the span of the band above, and for band 7 from a fixed
span of 1.35, the span at tt. Band 7 spans only 1.26 at this crossing.

The replicas were counted from a fixed 12 ns. Their header's gate driver is slow when cold, so the replica
supply sat at 0.57 V until about 8 ns and reached 1.70 V only at 13 ns. The first edges in the window belonged
to the ring's start. The logic starts its replica counts one reference period after rep_en, so in the loop the
replicas have settled by then.

## Fix

The scan now runs a second short probe of band 7, at coarse 127 with the same 10 ps step as the probe at
coarse 0, and band 7's step at code 127 takes the span of the two probes.

Before the replica runs, a coarse run (50 ps steps) of both replicas in the most loaded picked band goes from
the operating point to the logic's first count at 40.5 ns. The supply counts as settled from the instant after
which it stays above 99% of its mean over the last 5 ns of that run. The replica window opens at 12 ns or 2 ns
after the later of the two supplies settles, whichever is later, and the reference edge stays in its middle.
The bench stops if the window would open after 40.5 ns, if a supply still moves by 1% at the end of the run,
or if in any replica run the supply mean moves by 0.5% or more from the first to the last quarter of the
window. The step check keeps its 6%.

The supply run also showed that at ss (1.71 V, 125 °C) the supply settles only at 14.5 ns, and stood at
1.650 V at 12 ns against 1.703 V at 40 ns, so the replica counts of the earlier bench at ss were taken on an
unsettled supply, although they passed the step check.

## Result

From `signoff sim signoff/rislok.toml fea --corner C --out ...` on the schematic, seed 1, one run at a time:

| run | error_pct | settled at (ns) | window (ns) | drift across it (%) | main ring runs | replica runs | cpu_min | wall (s) |
|---|---|---|---|---|---|---|---|---|
| ss, -40 °C (`--at temp=-40 --samples 0`) | +0.173 | 13.53 | 15.53 to 27.53 | 0.255 | 42 | 5 | 9.91 | 601 |
| tt | +0.194 | 10.18 | 12.18 to 24.18 | 0.261 | 42 | 5 | 9.16 | 553 |
| ss | +0.210 | 14.53 | 16.53 to 28.53 | 0.373 | 42 | 5 | 8.42 | 508 |
| ff | +0.188 | 7.78 | 12.00 to 24.00 | 0.065 | 40 | 4 | 10.04 | 604 |

The supply run took 45 to 51 s of wall time a corner. The bench before this change, run afterwards at ff on
a nearly idle machine, gave the same +0.188% at 7.16 cpu_min and 431 s. Its detail and code decks, which are
the same as in the new bench, took 59 and 95 s there against 77 and 126 s in the new run, so most of the
difference in cpu_min comes from the load of the shared machine, and the new bench adds the supply run and the
second probe. The bench's time limit went from 19 to 21 minutes, about
twice the wall time at ff. At ss and -40 °C, N = 24 sits in band 7 at coarse 2 and 3, close to the top of the
band (603.7 MHz with this bench's ring loads).
