# Phase sync: reference copy out of step with the ring's stage 0

## What failed

refmatch copies stage 0 of the ring leg by leg, so that ref_m carries the same latency as the
restart path from the reference edge to fb. The copy was drawn from the first DCO (35 legs of
1.33/0.67 um per stage). The DCO then grew to 48 legs of 1.2/0.6 um per stage, and the phasesync
bench (schematic, band 4, coarse 64, fine 16) gave:

| corner | en, ring path | en, copy | restart_skew_ps |
|---|---|---|---|
| ss | 833 ps | 755 ps | +85 |
| ff | 597 ps | 529 ps | +66 |

Both are over the 50 ps that the plan allows for the first feedback edges after a sync.

## Cause

The enable of the ring drives 48 leg inputs and the copy's only 35, and the NAND3 that drove both
gave an edge of about 500 ps (ff), so the extra load moved the enable edge by 70 to 80 ps.

## Fix

The copy now holds 35 legs on and 13 off at the ring's sizes, the 48 stage-1 inputs and the enable
gate's own input on p0. The enable gate drives through two inverters (the last four times the unit
size), which sharpens the edge and makes the latency far less sensitive to load. A single restart
at tt (schematic, same code) then gave the ring and copy enable edges 0.6 ps apart and the p0 edges
5.6 ps apart. The copy must be updated whenever the DCO's stage 0 changes, and it matches at one
code only; away from that code the ring's restart edge moves with the stage delay.
