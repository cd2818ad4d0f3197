# Layout: legs with m on the subcircuit call

## What failed

A test cell of two nfets in series on one diffusion strip (W = 0.84 um, the middle node shared, drawn in Magic)
did not match a schematic that called a two-transistor stack of W = 0.42 um with `m=2`: `signoff extract`
reported 2 nfets in the layout and 4 in the schematic, and one more net in the schematic. The same layout
matched the schematic with each device at `m=2` and one shared middle node.

## Cause

ngspice takes `m` on an X line by multiplying every element inside the subcircuit, so the copies share their
inner nodes. signoff's LVS, like netgen, makes that many copies, each with inner nodes of its own. Series
devices on separate nodes are not merged, so the schematic holds more devices and nets than a drawing whose
parallel legs share their stack nodes, which is how the plan has the DCO drawn. `spice/dco.spice` calls
`dco_leg` with `m=4` to `m=19` in every stage.

## Fix

`layout/lvs_netlist.py` writes every instance with `m` other than 1 as its leaf's devices, with `m` (and
`mult`) multiplied and the inner nodes named INSTANCE_NODE, one set for each instance (`xleg0_2_n1`). Instances
without `m` stay subcircuit calls. A 12 ns transient of the ring from this netlist beside the ring from the
source, both without capacitors (tt, 1.8 V, band 0, code 0, run with ngspice on commit 710af8e), gave the same
period, 2.630 ns, so ngspice reads the two alike.
