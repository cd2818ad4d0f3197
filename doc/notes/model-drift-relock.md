# Relock after drift (model)

The band table and the replica ratios kL and kH are taken once, at cold start. When supply or temperature
has moved since, a ratio change can find its stored band out of range, and the ratios may no longer match
the rings. The model's loop first followed the plan's band stepping, as below. It now runs the logic's
band stepping instead, which the note on band stepping as the logic runs it describes.

- After an estimate finds 40N outside the corrected range of the stored band (status fast or slow), the
  counts just taken are carried to the adjacent band by the cold-start count ratios of the two bands
  (`Calibration.scaled`: kL times the ratio of the main ring's counts at coarse T, kH likewise at coarse 0)
  and divided there, with no second count. The table entry is rewritten. cal_fail is raised when the
  adjacent band does not hold 40N either.
- While tracking, when the coarse code sits at 0 with the fine word below its swap point, or at T with the
  fine word above it, the filter reports the end it is pinned at, and the sequencer moves the table entry one
  band (up for a ring that is too slow at coarse 0) and starts a new estimate there.

The logic does not do this yet (it counts again in the adjacent band), so the model's side is built from the
architecture. `tests/test_model_drift.py` covers both paths: a cold start on one table with every ring 1% past
the fast end of the stored band at the relock (the step lands in the next band, the entry is rewritten and the
flag is held from edge 11), a drift of 0.002% a cycle that pins the coarse code at 0 and steps one band up, and
a 60% drift where no band fits and cal_fail is raised.

## Drift cases

The first drift run took the tt process alone, at 25 C and 1.8 V (the cold start), 125 C and 1.71 V, and
-40 C and 1.89 V, before the main ring ran behind its own header and before the replicas carried all of the
main ring's loads. The drifted runs simulate the bands that the cold start's table holds (1, 3 and 5) and run
the replicas in its replica band (1), so that the rings the stored entries point at are measured and not
filled. Each figure is the worst over restart skews of -50, 0 and +50 ps.

| case | relock, each of the six steps | figure |
|---|---|---|
| cold start at 25 C, 1.8 V, first lock at N = 24 | | 2124 cycles |
| 125 C, 1.71 V | 41 (flag not held) for every step; 12 to 18 and 24 to 18 hold the flag from 37 at -50 ps skew, after failed estimates and a band step from 3 to 4 | missed |
| -40 C, 1.89 V | 11 for every step | met |

The cases now run at the tt, ss and ff processes with `make drift`, which writes doc/drift.md. The note on the
drift cases gives their design and figures.

## What failed

Every step fails at 125 C and 1.71 V. The estimate lands about 2% fast and the phase error runs to -2.8 ns
before the re-sync, every time.

## Cause

Replica H against the main ring reads 0.973 at 25 C and 0.995 at 125 C (band 1, the same replica band in
both runs), while replica L stays at 0.997 and 1.000. kH from the cold start is then 2.3% off at the relock.
With the replica ratios of the cold start put into the hot table, every step relocks at edge 11 and no band
step is needed, so drift of the bands themselves is not the problem at the tt process: the stored bands 1, 3
and 5 still hold 300, 450 and 600 MHz at 125 C (margins 3.3, 1.4 and 5%).

Replica H holds coarse 0, where all 127 units of each coarse bank are switched off and their capacitors sit on
floating nodes. Replica L holds coarse T, where none floats, and its ratio hardly moves. This fits the open
item on the floating bank nodes: the replicas start from their supply ramp and the main ring from an
operating point with its supply on, the floating nodes take a different level in each, and that difference
changes with temperature through their leakage. How much of it a real relock sees depends on how the main
ring's floating nodes sit after running, which the bench does not model.

## Fix

None in this change. A DC path for each bank unit's inner node (the pull-up gated by its code bit that the
open item names) would remove the start dependence; the drift cases should be run again once it is drawn.
