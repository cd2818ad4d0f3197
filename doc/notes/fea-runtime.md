# fea bench: run time

## What failed

In a whole sign-off run the fea bench did not finish within its 90 minutes at tt and ff (89 minutes wall a
corner), so fea_error was never measured at ff. The bench simulated every band, each in a deck that held the
main ring and both replicas with their loads, ran the four cold-start codes and then every estimate as segments
of one long transient, and started its ngspice runs two at a time.

## Cause

Cost grows with the devices in a deck and with the ring cycles simulated, and the old bench paid for both in
full: three rings a deck for all eight bands, although only the bands that the band table picks for some N
enter the figure, and 30 ns of settling at every code change. Two runs side by side also doubled the load that
a whole sign-off puts on the machine.

## Fix

The bench now runs one ngspice at a time, four small decks a corner, each a series of transients from a fresh
operating point:

| deck | runs | rings |
|---|---|---|
| scan | a short probe of band 7, then coarse 0 and T of every band | main DCO with its loads |
| detail | coarse 64 at fine mid-code and at fine 0, in the bands that the table picks | main DCO with its loads |
| replicas | one run a picked band, L and H powered together | both replicas of the analog top with their headers and loads |
| code | a repeat of one scan run, then one code for each N | main DCO with its loads |

Every run starts parked (enable low at the operating point, codes applied) and counts from 4 to 22 ns, with
one reference edge at 13 ns, so the capture flops load the ring in each clock state for half the window, as in
a count over whole reference periods. The main ring's period moves by 1.2 to 1.8% with the clock state of the
capture flops (scan runs at tt), so a window that is not split evenly around the edge would show up directly in
the figure. The phase at each end of the window is taken between rising edges, or beyond the last edge at the
last whole period. That period lies on one side of the reference edge only while the ring period is below a
quarter of the window, and the bench stops on a ring in a picked band that is slower. A first cut with a 16 ns
window stopped there at ss, where band 2, which the table picks for N = 12, runs at 4.05 ns at coarse 127.

The loads are the cells on the ring taps and the stage after them, taken line by line from the block netlists
(counter taps, clock buffer, reference buffer and the five capture flops, divider tap, stop-flop inverter and
enable gate of the phase sync, the first two output buffer stages, wire estimates). A one-off deck at tt
(schematic, band 4, coarse 0) gave 1360.6 ps with these loads and 1360.0 ps with the whole counter, divider,
phase sync and output buffer into 500 fF, at 18 s of cpu against 216 s.

For each N the main ring runs at the code of the count outcome that the band's period curve (through coarse 0,
64 and 127) puts furthest from 40 ns / N. The other outcomes of that N lie within about one coarse step of it
and take the curve's difference from the simulated code. The fine step comes from coarse 64 at fine 0 and at
mid-code.

The time step matters more than expected. With trap at a fixed 50th of the period, a ring reads about 0.3%
slow, and less at finer steps (a one-off deck of the loaded main ring at tt, against 120 steps a cycle:
band 4, coarse 37, +0.27% at 50 steps, +0.17% at 60 and +0.07% at 80; band 1, coarse 76, +0.33%, +0.21% and
+0.09%). A bias that is the same in every run cancels in the estimate, but steps taken from a faster
neighbouring ring would have left the ends 0.1 to 0.15% less biased than the runs at the estimate. Every run
therefore takes its step from its own expected period: the scan from the ring before it (band b at code 0 from
band b + 1 by the ratio of their stage-0 legs, band b at code T from its code 0 by the span of the band above),
the later decks from the measured periods. The bench stops when a run's step is more than 6% off a 50th of its
period.

## Result

From `signoff sim signoff/rislok.toml fea --corner C` (schematic, seed 1), one corner at a time on the shared
8-core machine (load average about 5):

| corner | error_pct | per-N range (%) | bands picked | main ring runs | replica runs | cpu_min | wall (s) |
|---|---|---|---|---|---|---|---|
| tt | +0.190 | -0.189 to +0.190 | 1 to 4 | 39 | 4 | 6.4 | 388 |
| ss | +0.220 | -0.167 to +0.220 | 2 to 7 | 43 | 6 | 7.3 | 447 |
| ff | +0.197 | -0.097 to +0.197 | 0 to 3 | 39 | 4 | 9.0 | 561 |

At ff the scan is the largest part (233 s wall of 561), because its fast bands take the most steps, and the
cpu time sits close to the 10 minutes that the bench may take a corner. The bench's time limit is 19 minutes.

Every ring starts parked and is counted over the same window, so the row compares rings that have held their
code for the same time. The creep of the bank's floating nodes after a start (see the note on the DCO period
creep) is common to the ends and the estimate as far as it is linear in code. Lengthening the window from 16
to 18 ns moved the tt figure from +0.187 to +0.190%. How much of the creep a real relock sees depends on how
long the ring held its previous code, which this bench does not model.
