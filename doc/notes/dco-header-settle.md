# Replica header slow to turn on through a minimum inverter

## What failed

The replica header is 1,600 µm of pfet (320 fingers of 5 µm) with about 17 pF of MOS decoupling on `vddr`. Its
gate was driven by one `dco_inv`, the minimum code-line inverter. The estimate needs the replica supply within
0.05% of its final value well before the logic's first count, one reference period (40 ns) after `rep_en`
rises. A deck of the header and replica H at band 7, code 0 with its counter, divider and output buffer
(`replica_high` of the analog top, schematic), `rep_en` through 50 Ω with a 100 ps edge at 2 ns, gave:

| corner | gate below 10% of vdd | vddr within 1% | vddr within 0.05% of its final mean |
|---|---|---|---|
| tt | 21.0 ns | 10.5 ns | 22.5 ns |
| ss | 33.3 ns | 14.7 ns | 30.5 ns |

Times are from the `rep_en` edge. The final mean is taken over the last 10 ns of a 45 ns run and the supply is
averaged over one ring period, so the ring's own ripple does not count.

## Cause

The header's gate is about 3 pF, and a minimum nfet discharges it in tens of nanoseconds. The rail itself is quick
once the gate is down: the header's on-resistance (about 3 Ω) and the decoupling make a time constant well under
a nanosecond.

## Sizing

The gate driver was sized in copies of that deck at ss and ff. A faster gate also charges the 17 pF from the
replica's idle level in less time, so the inrush from vdd grows. We read the peak current drawn from vdd after
`rep_en` rises.

| driver (nfet / pfet W, µm) | ss: within 0.05% | ss: peak current | ff: within 0.05% | ff: peak current |
|---|---|---|---|---|
| 0.42 / 0.84, one inverter (before) | 30.5 ns | 6.9 mA | | |
| three inverters, last 8 / 16 | 2.3 ns | 62 mA | 2.2 ns | 73 mA |
| three inverters, last 2 / 4 | 6.1 ns | 26 mA | 3.7 ns | 45 mA |
| three inverters, last 1.5 / 3 | 8.4 ns | 21 mA | 4.4 ns | 35 mA |
| three inverters, last 1 / 2 | 13.2 ns | 15 mA | | |

In the three-inverter chains the first two stages were minimum, and they made no difference, so the header
now holds one inverter of 1.5 µm and 3 µm, drawn in `dco_hdr` next to the switch. It settles the supply in under
10 ns at ss, before the 12 ns at which the fea bench opens its replica window, with a peak of about 21 mA. The
chain with a last stage of 8 µm settles in about 2 ns but pulls over 60 mA from vdd, which the main ring's
supply would see.

## Result

The same deck on the committed header (one inverter, W 1.5 µm and 3 µm):

| corner | gate below 10% | vddr within 1% | vddr within 0.05% | peak current | drop at the mean current |
|---|---|---|---|---|---|
| tt | 5.21 ns | 3.34 ns | 5.78 ns | 28.7 mA | 8.90 mV at 3.76 mA |
| ss | 7.47 ns | 4.18 ns | 8.21 ns | 20.8 mA | 7.50 mV at 2.72 mA |
| ff | 3.99 ns | 2.71 ns | 4.32 ns | 36.2 mA | 10.22 mV at 4.99 mA |
| ss, -40 °C | 5.03 ns | 4.00 ns | 6.58 ns | 26.7 mA | 7.05 mV at 2.63 mA |

The header's drop is the same as before, since the switch did not change. The main ring runs behind the same cell
with `en` tied high. The deck is a sizing deck and not part of any bench, so it does not run in CI.
