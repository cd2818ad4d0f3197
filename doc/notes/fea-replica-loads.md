# Replicas without all of the main ring's loads

## What failed

kL and kH only take out a steady ratio between a replica and the main ring, so every load on the main ring's
phases must sit on the replicas too, in the state it has while the main ring runs. Read load by load against
rislok_main, the replicas lacked three of them and held a fourth in the wrong state:

| load on the ring | main ring while running | replicas before | replicas now |
|---|---|---|---|
| counter: taps, capture flops, clock buffer | counter on every phase | the same cell | unchanged |
| divider tap on p0 | divider counting (run high) | the same cell, held by run low | run tied high |
| phase sync stop inverter on p0 | sync_inv | none | copy (xstop) |
| phase sync enable gate on p0 | sync_nand3, its other two inputs low | none | copy (xgate), other inputs to vss |
| output buffer front on p0 | ob_nor2 with clamp low, then ob_inv m=3 | whole outbuf with clamp tied high | front only (xbuf1, xbuf2 and their wire loads), clamp low |
| wire load on p0 | 5 fF | 5 fF | unchanged |
| stage 0 enable | sync_inv m=4 from vdd, clamp inverter, 6 fF | tied to vddr | copies of the driver and the clamp inverter from vdd, 6 fF |

The clamped buffer front matters most. With clamp high the NOR's output is held low, so its p0 input sees
the gate capacitance without the Miller charge of a switching output, and the series pfet is cut off.

## Fix

replica_low and replica_high now carry the copies in the last column. The enable driver and clamp inverter run
from vdd as in the phase sync, so stage 0's enable sits at vdd, above the header's drop, in all three rings.
The copies of the phase sync and the buffer front run from vddr like the replica's counter, so nothing of an
idle replica switches. The fea and model benches take every one of these lines from the replica subcircuits
(only the counter and divider are cut to their fronts, as in the main ring's deck), check that the copies are
tied as in a running ring, and enable their main ring through the phase sync's own driver and clamp inverter
in place of a 50 Ω source on en. A test holds the copies to the cells and sizes of the phase sync and output
buffer.

## Result

From `signoff sim signoff/rislok.toml model --corner tt --samples 0` (schematic, no mismatch, band 1), before
and after the change:

| figure | before | after |
|---|---|---|
| replica L, settled period | 3921.26 ps | 3937.16 ps (+0.41%) |
| replica H, settled period | 2826.10 ps | 2841.94 ps (+0.56%) |
| main ring at coarse 0 and 127 | 2914.7, 3941.8 ps | 2912.0, 3940.2 ps |
| replica L / main ring | 0.9948 | 0.9992 |
| replica H / main ring | 0.9696 | 0.9760 |

Replica L now reads within 0.1% of the main ring. Replica H is still 2.4% fast. That part is the start of the
floating bank nodes, which take a different level in a ring started from its supply ramp (the replicas) and
one started from an operating point with its supply on (the main ring). With the pull-ups on the off bank
units and the header's own gate inverter (the DCO as of commit 0d7e480, merged), the same command gives
replica L/main 1.0010 and H/main 1.0060 in band 1, and the fea bench at tt (`signoff sim signoff/rislok.toml
fea --corner tt`), which puts a reference edge in every window, gives 0.9982 and 0.9999 in band 1 and 0.9988
and 1.0004 in band 4.

## What stays different

The replica header feeds the replica's counter, divider and copies besides its ring, while the main ring's
header feeds the ring alone. We measured it in a deck of two replica H copies at tt in band 1, currents and
supplies averaged from 25 to 40 ns after rep_en: header and ring alone drew 1.364 mA with 3.28 mV of drop, and
replica_high as drawn drew 1.679 mA with 4.04 mV. The extra 0.77 mV is about 0.04% of the period at the ring's
0.055% a mV. It is a steady ratio, which kH takes out, and only its change with temperature and supply reaches
the estimate, which the drift cases include. Putting the replica's loads on vdd would remove it, but would
leave the counter's and divider's inputs on an unpowered ring while the replicas are off, so it was not done.
