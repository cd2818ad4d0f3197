# DCO design

The DCO is a five-stage ring. Every stage is built from one leaf cell, `dco_leg`: a NAND2 whose pull-down stack
and pull-up pair each carry a band switch on the rail side, each device one drawn finger (2.8 µm pfets, 1.4 µm
nfets). Eight legs per stage are always on (their switch gates are tied to vdd and vss) and set band 0. The band
bits add 2, 4 and 10 more legs, so the drive of band b grows as 8, 10, 12, 14, 18, 20, 22 and 24 legs. Because
band 0 is made of the same legs, the band ratios hold over the corners. Stage 0 takes `en` on the second NAND input. In stages 1 to 4 the always-on legs tie that input to
vdd and the band legs tie it to their own band bit. An off band leg then has its second pfet on, which holds its
pull-up node on the output instead of leaving it floating (see the note on the off legs at a start). The price
is more load in the low bands, where most legs are off (band 0 runs about a tenth slower for it), which the band plan
takes into account (see the note on the band plan).

Each stage output also carries a coarse bank (`dco_coarse`, 7 bits) and a fine bank (`dco_fine`, 6 bits). A unit
is a long nfet_01v8_lvt whose gate sits on the ring node, with a minimum nfet switch from its channel side to vss
and a minimum pfet from its channel side to the ring's vdd. Both are gated by the bit: a bit at vdd grounds the
channel, so the unit adds its gate capacitance, and a bit at vss pulls the channel to vdd, where no channel can
form and the unit adds only its overlap and depletion capacitance. Binary weights come from the device multiplier.
The coarse unit is W 1.30 µm, L 0.33 µm, the fine unit W 0.60 µm, L 0.30 µm, and the fine mid-code is 32 (f5
high). A higher code is slower, and the period grows close to linearly with the code. Three `dco_inv` cells make
the band switch complements.

## Ports

| subcircuit | ports |
|---|---|
| dco | vdd vss en band0 band1 band2 c0 .. c6 f0 .. f5 p0 p1 p2 p3 p4 |
| dco_main | as dco, with the ring on `vddm` behind a header held on |
| dco_header | vdd vss en vddr |
| dco_coarse (leaf) | vdd vss y c0 .. c6 |
| dco_fine (leaf) | vdd vss y f0 .. f5 |
| dco_hdr (leaf) | vdd vss en vddr |

The banks take the ring's own supply on `vdd` (`vddm` in the main ring, `vddr` in a replica), so that an off
unit's channel sits at the level its ring runs from.

While `en` is low the ring is stopped with p0 high, p1 low, p2 high, p3 low and p4 high, and draws only leakage.
After `en` rises the first transition is p0 falling, one stage delay later.

## Results

All figures come from the dco bench on the schematic with junction areas and the ring node's wire of the drawn
stage (96.8 fF a node, see the floorplan note), run on `dco_main` at commit 4079894 (`signoff sim
signoff/rislok.toml dco --corner C`, with `--at temp=-40` at ss for the crossing, run folders
/work/runs/lead/g-C). The phases carry the input stages that hang on them in rislok_main: the counter's tap
inverters and capture flops (clock held low, the transparent state), the divider's p0 tap, the phase sync's stop
inverter and enable gate, and the output buffer's NOR2, each with the gate it drives. The bench runs coarse 0,
T/2 and T at fine 32 in every band, and each period is the first one after a start from the stopped ring. The
last column is the range deck on the extracted DCO of the same commit (`signoff run signoff/dco.toml`).

| figure | tt | ss | ff | ss, -40 °C | extracted tt / ss / ff |
|---|---|---|---|---|---|
| fmin_mhz (band 0, code 127) | 193.1 | 142.4 | 256.1 | 152.7 | 193.1 / 142.3 / 256.2 |
| fmax_mhz (band 7, code 0) | 885.2 | 669.7 | 1157.9 | 666.9 | 887.3 / 671.2 / 1161.5 |
| overlap_pct (smallest pair, bands 3 and 4) | 8.21 | 7.92 | 8.46 | 6.68 | 8.47 / 8.29 / 8.77 |
| period ratio in a band | 1.408 to 1.428 | 1.409 to 1.435 | 1.408 to 1.425 | 1.383 to 1.394 | |
| coarse_step_pct (code 0 to T/2) | 0.335 | 0.340 | 0.331 | 0.309 | |
| coarse_bow_pct (at T/2) | -0.123 | -0.161 | -0.158 | -0.121 | |
| fine_step_pct | 0.133 | 0.136 | 0.133 | 0.122 | |
| fine_range_pct | 2.68 | 2.69 | 2.78 | 2.55 | |
| restart_drift_pct | +0.028 | +0.038 | +0.023 | +0.025 | |
| code_step_ps | 0.81 | 0.39 | 2.59 | 2.54 | |
| cpu_min | 1.37 | 1.32 | 2.14 | 1.36 | 7.1 / 7.2 / 9.3 |

Every locked range row and the plan's targets hold at every corner and at the crossing: band 7 reaches 650 MHz at
ss and 630 MHz at ss and -40 °C, band 0 stays under 280 MHz at ff, every pair of bands overlaps by 6% or more,
every band spans a period ratio above 1.30 and the coarse step stays under 0.35%. The fine step row (at most
0.12%) is missed at tt, ss and ff (see the note on the band plan). The crossing at ff, 1.71 V and 125 °C was not
run for this sizing. The extracted DCO runs within 0.3% of the schematic's frequencies, because the schematic's
legs are the drawn fingers and its wire is the drawn node's (see the note on the extracted ring's speed).

At tt, 600 MHz lies in band 5 near code 62, where the power bench runs. The DCO draws 6.48 mW at band 5, code 64
(597.0 MHz) there, including its header, nearly constant across a band because the period follows the switched
capacitance.

The header (`dco_header`) is 1,600 µm of pfet with about 17 pF of MOS decoupling on `vddr`, driven by its own
gate inverter (W 3 µm and 1.5 µm), all in `dco_hdr`. With a replica at band 7, code 0 and its loads, the rail
sits 7.5 mV below vdd at ss (2.7 mA), 10.2 mV at ff (5.0 mA) and 8.9 mV at tt (3.8 mA), and it settles within 0.05%
of its final mean 8.2 ns after `rep_en` rises at ss, 4.3 ns at ff and 6.6 ns at ss and -40 °C (see the note on
the header settling). Those rail figures are from the sizing before the drawn stage and were not run again; on
the final sizing the fea bench gives 6.6 ns at tt (run folder /work/runs/lead/h-fea). When `en` falls, `vddr` floats and the replica stops as it drains. The main ring runs
behind the same cell with `en` tied high.
