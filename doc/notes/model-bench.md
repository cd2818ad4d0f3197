# Model bench: block figures of the corner and sample, then relock

The model bench (`benches/model.py`, command bench `model`) measures the blocks that the relock depends on at
the corner and mismatch sample it runs at, builds the model's parameter table from them, and runs the model.
Each printed `relock_cycles` is one ratio step among N = 12, 18 and 24, the worst over restart skews of -50, 0
and +50 ps (the bounds of the restart_skew row). A step whose flag is not held at the end of the 40-cycle run
prints 41.

| deck | runs | what the model takes from it |
|---|---|---|
| bbpd | the threshold search of the bbpd bench, ten runs | detector offset |
| anchor | main ring, band 3 at coarse 0 | the first band choice, from that period scaled by the legs of each band |
| detail | main ring, coarse 0, 64 and 127 in the bands of N = 12, 18 and 24, and fine 0 at coarse 64 in the band of N = 18 | periods, bow and fine step |
| replicas | replicas L and H with their headers, from the header turning on to 49 ns, band of N = 12 | replica against main ring, and the replica period in the live count against its settled period |

Everything else stays the logic's arithmetic. The counter and phase capture are the model's tenths (the floor
of the ring position), which the counter bench's count_merge row holds the transistor counter to. The lock
window is the lockdet bench figure at the corner without mismatch, because its search of 16 runs would take
most of the bench's 2 cpu minutes. Bands that no picked ratio needs are not simulated: their coarse-0 period
comes from a least-squares line in 1/legs through the measured bands, their span from the same kind of line
through the measured spans, and their bow from the nearest measured band. The fine step of every band is the
one measured in the band of N = 18, scaled by each band's coarse span, because both banks load the same
nodes. The replica figures come from one band and serve every band. The bench prints all of this, and writes
its table to `model_table.json` in its run folder.

The replicas are counted as the estimate counts them, from one reference period after the header turns on.
The bench takes the replica period in three windows centred 16.75, 30.75 and 44.75 ns after the header turns
on, the last at the start of the count. Where the last two differ by less than 0.1%, the replica is taken as
settled at the count. Otherwise an exponential through the three gives the settled period (what the cold-start
ratios see) and the mean period over the count from edge 1 to edge 5 (what the estimate sees). Only the
difference between the two reaches the estimate, since kL and kH take out any steady ratio.

## What failed

The first version ran the replicas in the band of N = 24 with a reference edge in each 6 ns window, took two
anchors, and ran fine 0 in every picked band. It took 2.27 cpu minutes at tt before it stopped with "replica
period does not settle one way": replica L read 3924, 3922 and 3921 ps on one run and 2662, 2666 and 2656 ps
on another.

## Cause

The capture flops move a replica's period by about 1% with the level of the reference (2645 ps against
2670 ps for replica L in band 3 at tt, cycle by cycle), and a window of two or three ring cycles does not split
the two levels evenly, so each window read a different mix. The cost was two rings simulated for 47 ns in the
fastest picked band, and twelve main-ring runs. A 6 ns window also held only one edge of replica L in the
band of N = 12 (3.9 ns at tt), where the period measure needs two.

## Fix

The reference stays low through the replica deck, so every window sees the same load; the replica against
the main ring then carries the difference of the flops' state as well as mismatch, which the cold-start
ratios take out. The replicas run in the band of N = 12, which has the fewest cycles, with 8.5 ns windows.
One anchor serves the first band choice, and fine 0 runs in one band. The detail deck counts from 1.5 to
9.7 ns, which holds two edges of the slowest picked ring (3.6 to 3.9 ns at coarse 127).

## Results

From `signoff sim signoff/rislok.toml model --corner tt,ss,ff -j 1` (schematic; the relock row's six mismatch
samples at each corner and the nominal run for the stretch and cold-start rows), one run at a time on the
shared machine, 41.5 minutes wall for the 21 runs. Bow is that of the bands picked for N = 12, 18 and 24, as a
share of the band span:

| run | bands | bow (%) | replica L/main, H/main | detector offset (ps) | relock, every step | cold start | cpu_min |
|---|---|---|---|---|---|---|---|
| tt | 1, 3, 5 | -0.60, -0.22, -0.20 | 0.997, 0.973 | -2.81 | 11 | 2124 | 1.83 |
| tt, samples 1 to 6 | 1, 3, 5 | -0.23 to -0.45, -0.20 to -0.32, -0.10 to -0.31 | 0.992 to 1.011, 0.960 to 0.974 | -12.37 to +1.74 | 11 | 2124 | 1.76 to 2.03 |
| ss | 3, 5, 7 | -0.90, -0.47, -0.41 | 0.998, 0.988 | +2.77 | 11 | 2124 | 1.70 |
| ss, samples 1 to 6 | 3, 5, 7 | -0.22 to -0.90, -0.18 to -0.49, -0.35 to -0.37 | 0.991 to 1.010, 0.977 to 0.997 | -11.79 to +11.55 | 11 | 2124 | 1.51 to 1.93 |
| ff | 0, 2, 3 | -0.30, +0.10, -0.10 | 0.997, 0.972 | -7.79 | 11 | 2124 | 2.09 |
| ff, samples 1 to 6 | 0, 2, 3 | -0.22 to -0.65, -0.17 to +0.02, -0.05 to -0.19 | 0.984 to 1.015, 0.959 to 0.974 | -13.70 to -5.46 | 11 | 2124 | 1.96 to 2.52 |

Every step relocks at edge 11 at every skew, corner and sample, so the relock row is met with one cycle to
spare; the stretch row (8) is missed by structure. In every run the replicas sat within 0.1% of their later
period by the count, so the live counts saw them settled. At ss they take about 30 ns to get there (replica L
read 3668, 3636 and 3634 ps in the three windows of the nominal run), at tt and ff about 15 ns. The replica
H/main ratio of 0.96 to 0.97 at tt and ff is mostly the start: the main ring starts from an operating point
with its supply on and the replicas from their supply ramp, and the bank's floating nodes take a different
level in each (see the open item on the floating bank nodes).

The bench is over its 2 cpu minutes in 8 of the 21 runs (two samples at tt, the nominal run and five samples
at ff), with up to eight other simulations on the machine. The same nominal run at ff took 1.46 cpu minutes on a quieter machine.

The bow depends on where the window sits after the ring starts. A first cut that counted from 3 to 13 ns
gave +0.28% for band 1 at tt, against -0.60% from 1.5 to 9.7 ns, because the creep of the floating bank nodes
after a start is not the same at every code. The model takes the bow of the bench's own window.

The bench also re-runs the listed misses of the model tests on the measured table, and prints them as `#`
lines (nominal runs; the samples spread as shown):

| listed miss | tt | ss | ff | samples |
|---|---|---|---|---|
| relock of every step at a ±0.5% residual, worst (at most 12) | 22, missed | 22, missed | 18, missed | 11 to 23 |
| settling of 24 to 12 and 12 to 24 at ±0.42% and 50 ps skew, worst cycle (at most 30) | 28, passed | 40, missed | 26, passed | 25 to 41 |
| modulator wander at N = 12 (at most 11 ps) | 12.56, missed | 11.06, missed | 13.79, missed | 10.89 to 13.94 |

The tracking limit cycle on the measured table at N = 12 and 24 is 10.5 and 7.9 ps at tt, 7.1 and 7.9 ps at
ss, and 16.5 and 11.5 ps at ff, and up to 22.0 ps in the samples, where the detector offset adds to the peak.
These are above the loop bench's figures on its fitted lines (7.5 to 8.7 ps), because the fine step here is the
one of coarse 64 scaled by the band span, 0.12% of the period at the slow end of band 0 at ff.

## Planted slip

`tests/faults/coarse_bit5_weight.patch` draws the coarse capacitor of bit 5 with the multiplier of bit 4. The
mid-code point then sits 7.6 to 8.0% of the span above the line between the band ends (against +0.28 to
-0.18% as drawn), the estimate misses, and in a patched copy at tt (`signoff sim ... model --corner tt
--samples 2 -j 1`) every step prints 41 on the nominal run and on both samples.

A replica header drawn weak was tried first, as the pfet of dco_hdr at 0.5 and 1.0 um length in place of
0.15 um. Both leave the replica without an edge in the first window 12.5 to 21 ns after the header turns on,
so the bench stops rather than reporting a relock figure. A stop is no catch, and following the header over
the whole count would take more than the bench's budget.

## Stop on the planted slip at ss

In the whole sign-off run of commit 337077e the coarse bit-5 slip was not counted as caught. Its six ss samples
stopped with "detail0_b7_full: time step 4.3244e-11 s is 46.7 steps a cycle, not 50". The full-code run took
its step from a span guessed before any band was measured, and band 7 of the patched DCO spans less than that
guess at ss. The full-code and mid-code runs now take their steps from a short probe at full code, as the fea
bench's band-7 scan does. After the fix, the patched copy at ss prints 29 to 41 and main at ss prints 11 for
every step (`signoff sim signoff/rislok.toml model --corner ss --samples 0`, 1.29 and 1.40 cpu minutes).

## Stop on band 6 after the band plan changed

With the DCO's band plan of 16 + 4, 9 and 19 legs (merged from the DCO's commit 04d0c4b), the drift cases' model
bench runs at tt and ss, 125 C and 1.71 V, stopped with "detail0_b6_zero: time step 2.7356e-11 s is 46.2 steps a
cycle, not 50". The coarse-0 run of each band took its step from the anchor (band 3) scaled by the legs of
the band, and band 6 runs about 8% faster than that scaling says. Each band's coarse-0 run now takes its
step from the nearest band already measured or run earlier in the same deck, scaled by the legs of the two,
which holds within about 2.5% from one band to the next. After the fix the run at tt, 125 C and 1.71 V went
through (`make drift`).

The same drift cases also passed the bench's 5-minute limit at tt, -40 C and 1.89 V, where the run simulates
the cold start's bands as well as its own picks. With the pull-ups on every bank unit the bench took 4.1 to
5.0 cpu minutes a run on a shared machine (load average about 4), against 1.24 for the nominal run at tt before
them, so the limit is now 12 minutes. The bench is over its budget of 2 cpu minutes a sample. Part of it is a
second detail round at tt: the anchor's first band choice picks band 5 for N = 24, and the measured table band 4.

The replica run now also goes on to 60.5 ns, 20 ns into the count, so that the replica supplies can be held
to 0.05% of their mean there (see the note on the replica supply settling). That added about 23% to the
replica run's time points.
