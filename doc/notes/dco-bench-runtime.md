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

Note that the first period after a start is not quite the settled one (see the note on the start drift).
