# DCO period creeps after a start or a code change

## What failed

The fea bench compares the main ring at coarse 0 in two decks, the cold-start deck and the deck that runs the
ring at the estimate, and stops when they differ. On the schematic DCO at tt with no mismatch they differed by
0.09% (2.6582 ns against 2.6606 ns in band 1), because the two decks averaged over different stretches of a
period that was still moving. Cycle by cycle, band 1 at coarse 0 ran at 2677.8 ps in its first cycle after the
start and 2651 ps in its 28th, still falling by about 0.5 ps a cycle. After the switch from coarse 127 to
coarse 64 with fine 0 the period went from 3125 ps to 3112 ps over the next 24 cycles, while the switches from
0 to 64 and from 64 to 127 (fine 16) settled within a few picoseconds.

## Cause

The decks differ only in the segment lengths, so the creep belongs to the ring. The likely cause is the inner
node of each bank element (between the MOS capacitor and its switch): with the switch off it has no DC path,
and its level settles over tens of nanoseconds after every start and every code change. This moves the period
by up to about 1% in the first 60 ns, which is the time scale of a relock (the replicas are counted 40 to
200 ns after their supply comes on, and the main ring runs at the estimate for only 40 ns before the first
comparison).

## Fix

In the bench, every segment now waits 30 ns after its code change before its periods are measured, and the
identity check repeats the first segment of the cold-start deck exactly, so that it compares the same stretch
of the same ring. With that the check holds within 0.01% on every band at tt. The wait does not cover the
whole creep after the start (about 0.3% is left at coarse 0), so the cold-start point at coarse 0 still
carries part of it. The creep itself is a DCO matter: a DC path for the inner node, or a bank element without a
floating node, would remove it. Until then the FEA error depends on how long each ring has held its code.
