# Logic: codes of the estimate settle while run is already high

## What failed

The phase-sync gate restarts the ring on the first reference edge at which it sees run high. For the ring to restart on edge 8, run has to be low from edge 6 to edge 7 and high from edge 7. The second half of the division settles between edges 7 and 8, so the new codes appear while run is already high and the ring is still stopped. A modulator that loads its word directly only while run is low never saw them, and neither would a bank latch that is transparent only while run is low. The ring would then restart on the codes of the first half, or on the old ones.

## Cause

run marks the stop request, not the stopped interval. The ring stays stopped for one more reference period after run rises.

## Fix

The sequencer keeps its own flag (hold) from the edge that drops run to the edge on which the ring restarts, and also during reset. While hold is high the modulator outputs follow the word combinationally and its ring-side state is cleared, so the first output after the restart is the word's integer part (checked bit by bit against a MASH model in the relock test). During the second half of the division the word is the estimator's output, so band, coarse and fine are at the bank before edge 8.

The bank latch must be transparent for as long as the ring is stopped (the phase-sync enable low), not for as long as run is low. This needs checking in the closed-loop deck.

hold clears the ring-side flops asynchronously and falls just after the restarting reference edge. The first sdm_clk edge comes at least two ring cycles after the restart (3.3 ns at 600 MHz), and that recovery margin must be checked by the flow.
