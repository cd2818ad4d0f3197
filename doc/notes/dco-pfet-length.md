# DCO drive legs at twice the minimum length are too slow

## What failed

We tried the pull-up pfets of the drive legs at L = 0.3 µm (W 2.5 µm) to lower flicker noise. A run of the dco
bench deck on a flat copy of the leaf cells at tt gave 550 MHz in band 7 at code 0, against 959 MHz with the same
banks and L = 0.15 µm pfets (W 1.68 µm). At an ss/tt factor of about 0.74 the top band would reach only about
410 MHz at ss, far below the 600 MHz that the specification's range needs.

## Cause

A leg pulls up through two pfets in series (band switch and input). At twice the length each device gives about
half the current for the same width, and the wider devices needed to restore it add their own gate and drain
load to the ring node, which is already mostly loaded by the legs themselves.

## Fix

Every device in the drive legs stays at L = 0.15 µm, the nfets as nfet_01v8_lvt. Longer devices are used only
where speed is not at stake: the capacitors of both banks (L 0.375 and 0.395 µm) and the decoupling of the replica
header. Flicker noise of the ring therefore has to be covered in the jitter estimate with minimum-length drive
devices.
