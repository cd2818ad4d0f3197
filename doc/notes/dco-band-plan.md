# DCO band plan and bank units with the pull-ups

The bands are set by how many legs drive each stage: a base that is always on and three groups switched by the
band bits. The plan has to meet five things at once at every corner: band 7 at code 0 at least 650 MHz at ss
(620 MHz at ss and -40 °C), band 0 at code T at most 280 MHz at ff, every band overlapping the next by 5%, a
period ratio of at least 1.30 across each band, and a coarse step of at most 0.35% of the period. The bank units
set the span and the step, and the legs set where the bands sit.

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

## Sizing runs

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
