# Loop: operating point of the parked decks at ss and ff

## What failed

The first whole sign-off run after the bank pull-ups and the latch's line drivers (commit 3f9829b, clean
clone, `bash .ci/run`, stopped after 15 minutes) lost two of the loop bench's decks in their operating
point:

- in-lock run at ss: dynamic gmin stepping, true gmin stepping and source stepping failed, and the
  transient operating point then stopped with "timestep too small", so the run gave no data;
- loaded fit deck at ff (and the same deck of the step bench): the three steppings failed and the
  transient operating point was still running after 12 cpu minutes, where the whole fit at tt takes 3.6.

At tt the same decks converged (`signoff sim signoff/rislok.toml loop --corner tt`, commit 3f9829b).

## Cause

The decks were parked only by a nodeset of the ring's enable and p0. A nodeset is a first guess that the
steppings may leave, and with the pull-ups on every off unit and the latch, which is open while en is low,
the stepped solutions at ss and ff wandered to states where no stepping closed.

## Fix

A switch holds en low through the operating point and until 0.4 ns, before the run request can rise in the
fit decks and long before the logic raises it in the loop runs; open, it leaves 1e12 ohm on en. The nodeset
stays, because an initial condition (.ic) on en and p0 instead put the phase sync's flop of the in-lock deck
at ss in its running state, and the ring started at 0.5 ns. On copies of the two failing decks cut to 3 ns
(ngspice alone, with the sign-off run's .spiceinit):

| deck | park | operating point | first 3 ns |
|---|---|---|---|
| in-lock, ss | nodeset (as built) | failed | none |
| in-lock, ss | nodeset and switch | true gmin stepping completed, 80 s | en low, p0 high, as parked |
| in-lock, ss | .ic and switch | completed, 101 s | en rose at 0.5 ns: ring started early |
| loaded fit, ff | nodeset (as built) | over 12 cpu minutes, unfinished | none |
| loaded fit, ff | nodeset and switch | true gmin stepping completed, 97 s | en rose at 1.9 ns, after reference edge 0 |

With the switch, the whole sign-off run of commit 6dc6fe2 ran the loop and step benches at tt, ss and ff:
fit decks 4.2 to 4.3 cpu minutes a corner, lock from cycle 9, no count error and no wrong-sign correction at
any corner.

The nodeset has since given way to an initial condition that also holds the phase sync's stop flops, and the
switch now opens just before the restart edge (see "Loop: parked decks held by an initial condition").
