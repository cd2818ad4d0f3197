# bbpd: single-ended data against a mid-rail reference

## What failed

The first detector fed the sense amplifier with the buffered fb on one input and a DC reference on the other.
With the reference from a self-biased pfet/nfet inverter (0.67 V at tt) the amplifier never resolved while fb was
low, because the reference side alone barely conducts. With two stacked nfet diodes (0.91 V at tt) it resolved,
but the bbpd bench at tt (schematic, no mismatch) found a threshold of +101 ps, and +118 ps after the input pair
and latch were made wider: fb could arrive 100 ps after the reference edge and still read early.

## Cause

A full-swing fb at 1.8 V draws far more current than the reference side at 0.9 V. When fb rises after the clock,
before the cross-coupled pair has committed, the fb side overtakes the half-made decision. A first differential try
(fb's first inverter as the complement) failed the same way: that complement was already falling at the clock edge,
both inputs were nearly off, and the latch stalled at 1.4 V on the losing side.

## Fix

Both inputs are now full swing and complementary (dat after two inverters, datb one inverter later), and a small
always-on nfet between the two input drains keeps a path to ground after the decision, so a late data change can't
undo it. The systematic offset left by the one-inverter lag of datb is trimmed with one unit inverter load on the
first data node. The bbpd bench (schematic, no mismatch) then gives -2.8 ps at tt, +3.1 ps at ss and -7.7 ps at ff.
