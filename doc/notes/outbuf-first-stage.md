# outbuf: duty spread from the first stage

## What failed

The first buffer started with a NOR2 of unit size (nfet 0.5 µm, series pfets 2.4 µm) ahead of inverters at 3, 9,
27 and 81 units. On the duty bench at tt (schematic, DCO at band 5, code 90, 601 MHz) it gave 51.6% without
mismatch. With the pfets cut to 1.9 µm it gave 50.1%, but three mismatch samples at tt spread from 48.8% to 51.3%
(sigma 1.27%), so the mean minus three sigma sat at 46.1% against the 46% limit.

## Cause

The NOR2 output rises through two minimum pfets in series into three unit inverters, so it has the slowest edge of
the chain and the smallest devices. Its threshold mismatch turns into a large timing error on that edge, and the
nominal duty moved by 2.8% for a 0.8 µm change of those pfets.

## Fix

The NOR2 is twice as wide (nfet 1.0 µm, pfets 3.8 µm), which speeds its rising edge and halves the threshold
spread. The duty bench at tt then gives 50.02% without mismatch, and eight samples spread from 48.7% to 50.9%
(sigma 0.72%).
