# DCO design

The DCO is a five-stage ring. Every stage is built from one leaf cell, `dco_leg`: a NAND2 whose pull-down stack
and pull-up pair each carry a band switch on the rail side. Fifteen legs per stage are always on (their switch
gates are tied to vdd and vss) and set band 0. The band bits add 4, 9 and 20 more legs, so the drive of band b
grows as 15, 19, 24, 28, 35, 39, 44 and 48 legs. These uneven steps keep every band step near or below 1.27 in
frequency while the drive still spans 3.2 to 1. Because band 0 is made of the same legs, the band ratios hold over
the corners. Stage 0 takes `en` on the second NAND input, and stages 1 to 4 tie it to vdd so that every stage loads
alike.

Each stage output also carries a coarse bank (`dco_coarse`, 7 bits) and a fine bank (`dco_fine`, 6 bits). A unit
is a long nfet_01v8_lvt whose gate sits on the ring node, with a minimum switch from its channel side to vss.
Binary weights come from the device multiplier. The fine unit (W 0.42 µm, L 0.41 µm) is smaller than the
coarse one, and the fine mid-code is 32 (f5 high). A bit at vdd adds capacitance, so a higher code is slower, and the
period grows close to linearly with the code. Three `dco_inv` cells make the band switch complements.

## Ports

| subcircuit | ports |
|---|---|
| dco | vdd vss en band0 band1 band2 c0 .. c6 f0 .. f5 p0 p1 p2 p3 p4 |
| dco_header | vdd vss en vddr |

While `en` is low the ring is stopped with p0 high, p1 low, p2 high, p3 low and p4 high, and draws only leakage.
After `en` rises the first transition is p0 falling, one stage delay later.

## Results

All figures come from the dco bench on the schematic, with junction areas and estimated wire loads
(`signoff sim signoff/rislok.toml dco --corner C`). The phases carry the input stages that hang on them in
rislok_main: the counter's tap inverters and capture flops (clock held low, the transparent state), the
divider's p0 tap, the phase sync's stop inverter and enable gate, and the output buffer's NOR2, each with the
gate it drives. The fine code is 32. INL is taken from the five codes that the bench runs, and each period is
the first one after the start, which reads the code 0 points up to about 0.5% slow (see the note on the start
drift).

| figure | tt | ss | ff | ss, -40 °C | ff, 1.71 V, 125 °C |
|---|---|---|---|---|---|
| fmin_mhz (band 0, code 127) | 200.2 | 146.5 | 259.6 | 153.1 | 211.6 |
| fmax_mhz (band 7, code 0) | 827.9 | 604.1 | 1099.9 | 597.3 | 935.5 |
| overlap_pct (smallest pair) | 6.48 | 4.83 | 9.74 | 2.04 | 9.32 |
| period ratio in a band | 1.31 to 1.36 | 1.30 to 1.34 | 1.35 to 1.40 | 1.26 to 1.29 | 1.36 to 1.40 |
| largest coarse step | 0.284% | 0.271% | 0.315% | | |
| period INL, straight line | 0.24% | 0.21% | 0.26% | | |
| period INL after a bow fit at 0, T/2, T | 0.14% | 0.15% | 0.19% | | |
| frequency against tt | | 0.721 to 0.739 | 1.293 to 1.335 | | |
| fine_step_pct | 0.127 | 0.119 | 0.143 | 0.102 | 0.143 |
| fine_range_pct | 2.70 | 2.57 | 2.96 | 2.27 | 3.06 |

The high end at ss and the smallest overlap at ss are below the frequency plan's 650 MHz and 5% (see the note
on the real loads), and the fine step is over 0.12% at tt and ff (see the note on the fine range). The
crossing of ss with -40 °C misses the 600 MHz high end, the 3% overlap and the fine reach (see the note on the
cold crossing with the real loads). The crossings were run with `--at temp=-40` at ss and with
`--at vdd=1.71 --at temp=125` at ff.

At tt, 600 MHz lies in band 4 (near code 12), band 5 (near code 56) and band 6 (near code 110). The DCO
draws 4.3 mW in band 4 and 4.8 mW in band 5 at code 64, nearly constant across a band because the period
follows the switched capacitance.

The replica header (`dco_header`) is 1,600 µm of pfet with about 17 pF of MOS decoupling on `vddr`. With a replica
at band 7, code 0 (3.2 mA) the rail sits 10 mV below vdd and the replica runs 0.55% slower than the main ring (tt,
a separate deck with both rings, schematic). When `en` falls, `vddr` floats and the replica stops as it drains.
