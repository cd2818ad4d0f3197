# power: operating point of the whole macro

## What failed

The first power bench solved an operating point and then ran 95 ns at tt (schematic, every block, replicas off).
Source stepping failed, ngspice fell back to a transient operating point, and the run had not finished after 45
minutes of CPU time, past the 30 minutes that a bench may take.

## Cause

The deck holds 26,402 circuit equations. Reading and setting up the kit models for every device takes about nine
minutes on its own, and a run from zero (uic) then needs 94 s for 8 ns of transient. The operating point of rings,
latches and ripple counters is the slow and fragile part.

## Fix

The bench starts from zero with the supply and every high input ramped over 1 ns (uic) and averages the supply
power over one whole reference period, 15 to 55 ns. The power bench at tt (schematic) then ran in about 19
minutes and gave 7.64 mW with the ring at 587 MHz.

The bench has since been split into a deck for the main macro and one for the idle replicas, which is described in
the note "power: main macro and idle replicas on separate decks". Both decks still start from zero.
