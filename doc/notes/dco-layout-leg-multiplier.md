# Leg multiplier in the DCO's LVS

## What failed

The first drawn stage did not match its schematic in `signoff extract`. The match counted 157 nfet_01v8_lvt
and 157 pfet_01v8 in the schematic (parallel ones as one) and 25 of each in the layout, and every port was
short of gates and diffusions.

## Cause

In spice/dco.spice each band group is one instance of `dco_leg` with m = 16, 4, 9 or 19. The match expands m on
a subcircuit into that many copies, each with its own stack nodes u, n1 and n2, so the 48 legs of a stage stay
48 separate stacks. The layout gives the legs of a group one u, one n1 and one n2 (the plan's fix for the
device count), so its fingers merge into six devices a group. ngspice reads the same line the other way. It
puts m on every device inside and keeps one set of internal nodes (a two-resistor subcircuit with m = 3
lists `r.x1.r1 in x1.mid 1k m=3` and one node x1.mid, run in /work/runs/layout/mtest.cir). The circuit that
the benches simulate is therefore the one drawn, and only the netlist given to LVS differs.

## Fix

The netlist that the layout is matched against instantiates `dco_leg_m16`, `dco_leg_m4`, `dco_leg_m9` and
`dco_leg_m19`, copies of `dco_leg` with mult and m set to the group's multiplier on each device and the leaf's
capacitors left out. With it, `dco_stage` and `dco` match (commit caa1eb2, /work/runs/layout/stage and
/work/runs/layout/dco). A make target for the DCO's LVS netlist must write the legs this way.

## What is open

The extracted netlist keeps one line a finger or unit, 1,631 for the DCO, although the fingers and units of
each device share their nodes and merge into the schematic's 321 devices. The in-lock run, which holds three
rings, would carry them all unless the netlist that the benches simulate is merged first.
