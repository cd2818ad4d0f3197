# Logic: the cold start's first read took the code change with it

## What failed

The first cold start on the logic bench (Icarus, cold start against model/calibration.py) matched the reference
bit for bit but not the plant. On a plant with replicas 2% slow and 3% fast and a coarse step of 2.2 fine steps,
band 0 gave kH = 0.9656 instead of 0.97, and every band gave a coarse/fine step ratio of 142 to 143 in Q2.6
against 140.8. The count at coarse 0 was 0.1 to 0.5% low in every band.

## Cause

Each window's codes were set on one reference edge and its first read was the ring position at that same edge.
The first of the 64 periods therefore began on the old codes, which reach the ring through the bank latch on the
next rising sdm_clk. The window was short by up to 3.4 ring cycles (82 tenths in its first period against 116 in
the others). The step ratio rests on the difference of two windows that differ by only 3%, so it took the error
about ten times over.

The plant made it worse for the replicas: it created a replica's counter on the step after rep_en rose, so the
read at the edge that powered it up still showed the previous state.

## Fix

The ring now runs a whole period on the new codes before the first read, which is the position at the edge after
the code change. The window's 64th period ends on the edge that sets the next window's codes, and its count is
stored one edge later, as the first read of the next window. Windows stay 65 edges long and the cold start grows
by one edge, to 2,228 reference cycles. The plant creates a replica's counter on the step that first sees rep_en.
After the fix kL, kH and the step ratio agree with the plant within 0.2% and 0.1 fine step in every band.
