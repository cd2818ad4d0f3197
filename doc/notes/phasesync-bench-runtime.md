# Phase sync: bench too slow for CI, and coarse steps on flop edges

## What failed

In a whole sign-off run with every bench and corner side by side, the phasesync bench took 47 to 51 minutes
wall a corner. It ran one 985 ns transient at a 25 ps maximum step: eight restarts at N = 12 and 24, each
120 ns apart because run and the reference followed a 40 ns reference period, so most of the time went into
a ring that was running or stopped with nothing to measure.

The first cut of the new bench (three DCO codes, a pilot run for the ring period, then four restarts a code
at N = 24, 12, 13 and 12 with a step of a fiftieth of the ring period) ran at 0.07 to 0.08 s of cpu a time
point at tt and would have taken about 20 cpu minutes a corner. The second cut (three restarts a code) took
7.4 cpu minutes at tt, but at its low code (band 0, coarse 127, 210 MHz) the step was 97 ps and the fb and
ref_m edges had only one or two points on them. Restarts at that code, all from the same stopped state, gave
restart skews between -15 and +12 ps over two runs, depending only on where the points fell.

## Cause

The figures need few events: a restart that runs to its first feedback edge for the skew and the divider
count, and stops at a few phases of the ring cycle for the runt check. Everything between them was paid
for at full resolution. At a slow code a step of a fiftieth of the ring period is far longer than a flop
output edge (about 40 to 150 ps), so a straight line between the points around mid-supply misplaces the
crossing by up to about 15 ps. ngspice's truncation error control kept the full step on these edges.
Two other cures were tried and dropped. On a tanh edge sampled every 90 ps, a monotone cubic through the
points put the crossing where the straight line did, because two points on an edge do not tell its shape.
A PWL source of breakpoints 15 ps apart around the edges of the last restart, set while the run paused
before it, left the run unchanged (the same 1591 points and the same skew). Breakpoints set from the start
were not tried, because ngspice cuts the step after every breakpoint.

## Fix

The bench now restarts the ring twice at each of three codes, from a stopped state set by initial
conditions, with run and the reference edge 1 ns apart instead of a reference period. The first restart
is stopped two cycles later at N = 24, the ratio changes to N = 12 or 13 while run is low, and the second
restart runs on one cycle past its first feedback edge. The stops fall half a ring period apart and the
codes shift them by a sixth, so six stop phases cover the ring cycle. The low code is band 2 at full code
(335 MHz at tt) rather than band 0, whose 210 MHz ring would need twice the points at the same step.

With a step of a fiftieth of the ring period, at most 60 ps, the bench took 5.7 cpu minutes at tt and 5.9
at ss, but at ff it ran at about 0.18 s a point, two and a half times the tt rate, and passed 8 cpu
minutes before its last code. The step is now a thirtieth of the ring period, still at most 60 ps, which
the low code already had at tt and ss. At ff the low and mid codes gave restart skews of +0.3 and -4.7 ps
at a fiftieth (run stopped before the high code) against the figures below at a thirtieth.


At ff the bench is still over its 8 cpu minutes. The thirtieth step cut the points of the low code at ff
from 1299 to 1095 but not its time (about 4 minutes either way), so at ff the cost sits in the edges, where
the step is cut well below the maximum, and not in the maximum step. Why ff at -40 C costs two and a half
times tt a point is not known yet.

Each run is `signoff sim signoff/rislok.toml phasesync --corner C` on the schematic with the final deck,
one ngspice run at a time on the shared machine:

| corner | cpu_min | wall (min) | restart_skew_ps | narrowest_pulse_pct | div_ratio_error |
|---|---|---|---|---|---|
| tt | 4.71 | 4.8 | +11.3 | 96.0 | 0 |
| ss | 4.44 | 4.5 | -11.7 | 97.1 | 0 |
| ff | 10.64 | 11.0 | +5.2 | 92.8 | 0 |
