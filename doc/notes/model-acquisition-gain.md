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

The filter first ran its integral from the first detector sample, with Ki = Kp/8 below the acquisition gear
(the note "Loop filter gears and integral" has the change and its runs). That did not remove the delay of
the first correction, which was structural.

The fine loop now runs in the ring's domain, so a decision reaches the bank 4.5 to 7.5 ring cycles after its
feedback edge, and the first gear is 3 fine codes (0.3% of the period) with Ki = Kp/4 from the first sample
(see "Fine loop in the ring domain"). On the straight placeholder tables with the lockdet windows, every step
among N = 12, 18 and 24 now holds the flag from edge 11 with +0.5% and -0.5% at tt and ss.

## Still open

At ff (window 395.3 ps) four of the twelve relocks lose the window: 12 to 18 and 24 to 18 at +0.5% peak at
432 ps, and 18 to 12 and 24 to 12 at -0.5% peak at 468 ps. The flag set at edge 11 clears after four misses,
the sync at edge 17 recovers the loop, and the flag holds from edge 21. These cases stay listed misses in
tests/test_model.py. A residual of 0.5% is above the budget's 0.42%, inside which the budget sweep keeps
every case.
