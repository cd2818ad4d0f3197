# Drift cases at tt, ss and ff (model)

## Design

kL and kH are taken once, at cold start, and the estimate trusts them at every later temperature and supply.
The drift cases check that on the transistor rings. `make drift` runs `benches/drift_relock.py`, which for each
of the tt, ss and ff processes runs the model bench three times, one ngspice run at a time:

| run | temperature and supply | what the model takes from it |
|---|---|---|
| cold start | 25 C, 1.8 V | band table, kL, kH and the coarse/fine ratio |
| hot | 125 C, 1.71 V | rings and replicas after drift |
| cold | -40 C, 1.89 V | rings and replicas after drift |

The drifted runs also simulate the bands that the cold start's table holds and run the replicas in its replica
band, so that the rings the stored entries point at are measured and not filled from the band fit. The model
then runs all six steps among N = 12, 18 and 24 on the drifted rings with the cold start's table and ratios,
each the worst over restart skews of -50, 0 and +50 ps. The movement of kL and kH is the ratio at the condition
over the ratio at the cold start, less one, from the replica-to-main ratios of the replica band. The plan allows
0.3%. The script writes doc/drift.md with the command and the commit it ran on, and exits non-zero on any miss.
The nine runs take about 25 cpu minutes.

## Lock window of each condition

The model needs the lock detector's window, and the lockdet bench only runs at the three corners. A condition
that is a corner takes that corner's figure. Otherwise the corners that share its process, or its temperature
and supply, are near, and the narrower of their figures is taken. The window widens as the buffers slow, so the
narrower one is the harder case.

| process | 125 C, 1.71 V | -40 C, 1.89 V |
|---|---|---|
| tt | tt, 502.9 ps (narrower than ss) | ff, 395.3 ps (narrower than tt) |
| ss | ss, 658.2 ps (the corner) | ff, 395.3 ps (narrower than ss) |
| ff | ff, 395.3 ps (narrower than ss) | ff, 395.3 ps (the corner) |

## Before the bank pull-ups

From `make drift` on commit 733d3e2 (schematic, no mismatch, seed 1), with the main ring behind its own header,
the replicas carrying all of the main ring's loads and the DCO as it stood before the pull-ups on the off bank
units. Each step figure is the same for all six steps unless shown.

| process | condition | window | relock, six steps | kL (%) | kH (%) | settle (ns) |
|---|---|---|---|---|---|---|
| tt | 125 C, 1.71 V | tt | 41 (missed) | -0.246 | -2.203 | 22.58 |
| tt | -40 C, 1.89 V | ff | 11 | -0.134 | +1.062 | 14.75 |
| ss | 125 C, 1.71 V | ss | 41 (missed) | -0.340 | -2.675 | 29.16 |
| ss | -40 C, 1.89 V | ff | 11 | -0.240 | +0.407 | 19.18 |
| ff | 125 C, 1.71 V | ff | 37 to 41 (missed) | -0.234 | -1.762 | 17.36 |
| ff | -40 C, 1.89 V | ff | 11 | +0.259 | +1.072 | 13.28 |

The cold starts took 2239 cycles at every process, and the replica supply settled within 0.05% 18.76 ns (tt),
23.83 ns (ss) and 14.06 ns (ff) after rep_en at 25 C. The model bench runs took 2.11 to 3.35 cpu minutes each,
24.46 in all.

## What failed

Every step misses at 125 C and 1.71 V at every process, and kH moves by 1.8 to 2.7% there. At -40 C and
1.89 V every step relocks at edge 11, but kH moves by 0.4 to 1.1%, also over the 0.3% that the plan allows,
and kL moves by 0.13 to 0.34%. At the hot end the estimate misses by far more than the window can take (about
2% fast at tt, as in the note on relock after drift), and re-syncs, band steps and at ss a cal_fail follow.

## Cause

Replica H holds coarse 0, where all 127 units of each coarse bank are off and their capacitors sit on floating
nodes. The replicas start from their supply ramp and the main ring from an operating point with its supply on,
so the floating nodes take a different level in each, and that difference moves with temperature through
their leakage. Replica L holds coarse T, where only the 31 off units of the fine bank float, and its ratio moves
much less.

The model bench measures the main ring with a reference edge in its window and the replicas with the reference
low, which moves a ring's period by up to about 1% through the capture flops. To check that this is not what
moves the ratios, the fea bench, which puts a reference edge in the middle of every window, was run at the tt
process at the two drifted conditions (`signoff sim signoff/rislok.toml fea --corner tt --at temp=125 --at
vdd=1.71 --samples 0`, and with `--at temp=-40 --at vdd=1.89`). In band 3 it gives replica L/main 0.9965,
0.9981 and 0.9955 and replica H/main 0.9718, 0.9940 and 0.9638 at 25 C, 125 C and -40 C, so kL moves -0.16%
and +0.10% and kH -2.23% and +0.83%. kH agrees with the model bench, so the movement belongs to the rings and
not to the bench. Those fea runs gave error_pct +0.1978 (hot) and -0.1294 (cold) and replica_settle_ns 27.17 and
17.35, because there kL and kH come from the same condition as the live counts.

## Fix

None in the replicas or the benches. The pull-up on each off bank unit, gated by its code bit, removes the
start dependence, and the drift cases are run again once it is drawn.
