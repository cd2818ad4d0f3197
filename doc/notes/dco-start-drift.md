# DCO period drifts for several cycles after a start

## What we saw

A copy of the dco bench deck that printed ten rising edges of p0 after the enable (tt, band 0, coarse 0,
fine 32, fine unit at L 0.27 µm, schematic) gave a first period of 3.556 ns and a ninth of 3.536 ns, still
falling slowly, about 0.6% in all. At band 7, coarse 127 the periods stayed within 0.02% from the first one.

## Cause

A bank unit that is switched off leaves its channel node floating. The node starts at its DC level, and
each swing of the ring node pumps charge into it through its junction until it settles at a new level, which
takes several cycles. At coarse code 0 all 127 units of each stage float, at code 127 none does, so the drift
is largest at the fast end of each band.

## What we kept

The dco bench measures the period between the first two rising edges to stay within its time budget, so
its code 0 points read up to about 0.5% slow. That errs on the safe side for every locked figure: fmax and
the overlap (top of the lower band at code 0) read low, and fmin (code 127) has no drift. In the fine
figures the fine-0 run has more floating units than the fine-63 run. Scaled from the coarse drift by the
count of floating units, that shortens the measured fine span at coarse 0 by about 0.1% of the period, about
2% of the span (an estimate, not a run). A restart by the phase sync stops the ring for about one reference
period, which the floating nodes should hold through, so in the loop the drift should only follow a code
change that turns units off. That has not been simulated.
