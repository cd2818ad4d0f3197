# Logic: relocks back and forth between two bands

## What failed

We drove the logic bench's plant to N = 23 (575 MHz) in a gap between bands 3 and 4. Band 4 of the plant ran 7%
faster than the stand-in band ratio of 1.25 says, so the estimator's counts moved from one band to the other gave
a code that was wrong by that much. The loop locked in band 3 at coarse 0, and then the ring slowed by 1.5% over
300 reference cycles. The coarse-end rule stepped to band 4, whose estimate found 575 MHz below its range and
moved the counts back to band 3. That code was 5% slow, the window was lost twice, the estimate in band 3 found
575 MHz above its range and moved the counts to band 4, and so on. The logic ran 43 estimates in the 1,000
reference cycles after the first lock, alternating between the two bands, with cal_fail never raised
(band_step_into_a_gap on Icarus, on the logic before the fix). Entered by a lost window instead (the ring
started 5.6% slow in band 3), it ran 16 estimates in 300 cycles.

## Cause

The estimator may step the band once in each direction within one estimate, but nothing remembered a band step
from one estimate to the next. A step out of a band, by the coarse-end rule or by an estimate, followed by an
estimate that steps back, could repeat for as long as the two bands disagree. With band ratios from a cold
start we expect the estimate back into the old band to find the target outside it and to freeze the loop, so
it should take ratios that are off by more than the fine reach beyond the coarse end (24 fine steps, 2.4% on
the plant) to set it off. That case was not run. The stand-ins used with cal_bypass high are such ratios.

## Fix

The sequencer keeps the band it last stepped out of, whether the step came from the coarse-end rule or from an
estimate. The record is dropped when the flag is seen in tracking and at a new ratio or a wake. An estimate that
would enter that band (the coarse-end step itself, or the estimator's move) raises cal_fail and freezes the loop
as an estimate that finds no band does, until the next ratio. At that point both bands have failed this
ratio, so going back could only repeat the two relocks. A step back after the flag was seen is normal tracking
of drift and is still taken, as the temperature ramp case shows.

## Results

From `make -s logic-bench` (cocotb on Icarus and Verilator):

| case | result |
|---|---|
| coarse-end step into the gap (band_step_into_a_gap) | one estimate at the step, cal_fail, loop frozen in band 3 for the rest of 1,000 cycles, then N = 22 locks at edge 11 in band 3 |
| lost window into the gap (estimate_back_into_band_left) | an estimate in band 3 moved to band 4, then one in band 4, cal_fail, frozen in band 4 to cycle 300 |
| temperature ramp from -40 to 125 C at N = 18 | counts moved from band 3 to 2 at -40 C, coarse-end step from 2 to 3 on the way up, no cal_fail |
