# DCO first period short after a start, from the off band legs

## What failed

With the bank pull-ups in place the period no longer crept over the cycles after a start, but the first period
was still short of the settled one in the low bands. A copy of the dco bench deck that prints the first ten
periods after a start at coarse 0, fine 0 (100 steps a period, schematic, tt) gave:

| band | first period | periods 2 to 10 | tenth against first |
|---|---|---|---|
| 0 | 3.0762 ns | 3.0791 ns, within 0.002% | +0.095% |
| 7 | 1.0198 ns | 1.0200 ns, within 0.002% | +0.025% |

Band 0 was over the 0.05% of the restart drift row. The same deck without the main ring's header gave +0.086%
and +0.020%, so the header's drop was not the cause.

## Cause

Printing every stage delay showed that the first rise of stages 1 and 3 after the start was 14 to 15 ps slower than
the settled rise, and that the stages' first edges of the other kind in the first period were 0.5 to 1.3 ps faster.
Only the off legs do this: the same ring with the band legs taken out gave equal first and second periods.

An off leg has both band switches open, but its input still toggles. Its pull-up node (between the band switch
and the two input pfets) is charged to the output's high level whenever the input is low, and floats while it is
high. In the stopped ring, stages 1 and 3 hold their input high, so that node sits at a leakage level (1.64 V at
tt) instead of the 1.85 V it holds while running. At the first rise it takes charge from the output, and the
disturbance rings on into the first period. The stack nodes of the pull-down side do the same on a smaller
scale. With only the off legs' pull-up pairs in the ring the figure was +0.039%, with only their pull-down
stacks -0.005%, and with both +0.087% (tt, no header).

## What we tried

| change (tt, band 0, no header unless noted) | tenth against first | band 7 at code 0, fine 0 |
|---|---|---|
| as drawn | +0.087% | 1.013 ns |
| band switches moved next to the output, both sides | +0.001% | 1.238 ns (22% slower) |
| only the pfet switch moved to the output | +0.029% | 1.153 ns |
| only the nfet switch moved to the output | +0.026% | 1.100 ns |
| a long weak pfet (W 0.42, L 4 µm) always on from vdd to the pull-up node | +0.146% | |
| an off pfet of W 3.6 µm beside the band switch, to pull the node up by leakage | +0.194% | |
| second input of the band legs on their band bit, stages 1 to 4 | -0.005% | 1.013 ns |

Band switches next to the output remove the floating node from the output but cost the top band its speed,
because every on leg then swings its inner nodes. The weak pull-ups act as extra drive and make matters worse.

## Fix

In stages 1 to 4 the band legs take their band bit on the second NAND input, where the always-on legs keep vdd.
An on leg sees vdd there as before. An off leg has that pfet on, which holds its pull-up node on the output, and
that nfet off, which leaves its stack node on the output side only. Stage 0 keeps `en` on that input. Its off legs
start well, because `en` low holds their pull-up node on the output while the ring is stopped. The phase sync's
copy of stage 0 in the reference path is therefore unchanged.

The cost is load: an off leg in stages 1 to 4 now adds its pull-up node and the channel of that pfet to the
output, which slows band 0 by about 20% and band 6 by about 2% (band 7 has no off legs). That also makes stage 0
up to about 20% faster than the other stages in band 0, where it was within a few percent. The band plan was
sized with this load (see the note on the band plan).

The dco bench now gives restart_drift_pct = -0.005% in band 0 and +0.027% in band 7 at tt, and at most 0.033%
at every corner and crossing (see the design note's results). The band 7 figure sits in the first period
alone (periods 2 to 10 agree within 0.006% at 100 steps a period, tt), so it belongs to the start and does not
grow over the cycles.
