# Loop: fit decks of the loaded main ring

## What failed

The first form of the two-run bench fitted the behavioural ring to decks of the loaded main ring alone: the
main DCO with its counter, divider, phase sync, output buffer into 500 fF, reference buffer, matched reference
and the two detectors on fb, restarted from a park on a reference edge, one deck a code. Each deck cost about
4.5 cpu minutes at tt on a shared machine (268 s without the detectors and 378 s with them, 42 ns each), so the
four decks of the N = 24 band and the two of the N = 12 band came to about 25 cpu minutes, close to the loop
bench's whole budget. Most of that time is spent before the first time step. In one loaded-ring deck (tt,
about 1,550 devices) ngspice reported:

| step | cpu s |
|---|---|
| subcircuit and parameter expansion | 74.5 |
| netlist parsing | 22.0 |
| operating point (2,636 iterations) | 30.0 |

Expansion grows faster than the device count (1.5 s for the bare DCO, 234 devices), so a deck with one loaded
ring pays about 100 s before it simulates a nanosecond.

A second slip made the first bench run fail: the deck near the lock code stopped 2.5 ns after reference edge 1,
and its first feedback edge came 3 ns after it (the loads add 2.4% to the period), so the restart timing found
no feedback edge.

## Cause

The loads on p0 are the same at every code, and each of them hangs on stage 0 alone. The bank codes change
the capacitance of all five stages. A loaded ring is therefore the bare ring plus an offset that does not
depend on the code, to first order. At tt in band 4 the offset measured at coarse 48 (39.8 ps) puts the loaded
ring at coarse 0 at 1503.9 ps, and a loaded-ring deck at coarse 0 gave 1503.5 ps, which is 0.03% apart.

## Fix

The bench now takes the slopes and the band ends from the bare DCO, in one short deck per band (coarse 0 and T
at mid fine code) and one at fine code 0 in the N = 24 band. One deck of the loaded ring with both detectors on
fb, restarted near the lock code of N = 24, gives the offset, the restart latency and the skew. The N = 12 band
takes the offset scaled by its coarse step, because both follow the band's drive. The deck now runs 5 ns past
reference edge 1.

The loaded deck still costs about 8 cpu minutes at tt (on a machine running five other simulations), and the
nine bare decks about 2, against the 3 minutes that the bench's budget gives the fits. A lighter loaded deck
would have to leave out the parts of the counter and divider behind their p0 taps, which changes what the
deck measures, so that is left open.
