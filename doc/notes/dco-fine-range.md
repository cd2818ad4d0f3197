# DCO fine bank: six bits hold the range but not the step everywhere

## The bank

The fine bank has six binary-weighted bits (f0 to f5) on each ring node. The unit is an nfet_01v8_lvt of
W 0.42 µm and L 0.30 µm with a minimum switch to vss and a minimum pull-up to the ring's vdd, and the weights come
from the multiplier. Mid-code is 32 (f5 high, f0 to f4 low), which the replicas hold. The bank latch carries the
six bits as d7 to d12.

The dco bench runs fine codes 0, 32 and 63 at coarse 0 and 127 of bands 0 and 7, all three with one time
step. The LSB step is the span from fine 0 to 63 over 63 steps, and the reach is the span from 32 to either
end, both as a share of the period at fine 32. It prints the largest step (fine_step_pct) and the smallest
one-sided reach (fine_range_pct).

## Results

From the dco bench on the schematic with the loads of rislok_main
(`signoff sim signoff/rislok.toml dco --corner C --out build/final-C`):

| corner | band | coarse | LSB step | reach below 32 | reach above 32 |
|---|---|---|---|---|---|
| tt | 0 | 0 | 0.122% | 3.90% | 3.75% |
| tt | 0 | 127 | 0.088% | 2.82% | 2.71% |
| tt | 7 | 0 | 0.135% | 4.32% | 4.17% |
| tt | 7 | 127 | 0.097% | 3.09% | 3.05% |
| ss | 0 | 0 | 0.118% | 3.80% | 3.65% |
| ss | 0 | 127 | 0.084% | 2.75% | 2.57% |
| ss | 7 | 0 | 0.136% | 4.34% | 4.21% |
| ss | 7 | 127 | 0.097% | 3.12% | 2.99% |
| ff | 0 | 0 | 0.123% | 3.94% | 3.83% |
| ff | 0 | 127 | 0.090% | 2.87% | 2.79% |
| ff | 7 | 0 | 0.136% | 4.36% | 4.19% |
| ff | 7 | 127 | 0.098% | 3.09% | 3.06% |

So fine_range_pct is 2.71 at tt, 2.57 at ss and 2.79 at ff, and fine_step_pct is 0.135 at tt, 0.136 at ss and
0.136 at ff. The range row (at least 2.5%) is met at every corner. The step row (at most 0.12%) is missed at
every corner. At the crossings the bench gives a step of 0.122% and a reach of 2.62% at ss and -40 °C, and
0.140% and 2.67% at ff with 1.71 V and 125 °C, so the reach holds at both.

## Which bands bound the figures

The unit adds a fixed capacitance, so its share of the period is largest where the period is shortest for
the load it sees, at coarse 0, and smallest at coarse 127. With the band legs' second input on their band bit,
an off leg loads the node a little (see the note on the off legs at a start), so band 0, where most legs are
off, now has the smaller share at the same code, and band 7 the larger. The largest step is therefore at band 7,
coarse 0, and the smallest reach at band 0, coarse 127, and the bench runs the fine ends in those two bands.
Before the pull-ups it was the other way round.

## Why both rows cannot hold with one unit

A reach of 2.5% over the 31 steps above mid-code needs a step of at least 0.081% at its smallest. A largest
step of 0.12% then allows a spread of 1.49 between the largest and the smallest share over every band and
corner. The measured spread is 0.136 / 0.084 = 1.61 over tt, ss and ff (1.67 with the crossings), down from 1.71
with floating off units, because the share follows the period ratio across a band (1.35 to 1.42) and moves a
little with the corner. No single unit meets both rows.

We sized the unit for the range, because a fine bank that saturates leaves the loop nothing to correct with
before the band steps. L 0.27 µm gave a largest step of 0.120% and a reach of 2.32%, L 0.31 µm 0.145% and 2.70%
(sizing runs on the schematic, see the note on the band plan), so L 0.30 µm keeps the step below the 0.143% of
the design before at every corner and crossing while the reach holds with 2.8% of margin at ss.

A seventh bit (step near 0.07%) would meet both rows, but the bank latch and the logic carry six bits. The miss
stays open on the step row.

## The five-bit bank before

The five-bit bank (unit W 0.5 µm, L 0.395 µm, mid-code 16) had a step of 0.12% to 0.20% and reached only
±1.73% at the slow end of band 7 at tt (a copy of the dco deck at fine 0, 16 and 31, with stand-in gates as
loads).
