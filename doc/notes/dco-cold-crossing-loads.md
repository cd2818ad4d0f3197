# DCO misses its range at ss and -40 °C with the real loads

## What failed

The crossing of the ss process with -40 °C (1.71 V), run on the dco bench with the loads of rislok_main and the
six-bit fine bank (`signoff sim signoff/rislok.toml dco --corner ss --at temp=-40`), gives:

| figure | ss, -40 °C | limit |
|---|---|---|
| fmin_mhz | 153.1 | at most 300 |
| fmax_mhz | 597.3 | at least 600 |
| overlap_pct | 2.04 (bands 1 and 2) | at least 3 |
| fine_step_pct | 0.102 | at most 0.12 |
| fine_range_pct | 2.27 | at least 2.5 |

The overlaps of the pairs are 2.4%, 2.0%, 10.2%, 2.9%, 14.3%, 12.9% and 16.3% from bands 0 and 1 upwards,
and the period ratio across a band is 1.26 to 1.29. With stand-in loads and the five-bit bank the same
crossing gave 654.4 MHz and 5.2% (see the note on the cold overlap).

## Cause

The coarse bank adds the same capacitance as before, but the fixed load that it adds to is larger: the real
input stages on the phases and the six-bit fine bank at mid-code (see the note on the real loads). The period
ratio across a band, 1.29 to 1.33 before, is therefore down to 1.26 to 1.29 at this crossing, while the band
steps stay at up to 1.27 in frequency. The top band is slower for the same reason. The fine reach falls because the
fine share of the period is smallest here, as at ss.

## What was open

A copy of the deck with the fine unit at L 0.36 µm gave 604.4 MHz, 2.46% and a reach of 1.91% at this crossing,
so a smaller fine bank alone brings the high end back but not the overlap.

The three CI corners still pass the locked range rows (overlap 4.83% at ss is the least), but this crossing
misses two of them. A fix needs a wider coarse range or smaller band steps at the low end, together with more
drive in the top band: a new split of the band legs, a longer coarse unit, or both. Either moves the period of
every band and the stage copy in the matched reference path, so it has to be checked at every corner and both
crossings with the blocks that copy the ring. That has not been done.

## Fix

The same crossing on the banks with pull-ups, the shorter units and 16 + 4, 9 and 19 legs
(`signoff sim signoff/rislok.toml dco --corner ss --at temp=-40`, schematic) gives:

| figure | ss, -40 °C | limit |
|---|---|---|
| fmin_mhz | 159.4 | at most 300 |
| fmax_mhz | 704.6 | at least 600 (620 in the frequency plan) |
| overlap_pct | 6.79 | at least 3 (5 in the frequency plan) |
| fine_step_pct | 0.122 | at most 0.12 |
| fine_range_pct | 2.62 | at least 2.5 |

The pull-ups made the off-unit load independent of the threshold, so the period ratio across a band is 1.35 to
1.37 here, close to the other corners, and no longer the lowest by far (see the notes on the bank pull-ups and
on the band plan).
