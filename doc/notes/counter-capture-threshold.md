# Counter: phase capture skips a state

## What failed

A short run of the counter bench on the fastest ring at ff (1205 MHz, schematic with wire loads), with
reads placed just after the p0 fall, read ph0 as high up to 72 ps after p0 had crossed mid-supply. A read
95 ps after the fall already saw p1 high, so phase 5 never appeared and the merged count stepped by two
tenths between neighbouring reads.

## Cause

The capture flops were the plain TSPC D flop. Its input stage has two 0.84 um pfets in series against one
0.42 um nfet, which puts the input threshold well below mid-supply. A falling tap is then seen late and a
rising tap early, so the window of phase 5 (between the p0 fall and the p1 rise, about 80 ps at this speed)
closes from both sides.

## Fix

The capture flops got their own cell, cnt_capture, first as the same TSPC flop with 2.0 um input pfets to
bring the threshold close to mid-supply. That cell was then replaced by a static master-slave flop (see
"Counter: phase capture holds a mid-level output"), whose input threshold is an ordinary inverter's. Each
tap still sees the same load, so the ring stages stay alike.

With the static cnt_capture the counter bench gave count_error_tenths = 1 with a spread of one tenth at ff
(fastest ring 1198 MHz, boundary sweep -39 to +31 ps around the p0 rise) and at ss (155 and 661 MHz rings,
boundary sweeps -77 to +13 ps and -44 to +28 ps).
