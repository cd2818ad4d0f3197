# DCO bench over its time budget

## What failed

The dco bench ran 40 points (eight bands at five coarse codes) as separate transients of 13 to 14 cycles, and
took 9 to 10 minutes wall a corner in a whole sign-off run (Review of the first loop, L8). A first version with the fine ends added (72
points) used 8.6 CPU minutes at tt on its own (a copy of the dco bench deck with a trial fine unit, schematic, tt), against a budget of 3.

## Cause

Every point set its codes with `alterparam`, which only takes effect after `reset`, and `reset` loads the
whole circuit again, kit models included. On top of that each point ran about nine periods, while the rings
of this deck cost about one CPU second a period at 50 steps a cycle (about 2,200 equations, most of the time in
device evaluation).

## Fix

The band and code lines are plain sources set with `alter`, so the circuit is loaded once. Each point runs
just past its second rising edge and takes the period between the first two. The fine ends are run only at
both ends of bands 0 and 7, which bound the fine figures (see the note on the fine range), so the bench has
48 points. The three runs of a fine measurement (fine 32, 0 and 63) share one time step, so the integration
error of the step cancels in their differences. The bench now takes 2.2 CPU minutes at tt, 2.2 at ss and
2.7 at ff, and 2.2, 2.3 and 2.7 minutes wall, on a machine shared with other runs (dco bench, schematic,
`signoff sim signoff/rislok.toml dco --corner C`).

## With the start drift

The start drift run (bands 0 and 7, coarse 0, fine 0, eleven rising edges at 100 steps a period) would have
added about a quarter to the bench. To pay for it the bench now runs coarse 0, T/2 and T in every band instead of
five codes, with the fine ends and the start run in bands 0 and 7, 34 transients in all. The coarse step is then
the mean step from code 0 to T/2 and the bow is read at T/2. In the five-code runs the step from 0 to T/2 was
within 3% of the step from 0 to T/4. Each run now stops about 1.9 guessed periods after the enable, and the
first run of a band takes the band below shortened by 1.2 as its guess. Run directly with ngspice one after the
other on the shared machine, the deck of the bench before these changes and the new deck took 1.55 and 1.25 CPU
minutes at ss, and 2.08 and 2.05 at ff. Through `signoff sim` with other runs beside it the new bench printed
2.1 to 3.1 CPU minutes over the corners and crossings (see the design note's results), so the figure depends
mostly on the load of the machine. If the bench has to shrink further for the code-step deck, the fine ends at
coarse T in band 7 can go first, since the smallest reach sits at coarse T of band 0 and the largest step at
coarse 0 of band 7.
