# Band stepping as the logic runs it (model)

The model's sequencer steps bands the way the logic does (rtl/rislok_ctrl.sv and rtl/fea.sv), so that the
relock and drift figures of the model are the logic's. There are three paths into another band:

| path | what the logic does |
|---|---|
| estimate in a stale band | When 40N lies outside the corrected range, the range is scaled to the adjacent band by the stored Q2.14 band ratios (up_low, up_high, down_low, down_high) and the product is taken again on the next edge. This goes on one band an edge, never turning back. Each move holds the stop and the restart back one edge, so one move restarts the ring at edge 9 and sets the flag at edge 12. No band left to try raises cal_fail. |
| coarse end in tracking | A strobe whose integral level is past the swap threshold (below fine_low at coarse 0, above fine_high at coarse T) raises band_high or band_low. The flag is held until the ring side is cleared and reaches the sequencer through two flops (need_higher, need_lower), which then starts an estimate in the adjacent band. |
| step back into the band left | The sequencer records left_band at every coarse-end step and every move of an estimate, and drops it when the flag is seen in tracking or a new ratio comes. An estimate that starts in that band, or would move into it, raises cal_fail. |

After cal_fail the loop is frozen: the ring runs on with its side held, and nothing starts again until the
next ratio. A successful estimate writes its band into the table entry of N.

## What differed

The model followed the plan's wording. An estimate outside its band moved once, in the same edge, by kL and kH
scaled with the main ring's count ratios of the two bands, and raised cal_fail if that band missed too. The
restart stayed at edge 8 and the flag at 11. The filter reported the coarse end from its state after the
swap, the sequencer read it on the same reference edge, and the report was dropped as soon as the level came
back. Nothing recorded the band left, so a coarse-end step could be followed by a move straight back. The
table entry was rewritten at the coarse-end step itself, even when the estimate there then failed, and a
cal_fail stopped the ring.

## Fix

The estimate now runs through `fea.estimate_in_table`, the reference that the logic bench already checks the
estimator against, with the stored band ratios of `Calibration.stored` and a new argument for the band left.
The filter keeps band_low and band_high as the logic does, and the loop records them with the lock status, so
the sequencer reads them two edges later. The loop keeps left_band, moves its stop and restart by one edge a
move, writes the table entry only on success and freezes on cal_fail. The model still takes no bow term,
which is a separate open item.

The tests of the model's drift cases hold a known answer for each path. A stale band one band away restarts at
edge 9 and holds the flag from 12, and one two bands away moves at edges 6 and 7 and holds it from 13. A loop
locked at coarse 0 with the fine level inside the threshold takes no step in 400 cycles, and a drifting one
steps two edges after the status that first holds the band end. A coarse-end step into a gap, whose estimate
would move back into the band left, raises cal_fail six edges later and keeps band 3 and its table entry. A
test from the plan's stepping stays in as a listed miss. It expected cal_fail after one step at 1.6 times every
period, where the logic reaches band 7 two moves on and locks at edge 13.

We also drift the loop through coarse/fine swaps in lock with the swap's ratio one fine LSB off, which leaves
0.1% of frequency error at every swap. From coarse 6 of band 3 the drift of 0.002% a cycle takes six swaps
and then a step into band 4, which holds the flag eleven edges later. The flag stays set through the swaps:

| lock window | cf_ratio 87 (one LSB low) | cf_ratio 215 (one LSB high) | half the window |
|---|---|---|---|
| tt, 502.9 ps | 118.7 ps | 132.9 ps | 251.4 ps |
| ff, 395.3 ps | 82.0 ps | 129.2 ps | 197.7 ps |

With the measured ratio (151) the same drift peaks at 49.4 ps at either window.

## Results

`signoff sim signoff/rislok.toml model --corner tt --samples 0 -j 1` gives relock 11 on every step and skew,
a cold start of 2,239 cycles, a hold excursion of 139.6 ps and a limit cycle of 10.11 ps at N = 12, as in the
whole sign-off run of commit cef67c5, and a wander of 11.98 ps at N = 12 (1.28 cpu minutes). No step at the
corner's own conditions leaves its stored band, so nothing there moves.

`make drift` ran the nine model bench runs in 11 minutes (10.95 cpu minutes) and rewrote the drift table. The committed table is from a second `make drift` on commit 0efb760, which holds this change, and gave the same figures. Its
kL, kH and replica settling figures are those of the run on commit 09acfa6. To separate the model from the
rings, the model of commit cf6425c was run on the same nine runs (`benches/drift_relock.py --from-runs`). Only
steps through a band step change, each by the one edge of the move:

| process | condition | step | band step | plan's stepping | logic's stepping |
|---|---|---|---|---|---|
| tt | 125 C, 1.71 V | 12 to 24, 18 to 24 | 4 to 5, then a sync | 22 | 24 |
| ss | -40 C, 1.89 V | 18 to 12, 24 to 12 | 2 to 1 | 11 | 12 |
| ff | 125 C, 1.71 V | 12 to 24, 18 to 24 | 3 to 4 | 11 | 12 |
| ff | 125 C, 1.71 V | 18 to 12, 24 to 12 | 0 to 1, then a sync | 18 | 19 |

So 32 of the 36 drifted steps still relock within 12 cycles, four of them at 12. The four misses keep their
cause. The logic's band ratios come from the same cold-start counts as the ratios the model used before, and
adjacent bands move against each other by 0.58 to 0.86% from 25 to 125 C, so the moved counts restart the ring
about 0.4% off. At tt and no skew the error walks from -303 ps at edge 10 to -629 ps at edge 14, the flag set
at edge 12 is lost, and a re-sync at edge 18 holds the flag from 23 (24 at +50 ps of skew). At ff it runs to
-818 ps, and the re-sync at edge 14 holds the flag from 19.
