# Logic: the estimate's word handed over on the restarting edge

## What failed

The word into the PI filter, which the bank follows directly while the ring side is held, had two sources.
During the second half of the division (edges 7 to 8) it came from the estimator, and afterwards from base
registers. On the restarting edge 8 the select fell and the base registers loaded the estimator's output. The
value was the same on both sides, but that edge also closes the bank latch as the ring starts, so in gates a
select that switches before the registers have loaded leaves the old coarse code in the bank for at least two
ring cycles, about 1.3 ns of phase at N = 12 (design review V16).

Taking the word straight from the estimator was not enough either, because the estimator's codes did not hold
after its division. The next product reloads the divisor and the slow flag, and the band's cf_ratio and bow
follow the replica band from edge 0 of the next estimate. In the new test below, on the logic before the fix,
the estimator's output went from (118, 2053) to (127, 2048) at edge 6 of a band-step estimate, with the ring
still running, and from (34, 2152) to (34, 2155) at edge 0 of a ratio step, one edge before the replica counts.
The base registers had hidden both.

## Cause

The word was handed over from one source to another on the edge at which the ring restarts, and the
estimator's codes were valid only until the next estimate began.

## Fix

fea now copies the divisor, the slow flag and the band's cf_ratio and bow on divide, together with the first
half's quotient and remainder, and the second half and both corrections use only these copies. Its codes
therefore change on the division edge alone. rislok_ctrl takes the word from the estimator from the first
division after reset on (the flag estimated). Before that the word is the presets, registered during reset, or
the cold start's codes while it runs. The base registers and their load on edge 8 are gone.

The word now changes only on a division edge (7, or 8 after a band step), while the ring is stopped. It holds
through syncs, through the replica counts and the product of the next estimate, through frozen and refused
estimates, and through park and wake. Nothing on its path moves on the restarting edge. This costs 55 flops
(divisor 33, bow 12, cf_ratio 8, slow flag 1, estimated 1).

Two moves at edge 0 remain, both while the ring runs with its side held and before the replica counts open at
edge 1. The bank loses the proportional step and the modulator level at every estimate, although the word
itself holds. At the first relock after a cold start the word goes from the cold start's codes to the
presets.

The path from the division registers through the second half, the bow correction and the fine offset into the
ring side must settle between the division and the first sdm_clk edge after the restart, one reference period
plus at least a ring cycle, as the word already had to from edge 7. It launches only on a division edge, with
the ring stopped and its side held, so the flow can treat it like the ring-side register copies.

## Results

The new cocotb test estimate_word_held_over_restart runs a cold start at N = 18, its relock, a relock at
-40 °C whose counts move from band 3 to band 2 (step 5 repeated, division at edge 8), and a ratio step to
N = 20. It samples the word, the estimator's output and the bank 1 ns before and just after every reference
edge, and it logs every change of the word and of band, coarse and fine, zero-width ones included. From each
division to the next, the word must equal the estimator's output and hold, and the band must hold. From the
division to the first sdm_clk edge after the restart nothing on that path may change, and the first latch
must take the word.

| logic | Icarus | Verilator |
|---|---|---|
| before (a0899bf) | fails: estimator leaves the word at edge 6 of the band step and at edge 0 of the ratio step | fails, the same |
| after | passes | passes |

The runs were `make -s -C tests/logic SIM=icarus COCOTB_TEST_FILTER=estimate_word_held_over_restart` and the
same with `SIM=verilator`, once on a copy with the logic of a0899bf and once on the new logic. Two more copies
were run on Icarus. One that raises estimated on edge 8 instead of edge 7 fails at the cold start's relock, on
the word and the bank across the restarting edge, on the first latch and on the change log. One with the new
select but the old fea fails at the same two edges as the old logic.

Zero-delay simulation cannot show the hazard on the restarting edge itself. Neither simulator logged a change
there on the old logic either. To check that nothing else moved, every output of rislok_ctrl and the word were
logged on each change over the whole logic bench (20 tests), with the logic before and after the fix. The
settled values are identical on both simulators (16,577 changes on Icarus, 16,564 on Verilator), and the
Verilator logs are identical change for change. On Icarus, 27 timestamps differ only in zero-width
intermediate values, all on division edges, where the registers load one after another. The recording copy of
the bench is not part of the bench.

`make -s logic-bench` gives failures = 0 and reset_unknowns = 0 before (19 tests) and after (20 tests), on
both simulators. `signoff sim signoff/rislok.toml logic --corner tt --out build/logic-run` meets the logic_bench
and logic_reset rows. The phase-sync case of V1 with the logic's word timing runs on transistors and has not
been run for this change.
