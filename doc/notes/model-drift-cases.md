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

## After the bank pull-ups

The DCO's commits up to 0d7e480 (off bank units pulled up by their code bits, the header's own gate inverter, a
band plan of 16 + 4, 9 and 19 legs) were merged, and `make drift` ran again on commit 09acfa6. doc/drift.md
holds that table. In short:

| process | condition | relock, six steps | kL (%) | kH (%) | settle (ns) |
|---|---|---|---|---|---|
| tt | 125 C, 1.71 V | 11, except 12 to 24 and 18 to 24 at 22 | -0.160 | -0.039 | 6.55 |
| tt | -40 C, 1.89 V | 11 | -0.198 | +0.006 | 5.52 |
| ss | 125 C, 1.71 V | 11 | -0.110 | -0.069 | 6.97 |
| ss | -40 C, 1.89 V | 11 | -0.191 | -0.040 | 5.74 |
| ff | 125 C, 1.71 V | 11, except 18 to 12 and 24 to 12 at 18 | -0.162 | -0.055 | 6.25 |
| ff | -40 C, 1.89 V | 11 | +0.125 | +0.033 | 5.63 |

kH now moves by less than 0.07% and kL by less than 0.2% at every process and condition, within the 0.3% of
the plan, and the replica supplies settle within 0.05% 5.5 to 7.0 ns after rep_en. The nine runs took 40.81 cpu
minutes, 3.5 to 5.7 each, because the ring with the pull-ups is slower to simulate and the drifted runs
simulate the cold start's bands too.

## What still fails

Four steps miss, each one whose target sits at the fast end of its stored band after the drift. At tt, N = 24
(1666.7 ps) was stored in band 4, whose coarse-0 period goes from 1494.3 ps at 25 C to 1665.5 ps at 125 C,
0.07% inside the target. The estimate finds 40N outside the corrected range and carries its counts to band 5
by the cold start's ratio of the two bands. That ratio has moved by 0.58% since (both bands measured in both
runs), so the ring restarts about 0.4% off, the error walks from -310 ps at edge 9 to -644 ps, the flag set at
edge 11 is lost at edge 15, and a re-sync locks at 22. At ff, N = 12 leaves band 0 at 125 C (3408.3 ps at coarse
0 against a target of 3333.3 ps) and steps to band 1 the same way, locking at 18. There band 1 was not
simulated in the cold start run (the model bench fills it from its fit over the band drive), so part of that
error is the bench's own, while the logic measures every band at cold start.

Adjacent bands' coarse-0 periods move against each other by up to 0.9% from 25 to 125 C (0.86% between bands 3
and 4 and 0.58% between bands 4 and 5 at tt, all measured in both runs), more than the 0.42% that the
estimate's budget allows. A band step that scales the counts by a
ratio from the cold start therefore cannot hold the relock row after a large temperature change. Counting
again in the new band, or keeping the ratio of adjacent bands up to date while tracking, would. That is a
change to the plan and the logic, and it is open.

The model has since taken the logic's band stepping, in which each move of the counts costs one edge. In
`make drift` on commit 0efb760, which holds that change, whose kL, kH and settling figures equal those above, the
four misses take 24 cycles at tt and 19 at ff for the same cause, and the four steps that move one band
without a re-sync relock at edge 12 (the note on band stepping as the logic runs it).
