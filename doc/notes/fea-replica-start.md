# fea bench: replicas counted while their header turns on

## What failed

A first version of the reworked fea bench counted the replicas over the same window as the main ring, 6 to
26 ns after the bench raised rep_en at 0.5 ns. At tt, replica H in band 1 then read 19% faster than the main
ring at coarse 0 (H/main 0.808), while in bands 2 to 4 it read 2.2% faster.

## Cause

The replica header is a wide pfet (320 fingers of 5 µm) whose gate is driven by one small inverter (dco_inv,
0.84 µm p, 0.42 µm n). The gate falls slowly, so the replica supply and the replica itself start late. In a
replica deck of the bench at tt, band 1, run to 60 ns with the supply probed, vddr stood at 0.49 V with the
header off, 1.35 V at 8 ns, 1.784 V at 10 ns, 1.795 V at 15 ns and 1.797 V from 30 ns on. Replica H gave a
65 ps runt at 9.03 ns and replica L its first full cycle at 11.3 ns, so the window began inside the start, and
the runt set the phase at the window start.

## Fix

The replicas are now counted from 12 to 24 ns, and only edges inside the window set their phase. The counts in
the logic start one reference period after rep_en (edge 1), so the slow start leaves about 30 ns of margin at
tt. The margin at ss and the supply reached by edge 1 have not been measured. The header's gate driver belongs
to the DCO.

In this bench the replica period reaches the estimate only through the quantisation of the counts, because the
cold-start ratios kL and kH are taken from the same replica periods as the live counts.
