# DCO: phase kick of a code step through the bank latch

## Design of the case

The dco bench is a command bench (benches/dco.py) that runs benches/dco.sp and then benches/dco_step.sp,
each behind the corner's models and cells, and prints the figures of both with one cpu_min. The step deck
holds two copies of the main ring in band 0, where a coarse unit is the largest share of the period, each
with the loads it has in rislok_main. Ring a takes its codes from spice/banklatch.spice, clocked by its
own ring / 4, and its lines also carry the copy's stage-0 banks. The word steps coarse 63 to 64 at fine
31, and one sdm_clk later fine 31 to 32 at coarse 64, each half an sdm_clk ahead of the latch edge that
takes it. Ring b is the same ring with the same loads, whose thirteen lines are copies of ring a's most
significant switching line (q6, then q12) or of its complement, so that every bit of b's word switches at
once, at that line's instant and with its edge. Both rings share every time point, so the integration
error of the step is common to both.

model/codestep.py takes the rising p0 edges of both rings. The kick of a step is the mean of a minus b
over the three edges that start one ring period after the step, less the same mean before it. It also
gives the spread of the switching lines' mid-supply crossings (code_skew_*_ps) and the widest spread of a
minus b inside any window (code_step_spread_ps), which shows whether the two rings stay in step between
the steps. The row takes code_step_ps, the larger magnitude of the two kicks.

A kick of one step is about the skew times the share of the period that the early bits move: 63 coarse
units are about 15% of the period in band 0 and 31 fine units about 4%, so 3 ps allows about 20 ps of
skew on the coarse step and 75 ps on the fine one.

## What failed: the twin parts from the ring on today's bank

On the bank as it is, a unit that turns off leaves its channel node floating at whatever it held at that
instant. The first run (tt, schematic, a sizing copy of the deck under build/steptry) gave a minus b
drifting by about 1.7 ps a cycle after the coarse step, 16 ps after fifteen cycles, because the stepped
ring and its twin no longer had the same floating nodes and so not the same period. On copies of the bank
cells with one pull-up pfet per unit (build files only) the two rings stay within 0.3 to 0.8 ps of each
other between steps, and the deck gave:

| points a period | code_step_coarse_ps | code_step_fine_ps | code_skew_coarse_ps | code_skew_fine_ps |
|---|---|---|---|---|
| 50 (first schedule) | -0.97 | -0.10 | 12.6 | 14.0 |
| 40 | -0.80 | -0.49 | 15.9 | 13.2 |
| 30 | -0.56 | -0.44 | 13.1 | 14.0 |

A step of a thirtieth of the period agrees with the finer ones within about 0.5 ps at tt, which is also
the spread of a minus b inside a window. The deck at a thirtieth on the same pull-up copies at the three
corners (the corner's header from the signoff runs below):

| corner | code_step_coarse_ps | code_step_fine_ps | code_skew_coarse_ps | code_skew_fine_ps | code_step_spread_ps |
|---|---|---|---|---|---|
| tt | -0.56 | -0.44 | 13.1 | 14.0 | 0.56 |
| ss | +1.22 | +2.23 | 14.6 | 16.7 | 0.83 |
| ff | -0.39 | -0.14 | 14.3 | 7.6 | 0.17 |

At ss the fine kick is larger than the 17 ps of skew explains (about 0.6 ps for 31 fine units). Its
step of 190 ps was the coarsest of the three, and at a fiftieth of the period (111 ps) the same case gave
+0.44 ps coarse and -0.06 ps fine, with a spread of 0.06 ps. A later bank with pull-ups and smaller units
at ff, at a thirtieth capped at 100 ps, left the twin moving about 1 ps from edge to edge once the rings
differed (spread 2.3 ps, coarse kick -3.3 ps), and at a fiftieth 0.3 ps (coarse kick -1.1 ps). The step
is therefore a fiftieth of the period.

## What failed: the operating point with the counter's prescaler

The first deck used the counter's own prescaler cells for ring / 4. Its TSPC stage has nodes that float
while the ring is stopped, and the operating point took 1,218 iterations of gmin stepping against 45
without it. Both rings now divide by four with two div_dffsr flops held in reset until just before the
enables rise.

## Figures

`signoff sim signoff/rislok.toml dco --corner C --out build/final_dco_C` on the schematic with the files of
commit 6022357 (a fiftieth of the period), today's bank:

| corner | code_step_ps | code_step_coarse_ps | code_step_fine_ps | code_skew_coarse_ps | code_skew_fine_ps | code_step_spread_ps |
|---|---|---|---|---|---|---|
| tt | 4.01 | +4.01 | +3.41 | 39.4 | 39.6 | 2.65 |
| ss | 5.41 | -1.77 | -5.41 | 42.5 | 35.3 | 3.77 |
| ff | 5.42 | -2.09 | -5.42 | 32.0 | 30.1 | 2.82 |

The spreads of 2.6 to 3.8 ps show that the floating units move the twin away from the ring between the
steps, and earlier runs of the same case at coarser steps gave kicks from 2 to 18 ps at the same corners,
so on today's bank the kick is set by where each floating node was left, not by the latch. That is itself
a phase kick the loop will see at code steps until the bank has its pull-ups, and the row misses at every
corner. The case must be read again once the pull-ups are in, where the pull-up copies above and the later bank gave 0.1 to 1.1 ps.

The tuning-range rows of the same runs: fmin_mhz 199.8, 146.3 and 259.1, fmax_mhz 822.5, 600.7 and
1092.5, overlap_pct 6.52, 4.96 and 9.68, fine_step_pct 0.1266, 0.1187 and 0.1428, fine_range_pct 2.69,
2.56 and 3.01 at tt, ss and ff.

## Cost

| corner | dco.sp | dco_step.sp | bench cpu_min | wall (min) |
|---|---|---|---|---|
| tt | 2.45 | 1.89 | 4.36 | 4.4 |
| ss | 2.36 | 1.64 | 4.02 | 4.0 |
| ff | 3.13 | 3.65 | 6.80 | 10.3 |

The step deck was aimed at 1 cpu minute and the whole bench has 3. At tt, ngspice spends about 50 s of
the step deck expanding the netlist (about 40 ms a transistor with the kit's models, 1,300 transistors)
and 13 s on the pilot, the rest on the run itself. At ff and -40 C a time point costs about twice as
much, as in the phasesync bench.

## Wider units and the deck's step

A sizing on the first estimate of the ring node's wire (coarse units of W 1.51 µm, fine 0.75 µm, 87 legs of the
first leaf, see the note on the band plan) gave code_step_ps = 4.76 at ff and 4.66 at ss and -40 °C, with the twin
wandering 1.2 to 1.4 ps from edge to edge after the coarse step. The same ff case at a finer step settled:

| step | code_step_coarse_ps | code_step_fine_ps | code_step_spread_ps |
|---|---|---|---|
| a fiftieth of the period (the deck) | -4.76 | +0.55 | 1.42 |
| a hundredth | -2.04 | -0.64 | 0.12 |
| a two-hundredth | -2.10 | -0.48 | 0.05 |

With the old units (W 0.84 and 0.42 µm) on the same legs a fiftieth gave -0.59 ps and a spread of 0.20 ps, so it
is the wider units that leave the deck's step too coarse.
The units that were taken (W 1.12 and 0.50 µm on the drawn leaf) give spreads of 0.01 to 0.24 ps at a fiftieth
over tt, ss, ff and ss at -40 °C, and kicks of 0.11 to 1.88 ps, so the deck keeps its step. A wider unit needs
the ff case run again at a hundredth. These runs are in /work/runs/bandplan/stepdiag and old/dco-ff.
