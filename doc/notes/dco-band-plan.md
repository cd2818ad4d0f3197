# DCO band plan, bank units and the ring node's wire

The bands are set by how many legs drive each stage: a base that is always on and three groups switched by the
band bits. The plan has to meet these at every corner, with each ring node carrying the wire of the drawn stage:
band 7 at code 0 at least 650 MHz at ss (630 MHz at ss and -40 °C), band 0 at code T at most 280 MHz at ff,
every band overlapping the next by 6%, a period ratio of at least 1.30 across each band, and a coarse step of at
most 0.35% of the period. The bank units set the span and the step, and the legs set where the bands sit. Today's
plan is 8 + 2, 4 and 10 drawn legs with coarse units of W 1.12 µm and fine units of W 0.50 µm (see the last
section). The first two sections describe the plan of 16 + 4, 9 and 19 legs of the first leaf with 8 fF of wire
on each node, which the later sizing started from.

## How a band's frequency follows its legs

Every leg loads the ring node, on or off, so at a given code the frequency of band b goes with its on legs L(b).
With the second input of the band legs on their band bit (see the note on the off legs at a start), each off
leg adds some load of its own in stages 1 to 4. A fit to the runs below gives

F(b) = F(7) · (L(b) / 48) / (1 + a · (48 - L(b)))

with a = 0.0043 at tt, 0.0057 at ss and 0.0037 at ff per off leg. The period ratio of a band, code T against
code 0, comes out between 1.35 and 1.42 with the final units at every corner and crossing, a little lower in band 0 than in
band 7 because of the off-leg load.

With binary groups g0 < g1 < g2 on a base B, the steps from band 0 to 1, 2 to 3, 4 to 5 and 6 to 7 all add g0, so
they cannot all be the same ratio, and the steps from band 0 to 1 and 1 to 2 are the largest because the base is
smallest there. We searched every base and group split from 40 to 56 legs with the fit above at ss, keeping
band 7 above 690 MHz at ss and band 0 below 272 MHz at ff. The best smallest overlap is 6.9% at ss, for 16 + 4,
9 and 19 legs (48 in all) and for 16 + 4, 9 and 20. We took 16 + 4, 9 and 19, which has more room at the step
from band 3 to 4 and keeps the 48 legs on `en` of the design before. A leg count near 48 is best: fewer legs
leave band 7 short at ss, more legs leave band 0 too fast at ff.

## Sizing runs with 8 fF of wire

Each run is a copy of the dco bench deck of the time (eight bands at coarse 0, T/4, T/2, 3T/4 and T, fine ends in
bands 0 and 7) on the schematic of a variant, with the kit's corner files as `signoff sim` writes them. The
first row is the bench on the design before these changes. "b" is the second input of the band legs in stages
1 to 4.

| run | coarse L | fine L | legs | b | ss fmax | ss overlap | ff fmin | coarse step | fine step | fine reach |
|---|---|---|---|---|---|---|---|---|---|---|
| before | 0.375 | 0.41 | 15 + 4, 9, 20 | vdd | 600.7 | 4.96 | 259.1 | 0.32 | 0.143 | 2.56 |
| pull-ups only | 0.375 | 0.41 | 15 + 4, 9, 20 | vdd | 683.9 | 18.13 | 261.7 | 0.40 | 0.207 | 4.03 |
| v1 | 0.33 | 0.27 | 15 + 4, 9, 20 | band bit | 717.4 | 5.46 | 252.3 | 0.32 | 0.120 | 2.32 |
| v2 | 0.33 | 0.31 | 16 + 4, 9, 19 | band bit | 710.1 | 6.44 | 268.0 | 0.32 | 0.145 | 2.70 |
| final | 0.33 | 0.30 | 16 + 4, 9, 19 | band bit | 712.7 | 6.79 | 268.4 | 0.33 | 0.140 | 2.57 |

Frequencies are in MHz and the rest in %. The coarse step is the largest over the bands and corners of the mean
step from code 0 (to T/4 in the older runs, to T/2 in the final bench), the fine step the largest and the fine
reach the smallest over tt, ss and ff and, for v2 and the final units, over both crossings. The final row comes
from the dco bench as committed (see the design note's results).

v1 showed the plan's weak point: with 15 base legs band 0 and 1 overlapped by only 5.5% at ss, and the fine
reach fell to 2.32% at the slow end of band 0 at tt, which the off-leg load now makes the lowest share. v2 put
one leg from the top group into the base and lengthened the fine unit. At L 0.31 µm the fine step came to
0.145% at ff, 1.71 V and 125 °C, over the 0.143% of the design before, so the final unit is L 0.30 µm.

## With the ring node's wire

Each ring node now carries the floorplan's estimate of its wire as one capacitor, `wire_fixed + wire_leg · legs
+ wire_unit · 190`, with the four numbers as parameters at the top of the dco subcircuit (`legs` is the sum of
the stage's leg multipliers). The leg part covers the leg's output and the next stage's input, and the unit part
every unit of both banks. Legs and units grow across the node, so a larger multiplier or unit W adds no length
to it. All runs below are the range deck of the dco bench on the schematic with its loads and the main ring's
header, run alone by a script in the run folder (`/work/runs/bandplan`, one folder a run and corner), except
the e1 row, which is `signoff sim signoff/rislok.toml dco` (folders `dco-tt` to `dco-ssm40`). The smallest
overlap fell between bands 1 and 2 or 0 and 1 in the first rows, and between bands 3 and 4 from b2 on.

The top band cannot be bought with legs alone, since each leg brings its own wire. At fixed units, band 7 at ss
follows f7 = s·a / (s·b + c) over leg scales s of 1, 1.5, 2 and 3, and the limit a/b is far above 650 MHz in both
leaf sets, so legs are worth adding:

| leaf and wire | f7 at s = 1, 1.5, 2, 3 (MHz, ss) | a/b from s = 1 to 2 | a/b from all four | folders |
|---|---|---|---|---|
| first leaf, 63.3 fF | 618.2, 733.5, 808.4, 898.7 | 1168 MHz | 1164 MHz | limit-* |
| drawn leaf, 85.3 fF | 721.7, 866.2, 961.6, 1078.8 | 1441 MHz | 1436 MHz | v2limit-* |

The four wire numbers scaled together to 40, 60 and 90 fF a node show how fast the plan loses its margins
(ss, units and legs as given):

| leaf and legs | wire | band 7 | smallest overlap | smallest period ratio | folder |
|---|---|---|---|---|---|
| first, 16 + 4, 9, 19 | 40 fF | 654.0 MHz | 4.87% | 1.336 | sens40 |
| | 60 fF | 622.1 MHz | 3.79% | 1.322 | sens60 |
| | 90 fF | 579.6 MHz | 2.39% | 1.303 | sens90 |
| drawn, 8 + 2, 4, 10 | 40 fF | 810.4 MHz | 4.10% | 1.361 | v2sens40 |
| | 60 fF | 768.0 MHz | 2.85% | 1.345 | v2sens60 |
| | 90 fF | 712.5 MHz | 1.16% | 1.322 | v2sens90 |

That is 1.5 to 2 MHz of band 7 and 0.05 to 0.06% of overlap a femtofarad. The wire takes overlap because it adds to
the fixed load of a node and so shrinks the period ratio of every band, while the band steps stay.

### Attempts

The first estimate was 48 fF, 0.12 fF a leg, 0.05 fF a coarse and a fine unit (63.3 fF with 48 legs) on the
first leaf, whose legs are 1.2 µm and 0.6 µm devices. The drawn and extracted stage then gave the drawn leaf (one
finger of 2.4 µm and 1.2 µm a device, diffusions as drawn, so that one drawn leg is two of the first) and
40 fF, 0.70 fF a drawn leg and 0.15 fF a unit (85.3 fF with 24 drawn legs). Drawn multipliers are even, since each
drawn pattern gives every device two fingers.

| run | leaf and wire | legs | coarse W | fine W | band 7 ss | band 7 ss, -40 °C | band 0 ff | overlap tt / ss / ff / ss, -40 °C | period ratio |
|---|---|---|---|---|---|---|---|---|---|
| nominal | first, 63 fF | 16 + 4, 9, 19 | 0.84 | 0.42 | 617.1 | 606.7 | 243.1 | 4.29 / 3.62 / 4.76 / 3.25 | 1.304 to 1.355 |
| a1 | first, 63 fF | 21 + 5, 11, 24 | 1.00 | 0.50 | 650.9 | 640.6 | 265.0 | - / 4.62 / 5.81 / 4.39 | 1.304 to 1.352 |
| b2 | first, 63 fF | 31 + 7, 15, 34 | 1.51 | 0.79 | 660.4 | 649.1 | 272.0 | 8.88 / 8.15 / 9.32 / 7.87 | 1.336 to 1.382 |
| c1 | first, 63 fF | 31 + 7, 15, 34 | 1.51 | 0.75 | 664.0 | 652.6 | 273.1 | 9.02 / 8.28 / 9.48 / 8.03 | 1.338 to 1.384 |
| v2base | drawn, 85 fF | 8 + 2, 4, 10 | 0.84 | 0.42 | 720.6 | 721.8 | 292.6 | 1.82 / 1.42 / 2.13 / 0.74 | 1.306 to 1.352 |
| d1 | drawn, 85 fF | 8 + 2, 4, 8 | 1.20 | 0.55 | 608.1 | - | 249.5 | - / 14.22 / 14.42 / - | 1.440 to 1.472 |
| e1 | drawn, 85 fF | 8 + 2, 4, 10 | 1.12 | 0.50 | 658.4 | 656.1 | 252.7 | 8.01 / 7.76 / 8.25 / 6.50 | 1.378 to 1.435 |
| f1 | drawn, 104 fF | 8 + 2, 4, 10 | 1.12 | 0.50 | 631.9 | 628.9 | 245.5 | 6.88 / 6.61 / 7.08 / 5.32 | - |
| A | drawn, 104 fF | 10 + 2, 4, 10 | 1.12 | 0.52 | 654.0 | - | 298.4 | - / 8.44 / 8.97 / - | 1.373 to 1.398 |
| B | drawn, 104 fF | 10 + 2, 4, 10 | 1.25 | 0.56 | 630.7 | - | 281.5 | - / 11.06 / 11.43 / - | 1.404 to 1.431 |
| C | drawn, 104 fF | 10 + 2, 4, 10 | 1.35 | 0.60 | 612.9 | - | 269.5 | - / 12.90 / 13.16 / - | 1.425 to 1.454 |
| H | drawn, 104 fF | 12 + 2, 4, 10 | 1.40 | 0.62 | 627.2 | - | 309.5 | - / 15.21 / 15.44 / - | 1.420 to 1.447 |
| P3 | drawn, 89.5 fF | 8 + 2, 4, 10 | 1.12 | 0.52 | 649.5 | 646.9 | - | - / 7.38 / - / 6.13 | 1.374 to 1.401 |
| W2 | 2.8/1.4 legs, 96.8 fF | 8 + 2, 4, 10 | 1.20 | 0.56 | 689.1 | 686.9 | 267.9 | - / 6.09 / 6.77 / 5.02 | 1.363 to 1.386 |
| W3, final | 2.8/1.4 legs, 96.8 fF | 8 + 2, 4, 10 | 1.30 | 0.60 | 669.7 | 666.9 | 256.1 | 8.21 / 7.92 / 8.46 / 6.68 | 1.383 to 1.435 |

Frequencies are in MHz, overlaps in %, and W in µm (all units L as before, 0.33 µm coarse and 0.30 µm fine). A
dash is a corner that was not run. The rows from f1 on are on the drawing's own wire (see the floorplan note):
f1 is the dco bench (run folders /work/runs/lead/f1-*), A to W3 the range deck alone (/work/runs/lead/rng, a
folder a run and corner), and the final row the dco bench of commit 4079894 (/work/runs/lead/g-tt to g-ssm40),
whose period ratios come from its band ends.

On the first leaf, a1 scaled the legs by 1.27 and the units by 1.19 and brought band 7 to 650 MHz, but the
period ratio did not move, because the legs are about half of the node at code 0: the bank has to grow faster
than the legs to widen the bands. With the base raised from a third to 0.36 of the legs, b2 and c1 met every
target at 1.8 times the legs and units. b1, the same sizing with the minimum band complement inverters, gave a
first period 0.063% short of the tenth at ss (restart_drift_pct, row ±0.05%). The first period after a start was
0.075% short with 87 legs and 0.017% with 48. With ideal sources on bandb the drift vanished, so the minimum
inverters let the ring's swing move bandb, and the node took about a nanosecond to recover. Inverters of m = 2,
4 and 8 (about four band legs a unit) brought it to 0.009% (b2). The same sizing also took the code-step deck
out of its integration step (see the note on the code step).

On the drawn leaf the ring is about a fifth faster at the same wire (712.5 against 579.6 MHz at 90 fF), and its
step from band 3 (14 legs) to band 4 (18) is the largest, 1.32 at ss with the off-leg load. With even multipliers
no other split of about 24 legs does better. 8 + 2, 4 and 8 steps by 1.25 at most but spans only 2.75 in legs, so
it needs a period ratio of about 1.42 or more to reach from band 0 under 280 MHz at ff to band 7 over 650 MHz at
ss. d1 at 1.44 put the coarse step at 0.369% at ss and band 7 at only 608 MHz. Twice the legs (16 + 4, 8 and 18)
would step by 1.25 at most and span 2.9, but bring twice the ring. e1 keeps the drawn split and widens only the
units, which the layout takes without a new pattern.

e1 meets every target with the thinnest margins at the top band at ss (1.3%), at the overlap of bands 3 and 4 at
ss and -40 °C (6.50%) and at the coarse step (0.340% at ss against 0.35%). Band 0 at ff keeps 10%, which only
more legs could turn into margin at the top. With the wire scaled to 1.2 times the estimate (102.4 fF), band 7
falls to 634.3 MHz at ss and the smallest overlap to 6.71% there (e1-wire12), so a drawn wire a fifth over the
estimate misses the top band. The fine bank reaches 2.59% at ss, 2.64% at tt and 2.67% at ff from mid-code, but
only 2.37% at ss and -40 °C (2.32% with the units of v2base), against 2.62% on the first leaf with 8 fF. The
fine_range row judges tt, ss and ff, and a wider fine unit would take the top band's margin at ss, so the
crossing is left open.

### On the drawing's own wire

The first drawing put 81 to 85 fF on each node, and the drawing with one-finger legs 101 to 105 fF, so e1 was
sized on an estimate a fifth under the drawing. At 104 fF the same sizing (f1) reached only 631.9 MHz at ss and
628.9 MHz at ss and -40 °C, with 5.32% of overlap in the cold crossing. The range the plan asks for is fixed by
two ends at different corners: band 7 at code 0 at ss over band 0 at code T at ff must be at least 650/280 = 2.32.
A base of 10 drawn legs (A to C) narrows the span in legs from 3.0 to 2.6, and a wider bank buys back band 0 at
ff only by slowing band 7 at ss: A meets the top but leaves band 0 at 298.4 MHz, and B and C meet band 0 and
leave the top at 630.7 and 612.9 MHz. A base of 12 (H) is worse on both. So the split stays at 8 + 2, 4 and 10,
and the missing speed has to come from the node itself.

Two changes gave it. The leg block was redrawn for less wire (one node strap instead of three, the u bars away
from the y bars, the a tracks at the edge of the gate tracks, met4 ring routes), which took 12 to 13 fF off each
node (P3 is f1 with the wire scaled to that). And the leg fingers went from 2.4 and 1.2 µm to 2.8 and 1.4 µm,
whose lower threshold in the kit's model (see the note on the extracted ring's speed) drives the node harder
than 17% more W loads it: W2 reached 689.1 MHz at ss, 6% over P3 with 7 fF more wire and a wider bank. W3 then widened the units to
1.30 and 0.60 µm for the overlap in the cold crossing. It meets every target with 3.0% of margin at the top band
at ss, 2.6% at ss and -40 °C, 8.5% at band 0 at ff and 0.68% of overlap in the cold crossing. Its coarse step is
0.340% at ss (0.35% at most) and its fine reach 2.55% at ss and -40 °C, so the crossing that e1 left open at
2.37% now has the reach. The fine step rose to 0.133 to 0.136% at tt, ss and ff, further over its own 0.12%.

The extracted DCO of layout commit 4079894 gives band 7 at 671.2 MHz at ss, band 0 at 256.2 MHz at ff and
overlaps of 8.47, 8.29 and 8.77% at tt, ss and ff (`signoff run signoff/dco.toml`), within 0.3% of the
schematic's frequencies. The fea bench at tt on this DCO gave an estimate error of +0.150% (row ±1%), the power
bench 9.52 mW at 601.9 MHz (band 5, code 62) and the phase-sync bench a restart skew of +20.1 ps at tt
(run folders /work/runs/lead/h-fea, h2-power and h-phasesync). The loop bench runs on it in the whole sign-off
run.
