# Counter: upper ripple stages lose their state

## What failed

The first ripple counter used the TSPC toggle flop (cnt_tff) in all eight stages. A TSPC flop keeps its
state on floating nodes during part of each clock phase, and the upper stages of a ripple counter have very
long clock phases: stage k sees a clock half-period of 2^(k+1) ring cycles, which is 256 cycles (about
1.9 us) for stage 7 behind the slowest replica at ss.

A single cnt_tff with its clock held high for 1.5 us and then low for 1.5 us was simulated at ss (125 C,
1.71 V), schematic with junction areas and wire loads. The precharged second-stage node fell from 1.71 V to
0.91 V within 1.4 us of clock high, and the output had drifted from 1.71 V to 1.42 V after 1.4 us of clock
low, so the next toggle started from a corrupted state. The node droops by roughly 0.6 mV per ns.

## Cause

Subthreshold and junction leakage at 125 C discharges the floating nodes. With a droop of 0.6 mV/ns a
floating node stays within 0.2 V of its level for about 300 ns, which covers clock phases of up to about
40 cycles of a 130 MHz ring.

## Fix

Stages 0 to 3 stay TSPC (longest phase 16 cycles, about 120 ns at 130 MHz). Stages 4 to 7 use a static
master-slave toggle flop (cnt_tffs) with clocked keepers, which holds its state for any clock phase. Speed
is no concern there because those stages toggle at most every 64 ring cycles. The settled copy of the ripple
bits and the count register are refreshed every 4 and every 1 ring cycles, so they stay TSPC.

At ff and 125 C a TSPC stage lasts far less than this droop suggests, so stages 1 to 3 are static as well
(see "Counter: ripple stages at the hot fast crossing").
