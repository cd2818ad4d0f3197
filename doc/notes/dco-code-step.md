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
| 30 (final) | -0.56 | -0.44 | 13.1 | 14.0 |

The step of 30 points a period is kept. Its kicks agree with the finer ones within about 0.5 ps, which
is also the spread of a minus b inside a window.

## What failed: the operating point with the counter's prescaler

The first deck used the counter's own prescaler cells for ring / 4. Its TSPC stage has nodes that float
while the ring is stopped, and the operating point took 1,218 iterations of gmin stepping against 45
without it. Both rings now divide by four with two div_dffsr flops held in reset until just before the
enables rise.

## Figures

`signoff sim signoff/rislok.toml dco --corner C --out build/final_dco_C` on the schematic at commit f430812
with the cell list of the next commit, today's bank:

| corner | code_step_ps | code_step_coarse_ps | code_step_fine_ps | code_skew_coarse_ps | code_skew_fine_ps | code_step_spread_ps |
|---|---|---|---|---|---|---|
| tt | 2.02 | -0.24 | -2.02 | 38.7 | 36.8 | 1.65 |
| ss | 7.22 | -1.17 | -7.22 | 46.5 | 43.7 | 4.47 |
| ff | 2.63 | -0.61 | -2.63 | 34.3 | 30.0 | 2.21 |

The spreads of 1.7 to 4.5 ps show that the floating units still move the twin between the steps, so these
kicks are not yet the latch's, and the row misses at ss. The case must be read again once the bank has
its pull-ups.

## Cost

| corner | dco.sp | dco_step.sp | bench cpu_min |
|---|---|---|---|
| tt | 2.68 | 1.77 | 4.47 |
| ss | 2.76 | 1.56 | 4.35 |
| ff | 3.48 | 4.16 | 7.66 |

The step deck was aimed at 1 cpu minute and the whole bench has 3. At tt, ngspice spends about 50 s of
the step deck expanding the netlist (about 40 ms a transistor with the kit's models, 1,300 transistors),
13 s on the pilot and 56 s on the run itself. At ff and -40 C it costs more than twice as much a time
point, as the phasesync bench does.
