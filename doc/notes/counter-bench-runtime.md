# Counter: bench too slow for CI

## What failed

In a whole sign-off run with every bench and corner side by side, the counter bench took 18 to 28 minutes
wall a corner. At every corner it ran the fastest ring with a read after every carry from preset 120 up to
copy 133, a ten-step sweep and a 15-step sweep of ±35 ps around the p0 rise, then three more runs that read
every carry from presets 56, 25 and 9 up to copies 73, 34 and 18. At hot corners the slowest replica ran as
well, with its own sweeps and its sweep reads 40 ns apart. Every run began with 16 ring cycles before the
first read, and each pilot run used 500 points.

## Cause

Every read costs about four ring cycles, because the read logic must re-arm, and a ring cycle costs about
50 time points at 0.07 to 0.1 s of cpu each on this machine. The bench held far more reads than the figure
needs.

## Fix

The bench keeps what the count_merge row needs: reads after carries of 1 to 8 ripple stages, and the
reference edge stepped over one ring period in ten steps, on the slowest replica at hot corners and on the
fastest ring elsewhere. Each read sits at a carry, and the reads step in tenths from 0.45 of a period
before the carry to 0.45 after it, where every read still holds the new count. The first run is preset so
that its ten reads follow the carries into copies 119 to 128, which covers carries of 1, 2, 3, 4 and 8
stages and is also the ten-step sweep. Three short runs read the carries into copies 64, 32 and 16 (7, 6
and 5 stages). The boundary sweep and the second ring at hot corners are gone. Each run starts reading after
five ring cycles, the step is a fortieth of the ring period, and each run ends half a cycle after its last
reference edge.

A first try stepped the reads from 0.05 to 0.95 of a period after the carry. Reads past half a period hold
the count one ring cycle on (count modulo 4 is 1), so the carry into copy 128 was read but did not count as
an eight-stage carry, and carry_lengths_covered came out at 7 (ff, fastest ring, 1193 MHz).

Each run is `signoff sim signoff/rislok.toml counter --corner C` on the schematic, one ngspice run at a time
on the shared machine:

| corner | ring | reads | count_error_tenths | carry_lengths_covered | sweep_phases | cpu_min | wall (min) |
|---|---|---|---|---|---|---|---|
| tt | fastest, 896.7 MHz | 13 | 1 | 8 | 10 | 3.65 | 3.7 |
| ss | slowest replica, 154.3 MHz | 13 | 1 | 8 | 10 | 4.50 | 4.5 |
| ff | fastest, 1191.9 MHz | 13 | 1 | 8 | 10 | 5.24 | 5.3 |
