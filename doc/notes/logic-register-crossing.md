# Logic: register settings taken half-changed by the ring side

## What failed

K, L, the first-gear Kp and the tracking gear are register fields on clk_ref, and they went straight into the
lock filter and the PI filter, which run on sdm_clk (the ring divided by four). Nothing synchronised them. A write
while the ring runs changes up to three bits of a field, and a strobe that lands while they settle can take a
mix of the old and the new value. Kp is worst, because both precomputed PI words use it, so one bad strobe puts
a wrong step on the fine word and into the integral, which is kept through a sync. The logic bench had a case
that wrote all four while the loop ran and checked that they reached the filters at once, so it treated the
hazard as intended behaviour.

## Cause

The four fields were treated as static settings, but nothing stopped a write while the ring runs.

## Fix

The filters now read copies held in the register block. The copies follow the fields on clk_ref only while
ring_clear holds the ring side cleared, that is from the edge after a sync, an estimate or a park starts up
to and including the restarting edge, and also through the cold start and while the loop is frozen. No strobe
can come while the ring side is held, and the restart releases the hold with the copies already settled. A
write therefore reads back at once but takes effect at the next sync, relock or wake. A write taken on the
restarting edge itself waits for the following one. M is not part of this. It goes to the lock detector's
buffer chain and not to logic on sdm_clk.

| field | reset | reaches the ring side |
|---|---|---|
| K | 2 | at the next sync, relock or wake |
| L | 4 | at the next sync, relock or wake |
| first-gear Kp | 3 | at the next sync, relock or wake |
| tracking gear | 5 | at the next sync, relock or wake |

## Results

From `make -s logic-bench` (cocotb on Icarus and Verilator around tests/logic/plant.py):

| case | result |
|---|---|
| K 3, L 2, Kp 5, gear 3 written in lock at N = 16, then twelve statuses | flag held through three misses, Kp 3 at gear 5, copies at their reset values |
| the same after a sync | flag on the third hit, cleared by two misses, gears down to 3 with Kp 5 |
| K 7, L 1, Kp 4, gear 4 written in lock at N = 24, then 20 reference cycles | flag held, copies at their reset values, Kp 3 at gear 5 |
| the same after a relock to N = 23 | flag seen at edge 16, gears down to 4 with Kp 4 |

The benches on transistors run the logic with cal_bypass high, N = 24 and no register writes, so the copies
always equal the fields there. To check that nothing else moved, every output of rislok_ctrl was sampled every
50 ps over the N = 24 closed loop from a 2 ns phase error, followed by a lost window, a sync and an estimate
(3.86 µs, 74,801 samples). The records of the logic before and after the change are identical on Icarus and on
Verilator. The recording module is not part of the bench.

With the copies on the ring side, the range test of the register block only checks a copy after a refused
write while the loop is frozen and the ring side is held, which is the case in that test.
