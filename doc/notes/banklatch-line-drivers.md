# Bank latch: line drivers sized to their loads

## Design

Each code line of the bank latch drives the switches of its bit in the five ring stages and in the
reference copy's stage 0, so coarse bit k and fine bit k each switch 6 * 2^k units. A unit is the minimum
switch nfet today and, once the bank gets its pull-ups, the switch plus one pull-up pfet (W 0.42, L 0.15)
on the same line. The gate load of one unit on its line was measured with a ramped line and 100 units
(tt, schematic): 0.53 fF today and 1.11 fF with the pull-up. The lines are sized for the second figure.

Every line also runs along the bank row of all six stages (about 180 um each) and about 250 um to the
latch and between the rows. That is about 1.3 mm, taken as 130 fF of wire on every line (0.1 fF/um),
which is placed in spice/banklatch.spice until the layout exists.

Each latch bit ends in its own 2x and 8x inverters and then drives two stages of the new leaf latch_drv,
a minimum inverter (nfet 0.42, pfet 0.84) placed with m. The last stage is sized for a fanout near 5 of
the unit's input and the first stage for the same ratio, so that the two stages carry equal delays and
the nfet/pfet imbalance of one cancels that of the other over the corners. The m values were then
trimmed in steps of one unit until every line lands within a few ps of the others at tt.

| bit | units | load with pull-ups (fF) | first stage m | last stage m |
|---|---|---|---|---|
| c0, f0 | 6 | 137 | 3 | 11 |
| c1, f1 | 12 | 143 | 3 | 12 |
| c2, f2 | 24 | 157 | 3 | 13 |
| c3, f3 | 48 | 183 | 4 | 15 |
| c4, f4 | 96 | 237 | 5 | 20 |
| c5, f5 | 192 | 343 | 7 | 29 |
| c6 | 384 | 556 | 14 | 53 |

The fine bank's capacitor differs from the coarse one, but the line sees only the switch and pull-up
gates, so fine bit k takes the sizes of coarse bit k.

## What failed on the way: rising and falling lines 70 ps apart

The code steps that matter have bits moving both ways (fine 31 to 32 raises f5 and drops f0 to f4,
coarse 63 to 64 likewise), so a line must rise as late as another falls. With the first drivers and
the latch as it was, a rising line arrived about 70 ps before a falling one at tt. A probe of the nodes
showed that 64 ps of it was already at the slave node s: the complement clock esb lags es by one
inverter (76 ps at tt with the 1.68/0.84 inverter driving thirteen bits), and a rising s has to wait
for the pass gate's pfet, because the nfet alone passes a high level slowly. Wider pass-gate pfets
(0.84 and 1.26) moved it by 4 ps at most.

The fix has three parts. The clock generator's NANDs are now 3.36 and the complement inverters 5.04/2.52,
which cuts the lag to about 40 ps at tt. The slave's forward inverter has a 1.05 nfet, so that x turns
as early on a rising s as on a falling one. The equal-fanout driver stages keep what is left from
changing over the corners. The master side of the clock generator got the same sizes, so that the two
phases stay alike.

## Arrival of every line

A sizing deck under build/ (not a bench) places spice/banklatch.spice with its leaves from
build/netlist, clocks it from a cnt_inv m=6 as the counter does, toggles all thirteen data inputs, and
loads each line with 6 * 2^k units of switch, pull-up and bank capacitor on a ring node held at
mid-supply. It measures sdm_clk rising to each line crossing mid-supply, rising and falling. On the
schematic with the sizes above:

| load | corner | mean delay (ps) | spread over 13 lines, both edges (ps) |
|---|---|---|---|
| with pull-ups | tt | 797 | 11.3 |
| with pull-ups | ss | 1044 | 12.9 |
| with pull-ups | ff | 631 | 11.8 |
| today, no pull-ups | tt | 786 | 29.6 |

On today's bank the big bits are lighter than the sizing assumes, so c6 and f5 rise about 20 ps early.
The same figure for the two steps that the loop meets comes out of every dco bench run as
code_skew_coarse_ps and code_skew_fine_ps (the spread of the lines that switch in each step, on the
ring's own banks), which is the check to read again once the bank has its pull-ups. A later bank with
pull-ups and smaller units (netlisted under build/dcotry, not part of this design yet) gave 18.1 and 13.3 ps
at tt, 14.4 and 18.9 ps at ss and 13.1 and 7.6 ps at ff for the coarse and fine steps. If a line is then
off by more than a few ps, one unit more in its first stage makes a small bit about 10 ps earlier and one
unit in its last stage about 2 ps, at tt.
