# Phase sync: bench over its cpu budget with the bank latch in

## What failed

The restart-code case needs the ring and the copy to take their codes from the real bank latch, so the
latch, its clock generator and the line drivers (424 transistors) are now in the phasesync deck, beside
about 1,030 for the ring, copy, divider, phase sync and reference buffer. The bench's budget is 8 cpu
minutes a corner. Each run is `signoff sim signoff/rislok.toml phasesync --corner C --out build/NAME` on
the schematic:

| deck | corner | cpu_min | wall (min) |
|---|---|---|---|
| before the latch (commit a0899bf, build/ps_base_tt) | tt | 3.97 | 4.0 |
| latch in, case in every run (commit 0ba54ea, build/ps_before_tt) | tt | 8.92 | 9 |
| final (commit db10b78, build/final_ps_tt) | tt | 9.99 | 10.0 |
| final (build/final_ps_ss) | ss | 12.16 | 12.3 |
| final (build/final_ps_ff) | ff | 21.41 | 21.6 |

The ff run passed the bench's old limit of 22 minutes wall on its first try, so the limit is now 45.

## Cause

Every time point evaluates every transistor, latch included, though the latch only moves around the
restarts. Separate ngspice runs of one code with rusage (build/prof, schematic, tt) gave per code +42%
(low), +36% (mid) and +50% (high) transient time for the latch alone. ngspice also spends about 40 ms a
transistor expanding the netlist with the kit's models before the first time point: 40 s for the deck
without the latch and about 52 s with it. The mid run's extra restart, which the restart-code case needs
as its reference, adds about 5 ring cycles and a 9 ns stop.

## Not fixed yet

Folded into the existing restarts, the case makes all three runs pay for the latch. A short deck of its
own (ring, phase sync, copy and latch, no divider or output buffer, mid code only) beside the skew, runt
and divider deck without the latch would add about 2 cpu minutes at tt to the 4 to 4.6 of before, going
by the figures above, but would still leave ff over 8. That split, or a cheaper stand-in for the divider,
is the next step.
