# Loop: ring period depends on how the ring was started

## What failed

The restart run of the loop bench (rislok_main at the FEA preset, band 4, coarse 35, fine 17, transistors, tt)
ran the main ring at 1607.5 ps, 3.7% faster than the 1666.1 ps that the same DCO with the same loads gave in a
stand-alone deck. The FEA preset looked right on the stand-alone rings and 3.7% fast in the top, far beyond the
window that the first feedback edges must land in.

## Cause

An off switch in the coarse and fine banks leaves its MOS capacitor on a floating node, and the charge on that
node sets how much capacitance the stage sees. The DCO alone at band 4, coarse 35, fine 17 (transistors, tt)
gave:

| start | period |
|---|---|
| supply ramped from 0 V, ring enabled at 3 ns | 1564.4 ps, steady |
| operating point at full supply, ring enabled at 0.5 ns | 1616.3 ps, falling to 1607.4 ps after 40 ns |
| operating point, ring enabled at 20 ns | 1616.3 ps, falling to 1609.5 ps after 25 ns |

The restart deck ramped the supply while the stand-alone decks started from the operating point, so the two
saw different floating-node charge. The replicas show the same effect: they are always powered up from 0 V,
and replica H (every switch off) runs 4% faster than the main ring at code 0 (1456.5 ps against 1514.8 ps),
while replica L (every switch on, no floating node) matches the main ring at code T within 0.5%.

## Fix

In the loop bench every deck now starts from the operating point at full supply with the preset codes already
on the banks (the logic's output bridges give the levels of a long reset until the first reference edge), and
the behavioural ring of the settling run is fitted through the period that rislok_main itself gives at the
preset. The cold-start ratios kL and kH absorb the replica offset, as intended.

The bank itself is not changed here. A floating node whose charge drifts by 0.4% of the period in 40 ns, and
depends on the switching history, is a frequency drift that the fine loop has to follow after every code change
and that the FEA cannot see. A weak pull-up on each bank node, gated by the same code bit so that it only acts
while the switch is off, would hold the off state at one level and make it repeatable. That change belongs to
the DCO and is open.
