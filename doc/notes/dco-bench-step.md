# DCO bench step too coarse for the first run

## What failed

The dco bench takes the time step of each run from the period of the run before. The first run (band 0,
code 0) had no period before it, and its step was guessed from 195 MHz. At ff that point runs at 388 MHz, so the
run had only about 25 steps a cycle. Its frequency came out 1.7% low (380.9 against 387.6 MHz), and the period
INL of band 0 read 1.13% at ff and 0.39% at tt while every other band stayed below 0.3% (dco bench, schematic,
same cell sizes before and after).

## Fix

The first step is now guessed from 450 MHz, above band 0 at every corner, and the first run length from
150 MHz, below band 0 at every corner. Band 0 INL then reads 0.02% at ff and 0.12% at tt. Note that trap
integration at 50 steps a cycle still moves an absolute frequency by about 0.2% (band 0, code 0, tt: 294.6 MHz
in the bench against 293.9 MHz in a run at a different step), so INL figures below that level come with that
uncertainty.
