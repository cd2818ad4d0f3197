# Logic: fine loop moved into the ring's domain

## What failed

In the first loop the detector result of reference edge k was read by the logic on edge k+1, and the new
word then crossed two synchroniser edges, the modulator and the bank latch. A decision reached the bank about
two reference periods after its feedback edge. The design review of the first loop (L2) showed in the model
that a 0.5% residual leaves the 0.35 ns window at ff before any correction acts, and that the tracking limit
cycle at N = 12 is 26 to 29 ps. The lock flag had the same delay, so at N = 12 it was seen at edge 12, not 11
(L11), and a flag set before a stop read set through the restart because no miss is counted while sdm_clk
stops.

## Cause

Everything except the modulator ran on the reference, so each decision waited for the next reference edge
and then for a clock-domain crossing into the ring's sdm_clk.

## Fix

The strobe, the PI filter, the lock filter and the modulator now run on sdm_clk (ring / 4). The sequencer and
the estimator stay on the reference.

| ring cycles after the feedback edge | event |
|---|---|
| 0 | fb rises on falling p0 |
| 0.5 to 3.5 | first rising sdm_clk that sees fb high (no synchroniser, fb is stable for half a ring cycle around both sdm_clk edges) |
| 2.5 to 5.5 | strobe on the next falling sdm_clk: PI filter, lock filter and modulator update |
| 4.5 to 7.5 | the bank latch takes the new codes on rising sdm_clk |

Both outcomes of the next strobe are computed ahead and early selects one, so the registered word is ready
at the strobe. The modulator steps on every falling sdm_clk from the previous word and registers its level,
and the bank gets the registered integer part plus that level. That sum is a half-cycle path from falling to
rising sdm_clk, which the flow must constrain.

The ring side is cleared asynchronously by two registers of the sequencer. ring_clear rises at the start of a
sync or an estimate and stays high while cal_fail is set, and it holds the first gear, the lock filter and the
modulator cleared, with the bank on the direct word. ring_reload is high from edge 7 to edge 8 of an estimate
and clears the integral and the coarse offset, so the estimate's word goes in by direct load. Both fall on the
restarting reference edge, while the ring is still stopped. The integral is kept relative to the estimate's
word, which therefore never changes while the ring runs. Reset is the one release that can meet a running
ring, so the ring side also waits for a reset release synchronised to sdm_clk.

The divider holds fb high while run is low, so the first rising sdm_clk after a restart sees a rise that
belongs to no feedback edge. That first strobe is dropped, which is the first status after a restart. The
sequencer reads the lock flag and a sticky missed flag (a miss while the flag is low) through two-flop
synchronisers. A miss on the strobe after edge k therefore drops run at edge k+3, two reference periods later
than before.

The fine bank has six bits, and the fine word is 6.6 (mid-code 32). The coarse step in fine LSB (CF_RATIO,
Q2.6) is a stand-in until the cold start measures it. With a coarse step of 0.22% and a fine step of 0.1% of
the period it is 64 × 2.2 = 140.8, so the default is 141. The logic bench's plant uses the same two steps.

| parameter of rislok_ctrl | default | meaning |
|---|---|---|
| LOCK_K | 2 | in-window strobes in a row that set the flag |
| LOCK_L | 4 | misses in a row that clear it |
| KP_FIRST | 3 | first gear Kp in fine LSB (0.3% of the period), Ki = Kp/4 in every gear |
| ACQ_GEAR | 2 | floor of the halving before lock |
| TRACK_GEAR | 5 | floor once lock is flagged (Kp 3/32, Ki 3/128 fine LSB) |
| K_RATIO | 16384 | kL and kH stand-in, Q2.14 |
| CF_RATIO | 141 | coarse step in fine LSB, Q2.6 |

## Results

From `make -s logic-bench` (cocotb on Icarus and on Verilator, around the plant in tests/logic/plant.py):

| case | result |
|---|---|
| feedback edge to bank latch, every restart | 4.5 ring cycles with the prescaler placed for the earliest strobe, 7.5 for the latest |
| relock among N = 12, 18 and 24 from a filled band table, latest strobe at N = 12 and 24 | flag seen at edge 11 in all six steps, held to edge 40 |
| first decision after each restart | on the bank at the latch after its strobe, bit for bit against a MASH 1-1 and PI reference |
| flag with sdm_clk stopped, then a hit reported on the restarting edge | cleared at edge 0, first seen at edge 11 |
| failures, reset unknowns | 0 of 9 tests on each simulator, 0 unknown output bits |

Yosys (read_slang, synth, check) gives 8,189 generic cells with 384 flip-flops and no latch, against 7,622
cells before the change.
