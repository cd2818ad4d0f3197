# DCO fine bank cannot hold its step and its range over the whole band

## What is missed

The frequency plan asks for a fine step of at most 0.2% of the period and a fine range of at least ±2.5%. A
copy of the dco deck that sets the fine code to 0, 16 and 31 (bands 0 and 7, coarse codes 0, 64 and 127,
schematic) gives:

| corner | band | coarse code | fine step | range about code 16 |
|---|---|---|---|---|
| tt | 0 | 0 | 0.177% | -2.57% / +2.84% |
| tt | 0 | 127 | 0.125% | -1.83% / +2.00% |
| tt | 7 | 0 | 0.153% | -2.24% / +2.44% |
| tt | 7 | 127 | 0.117% | -1.73% / +1.87% |
| ff | 0 | 0 | 0.198% | -2.88% / +3.18% |
| ff | 7 | 127 | 0.128% | -1.88% / +2.05% |

The step stays within 0.2% everywhere, and the range reaches ±2.5% only near coarse code 0 of the low bands.

## Cause

The fine bank adds a fixed capacitance per code, so its share of the period falls as the coarse bank fills. The
period grows by 1.33 to 1.44 across a band, and the fine step shrinks by the same ratio. Five bits with a step
of at most 0.2% at the fastest point can therefore give at most 31 × 0.2% / 1.44 = 4.3% of range at the slowest
point. Both targets can only hold together with a sixth fine bit or a fine step that scales with the coarse code.

## What we kept

We kept the step limit, because the loop gains and the sigma-delta noise depend on it. The worst range, ±1.73%,
still covers five coarse steps and more than three times the FEA error budget (0.42%). A coarse re-centring swap
covers slow drift.
