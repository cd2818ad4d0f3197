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

Not settled yet. On the model we tried starting the integral from the first sample with Ki = Kp/4, Kp/2 and
Kp/8; none of them brought every step to 12 cycles at every corner. A first gear above the largest residual
(3 fine LSB or more), or a first correction applied from the sign of the first detector result without the
toggle handover, are the next options to try on the model once the DCO table of each corner is measured.
