# Logic: an extra period of loop latency in the modulator handover

## What failed

In the first closed-loop run of the logic bench (N = 24, preset codes, 2 ns starting error, cocotb on Icarus around the phase model of the bench), the first gear drove the phase from 0 to -0.37 ns before the sign change took effect. That is more than the 0.35 ns window at the ff corner, so the same start would lose the window there.

## Cause

The modulator's double buffer was loaded with the filter's registered word. A detector result sampled on edge k therefore reached the buffer on edge k+1 and the fine bank 2 to 3 sdm_clk cycles after that, about 1.6 reference periods in all, while the first gear moves the phase by up to 160 ps a period.

## Fix

pi_filter now also gives its next-state codes (coarse_next, fine_next), and the buffer takes those on the same edge that updates the filter. A decision now reaches the bank within one handover (about 0.6 of a period at N = 24). In the same bench run the swing after the first gear fell to -0.24 ns and lock was flagged on cycle 6. The coarse code goes through the same buffer, so that a re-centring swap changes both codes on the same sdm_clk edge.
