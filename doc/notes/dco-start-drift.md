# DCO period drifts for several cycles after a start

## What we saw

A copy of the dco bench deck that printed ten rising edges of p0 after the enable (tt, band 0, coarse 0,
fine 32, fine unit at L 0.27 µm, schematic) gave a first period of 3.556 ns and a ninth of 3.536 ns, still
falling slowly, about 0.6% in all. At band 7, coarse 127 the periods stayed within 0.02% from the first one.
Later the same kind of deck on the six-bit banks at coarse 0, fine 0 (100 steps a period, schematic, tt) gave
-0.73% from the first to the tenth period in band 0 and -0.81% in band 7.

## Cause

A bank unit that is switched off left its channel node floating. The node starts at its DC level, and
each swing of the ring node pumps charge into it through its junction until it settles at a new level, which
takes several cycles. At coarse code 0 all 127 units of each stage float, at code 127 none does, so the drift
is largest at the fast end of each band.

## Fix

Every unit of both banks now has a minimum pfet from its channel node to the ring's vdd, on while its bit is low
(see the design note). The same deck then gave a first period within 0.1% of the tenth and no creep after the
second period (band 0 +0.095%, band 7 +0.025% at tt). What was left in band 0 came from the off band legs and is
gone too (see the note on the off legs at a start). The dco bench prints the tenth period against the first at
coarse 0, fine 0 in bands 0 and 7 as restart_drift_pct, with its own row within ±0.05%, and gives at most 0.033%
in size at every corner and at both crossings (see the design note's results).

The bench still takes every figure from the first period after a start, which is now the settled one within
that figure. The cold-start replica ratios and the drift cases of the relock model were taken while the nodes
floated, and have to be taken again on these banks.
