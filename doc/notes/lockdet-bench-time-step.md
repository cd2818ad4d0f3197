# lockdet: window bench time step

## What failed

The window bench searched both edges with 11 steps each and four more runs at 30 ps either side of them, every run
6.3 ns at a 5 ps time step. At tt (schematic) that took 5.4 minutes of CPU, past the 3 minutes that the bench may
take a corner. A first shorter form at a 20 ps time step ran in 1.4 minutes but gave 515.6 ps against 502.9 ps.

## Cause

Each window edge is set by a chain of about twenty gates on one side against the bypass chain on the other, and
the timing error of a coarse step adds up along the chain. With the same search at tt, a 20 ps step widened the
window by 12.7 ps, a 10 ps step by 3.0 ps and tightening the truncation tolerance at 20 ps by 4.9 ps. All three
err on the side that helps the figure.

## Fix

The step stays at 5 ps and the work goes elsewhere. The bench drives one reference edge with fb up to 1 ns either
side of it, because the upper edge at tt came out the same within 0.1 ps with and without a clearing edge ahead. It
runs 3.95 ns and takes eight search steps on each edge (3.9 ps brackets, so the half-window is within 2 ps), and it
drops the four check runs. At tt it then gives 502.0 ps in 1.95 minutes of CPU, and at ss 658.2 ps, as before. A search that never sees both answers leaves tld_ps unprinted, which fails the row, instead of
reporting the end of the range.
