# Divider: first feedback edge one ring cycle early

## What failed

The divider counts falling edges of p0 with a 5-bit down counter that reloads N when it reaches 1,
and fb rises on that reload edge. The restart edge of the ring (the first falling p0) is itself a
counted edge. With the counter held at N while run is low, the count worked through by hand put
the first fb rise on the (N-1)th edge after the restart edge instead of the Nth, so the first
feedback edge after every sync would have come one ring cycle early. This was found before the
first simulation.

## Cause

Holding the counter at N stands for the state just after a reload, but that reload edge is the
restart edge itself, so one edge is missing from the first period. Loading N + 1 instead would need
an incrementer on the hold path of every bit.

## Fix

fb now leaves the divider through a second flop on the same tap clock, with no logic in front of
it. It delays fb by exactly one cycle, gives the first rise on the Nth edge, and is the divider
output flop that refmatch copies. The divider bench (phasesync_divider.sp) checks the first rise
after the Nth tap edge for every N from 12 to 24.
