# Acquisition after a relock with a 0.5% residual

## What failed

The model test that relocks with a frequency residual of +0.5% or -0.5% after the estimate (every step among
N = 12, 18 and 24, at each corner's lock window) does not reach a held lock flag within 12 cycles. It stays in
tests/test_model.py as a listed miss. The runs used the model's placeholder DCO table, so the cycle counts are
not results, but the mechanism below depends only on the residual, the first gear and the loop delay.

## Cause

Two things combine.

The first gear of the PI filter is proportional only, 2 fine LSB, which is 0.3 to 0.4% of the period. With a
residual of 0.5% the proportional step cannot reverse the drift, so the detector never changes sign and the
integral, which starts at the first sign change, never moves. The phase walks out of the window, the sequencer
re-syncs with the integral kept, which restores the same frequency, and the cycle repeats until the second
loss starts a new estimate with the same result.

The correction also arrives late. The detector result of edge k is read by the logic at edge k+1, and the new
word reaches the bank latch four sdm_clk edges after that (two synchroniser edges, the modulator and the
latch). The feedback edge therefore moves by the full residual for about two reference periods after the
restart, and the error at edge 10 is close to 2 x residual x 40 ns: 400 ps for 0.5%. That is outside the
0.35 ns window expected at ff, so the flag cannot be set at edge 11 there for a residual above about 0.44%.

## Fix

The filter now runs its integral from the first detector sample, with Ki = Kp/8 below the acquisition gear
(the note "Loop filter gears and integral" has the change and its runs). The delay of the first correction is
structural and stays, so a 0.5% residual still loses the window at ff, and the model test stays a listed miss
until the relock is shown on the DCO tables measured at each corner.
