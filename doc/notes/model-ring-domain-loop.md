# Fine loop in the ring domain

## What failed

In the first loop the detector result of edge k was read by the logic at edge k+1 and then crossed two
synchroniser edges, the modulator and the bank latch, so a correction reached the bank about two reference
periods after its feedback edge. In the model a 0.5% residual left the 0.35 ns window at ff before any
correction acted, and at N = 12 the tracking limit cycle was 26 to 29 ps (see "Settling band at N = 12 with
tracking gains"). The 5-bit fine bank also had a step of 0.16 to 0.2% of the period, and one such step held
for one sdm_clk sample is about ±21 to ±27 ps of wander at N = 12.

## Cause

Both came from the structure: the fine loop lived on clk_ref while the bank lives on the ring, and the fine
step was too coarse for a modulator clocked at f/4.

## Fix

The model now follows the ring-domain loop. fb is sampled on rising sdm_clk, and the strobe is the next
falling sdm_clk edge, 2.5 to 5.5 ring cycles after the feedback edge. On the strobe the lock filter and the
PI filter update. The modulator (MASH 1-1) steps on every falling edge from the word it held before, and the
bank latch takes the integer part of the word plus the registered modulator output on the next rising edge.
A decision therefore reaches the bank 4.5 to 7.5 ring cycles after its feedback edge. The ring is stepped in
half ring cycles, so the sdm_clk edges sit half a cycle off the feedback edges, and the prescaler phase at a
restart sets which of the four delays a ratio that is a multiple of four gets.

For sweeps the latency can also be fixed (`LogicSettings.latency`, in ring cycles). The strobe then comes at
latency - 2 and the bank takes the decision at latency, whatever the sdm_clk phase.

The fine bank has six bits (mid-code 32, top 63) and the fine word is 6.6. The placeholder tables put the
fine step at 0.1% of each band's mid-code period, which is 0.091 to 0.111% at the targets of N = 12 to 24.

## Results (model, placeholder periods with the lockdet windows)

The relock from the restart at edge 8 was swept over N = 12 to 24, residuals of -0.42 to +0.42% in nine
steps, restart skews of -50 to +50 ps in five steps and fixed latencies of 4 to 7.5 ring cycles in half
cycles, at the lock windows of the lockdet bench (schematic, M = 8). Every case kept the window and held the
flag from edge 11 (`python3 -m model.rislok_model`, 4,680 cases a corner).

| corner | window (ps) | worst peak, latency 4 to 7 (ps) | worst peak, latency 4 to 7.5 (ps) | cases that lose the window |
|---|---|---|---|---|
| tt | 502.9 | 340 (N = 13) | 347 (N = 13) | 0 |
| ss | 658.2 | 350 (N = 12) | 352 (N = 12) | 0 |
| ff | 395.3 | 358 (N = 14) | 361 (N = 12) | 0 |

Every worst case has a residual of -0.42% and a skew of -50 ps. The peak is up to about 30 ps above the
329 ps of the plan's sign-only model, and that is the modulator's quantisation: the bank takes the new
integer part with a modulator output that was computed from the previous word, so the first corrections
carry up to two fine codes of error for a sample or two. With an unquantised bank the ss case at N = 12 and
latency 7 peaks at 318 ps instead of 350 ps. At some targets the fine step is only 0.09% of the period, so the
first gear of three fine codes is 0.27% rather than 0.3%. Note that the structure's latest bank latch (7.5
ring cycles) is half a cycle past the seven of the budget.

At the tracking gear (Kp = 3/32 and Ki = 3/128 fine code) the figures below are from `tracking_figures` on
the placeholder tables. The limit cycle is the peak error at the detector with an unquantised bank, worst
over the four sdm_clk phases; the wander is half the peak-to-peak phase of the feedback edge about its mean
rate with the filter held, worst over the 64 fractions of the word.

| corner | limit cycle N = 12 (ps) | limit cycle N = 24 (ps) | wander N = 12 (ps) | wander N = 24 (ps) |
|---|---|---|---|---|
| tt | 8.0 | 4.5 | 12.6 | 5.3 |
| ss | 7.4 | 4.6 | 12.5 | 5.3 |
| ff | 6.5 | 4.8 | 11.2 | 5.8 |

## Still open

The wander at N = 12 is over the budget's ±11 ps on every placeholder table, because the fine step there is
0.097 to 0.11% of the period. It stays a listed miss in tests/test_model.py until the figure is taken on the
period lines that the loop bench fits at each corner. A step near 0.09% at the fast end of the N = 12 band
would meet it.
