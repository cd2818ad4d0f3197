# DCO fine bank: six bits hold the range but not the step everywhere

## The bank

The fine bank now has six binary-weighted bits (f0 to f5) on each ring node. The unit is an nfet_01v8_lvt of
W 0.42 µm and L 0.41 µm with a minimum switch, and the weights come from the multiplier. Mid-code is 32 (f5
high, f0 to f4 low), which the replicas hold. The bank latch carries the six bits as d7 to d12.

The dco bench runs fine codes 0, 32 and 63 at coarse 0 and 127 of bands 0 and 7, all three with one time
step. The LSB step is the span from fine 0 to 63 over 63 steps, and the reach is the span from 32 to either
end, both as a share of the period at fine 32. It prints the largest step (fine_step_pct) and the smallest
one-sided reach (fine_range_pct).

## Results

From the dco bench on the schematic with the loads of rislok_main (`signoff sim signoff/rislok.toml dco --corner C`):

| corner | band | coarse | LSB step | reach below 32 | reach above 32 |
|---|---|---|---|---|---|
| tt | 0 | 0 | 0.127% | 4.05% | 3.93% |
| tt | 0 | 127 | 0.091% | 2.93% | 2.82% |
| tt | 7 | 0 | 0.111% | 3.57% | 3.43% |
| tt | 7 | 127 | 0.087% | 2.78% | 2.70% |
| ss | 0 | 0 | 0.119% | 3.81% | 3.68% |
| ss | 0 | 127 | 0.088% | 2.77% | 2.79% |
| ss | 7 | 0 | 0.105% | 3.36% | 3.25% |
| ss | 7 | 127 | 0.083% | 2.67% | 2.57% |
| ff | 0 | 0 | 0.143% | 4.56% | 4.42% |
| ff | 0 | 127 | 0.102% | 3.32% | 3.10% |
| ff | 7 | 0 | 0.125% | 4.03% | 3.84% |
| ff | 7 | 127 | 0.096% | 3.05% | 2.96% |

So fine_range_pct is 2.70 at tt, 2.57 at ss and 2.96 at ff, and fine_step_pct is 0.127 at tt, 0.119 at ss
and 0.143 at ff. The range row (at least 2.5%) is met at every corner. The step row (at most 0.12%) is met at
ss only. At the crossings the bench gives a step of 0.102% and a reach of 2.27% at ss and -40 °C, and 0.143% and
3.06% at ff with 1.71 V and 125 °C, so the reach also misses at the cold crossing (see the note on the cold
crossing with the real loads).

## Which bands bound the figures

The unit adds a fixed capacitance, so its share of the period is largest where the period is shortest for
the load it sees, at coarse 0, and smallest at coarse 127. Faster bands give a slightly smaller share at the
same code, because more of their stage delay is set by the input edge rather than by the load. Both trends
show in every row above. A first version of the bench ran the fine ends at both ends of all eight bands (tt,
unit at L 0.27 µm). It found the step falling steadily from band 0 (0.074%) to band 7 (0.065%) at coarse 0,
and from 0.053% to 0.051% at coarse 127 with one band out of order by 2%, which is within that version's
error (its fine runs did not share a time step). The largest
step is therefore at band 0, coarse 0, and the smallest reach at band 7, coarse 127, and the bench runs the
fine ends only in those two bands.

## Why both rows cannot hold with one unit

A reach of 2.5% over the 31 steps above mid-code needs a step of at least 0.081% at its smallest. A largest
step of 0.12% then allows a spread of 1.49 between the largest and the smallest share over every band and
corner. The share follows the period across a band (1.39 to 1.46 here) and moves with the corner as well
(about 1.12 times the tt share at ff and 0.94 times at ss), so the measured spread is 0.143 / 0.083 = 1.71.
No single unit meets both rows.

We sized the unit for the range, because a fine bank that saturates leaves the loop nothing to correct with
before the band steps, and the range row then holds with 2.6% of margin at ss. Two sizing runs set it (a copy
of the dco deck with the unit as a parameter): L 0.27 µm gave a largest step of 0.075% and a reach of 1.58%
at tt, and L 0.42 µm gave 0.131% and 2.81% at tt and 0.123% and 2.65% at ss. Scaled from these, a unit that
met the step at ff (about L 0.36 µm) would leave about 2.2% of reach at ss.

The step is over 0.12% only toward the fast end of the low bands at tt and ff. A seventh bit (step near
0.06%) would meet both rows, but the bank latch and the logic carry six bits. The miss stays open on the
step row.

## The five-bit bank before

The five-bit bank (unit W 0.5 µm, L 0.395 µm, mid-code 16) had a step of 0.12% to 0.20% and reached only
±1.73% at the slow end of band 7 at tt (a copy of the dco deck at fine 0, 16 and 31, with stand-in gates as
loads).
