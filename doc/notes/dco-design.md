# DCO design

The DCO is a five-stage ring. Every stage is built from one leaf cell, `dco_leg`: a NAND2 whose pull-down stack
and pull-up pair each carry a band switch on the rail side. Fifteen legs per stage are always on (their switch
gates are tied to vdd and vss) and set band 0. The band bits add 4, 9 and 20 more legs, so the drive of band b
grows as 15, 19, 24, 28, 35, 39, 44 and 48 legs. These uneven steps keep every band step near or below 1.27 in
frequency while the drive still spans 3.2 to 1. Because band 0 is made of the same legs, the band ratios hold over
the corners. Stage 0 takes `en` on the second NAND input, and stages 1 to 4 tie it to vdd so that every stage loads
alike.

Each stage output also carries a coarse bank (`dco_coarse`, 7 bits) and a fine bank (`dco_fine`, 5 bits). A unit
is a long nfet_01v8_lvt whose gate sits on the ring node, with a minimum switch from its channel side to vss.
Binary weights come from the device multiplier. A bit at vdd adds capacitance, so a higher code is slower, and the
period grows close to linearly with the code. Three `dco_inv` cells make the band switch complements.

## Ports

| subcircuit | ports |
|---|---|
| dco | vdd vss en band0 band1 band2 c0 .. c6 f0 .. f4 p0 p1 p2 p3 p4 |
| dco_header | vdd vss en vddr |

While `en` is low the ring is stopped with p0 high, p1 low, p2 high, p3 low and p4 high, and draws only leakage.
After `en` rises the first transition is p0 falling, one stage delay later.

## Results

All figures come from the dco bench on the schematic, with junction areas and estimated wire loads, with p0
loaded by kit-device gates in place of the counter, divider, phase sync and output buffer inputs, and p1 to p4 by
one capture flop input each. The fine code is 16. INL is taken from the five codes that the bench runs.

| figure | tt | ss | ff | ss, -40 °C | ff, 1.71 V, 125 °C |
|---|---|---|---|---|---|
| fmin_mhz (band 0, code 127) | 214.8 | 157.0 | 278.6 | 164.5 | 226.3 |
| fmax_mhz (band 7, code 0) | 910.7 | 664.9 | 1211.6 | 654.4 | 1032.3 |
| overlap_pct (smallest pair) | 10.4 | 8.7 | 13.9 | 5.2 | 13.5 |
| period ratio in a band | 1.35 to 1.40 | 1.33 to 1.38 | 1.39 to 1.44 | 1.29 to 1.33 | |
| largest coarse step | 0.314% | 0.300% | 0.348% | 0.259% | |
| period INL, straight line | 0.14% | 0.18% | 0.17% | | |
| period INL after a bow fit at 0, T/2, T | 0.06% | 0.09% | 0.03% | | |
| frequency against tt | | 0.722 to 0.739 | 1.294 to 1.338 | | |

At tt, 600 MHz lies in band 4 (near code 48) and in band 5 (near code 90). The DCO draws 4.3 mW in band 4 and
4.8 mW in band 5, nearly constant across a band because the period follows the switched capacitance. The fine
step is 0.12% to 0.20% of the period (see the note on the fine range).

The replica header (`dco_header`) is 1,600 µm of pfet with about 17 pF of MOS decoupling on `vddr`. With a replica
at band 7, code 0 (3.2 mA) the rail sits 10 mV below vdd and the replica runs 0.55% slower than the main ring (tt,
a separate deck with both rings, schematic). When `en` falls, `vddr` floats and the replica stops as it drains.
