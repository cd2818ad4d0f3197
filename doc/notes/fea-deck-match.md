# fea bench: ring match between decks

## What failed

The fea bench at ff stopped with "band 2: main ring at code 0 gives 1.58202e-09 s here and 1.58184e-09 s in the
cold-start deck". The bench compares the main ring at code 0 in the cold-start deck and in the deck that runs the
ring at F, to make sure that both decks hold the same ring and loads. The two periods differ by 0.011%, and the
check allowed 0.01%.

## Cause

The two decks hold different sets of rings and edges, so ngspice takes different time steps in each. At 50 steps
a cycle that alone moves a measured period by a few hundredths of a percent. A wrong ring or load moves it by
tenths of a percent or more.

## Fix

The match tolerance was first raised to 0.05%. The bench now repeats one scan run at the start of the deck that
runs the ring at the estimates, with the scan's own time step and window, so the two runs differ only by
rounding and the check allows 0.01%. A different ring or load still moves the period by far more.
