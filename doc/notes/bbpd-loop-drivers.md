# bbpd: offset bench on the loop's own input drivers

## What differed

The offset bench drove ref_m and fb from two identical two-inverter drivers, each net loaded with one unit
inverter and 10 fF. In the loop the two nets are driven alike but loaded differently. Both come out of a div_dffsr
and two div_inv (m = 2, then m = 4): ref_m from the matched reference copy (refmatch) and fb from the divider's
output flop. What hangs on them in rislok_periphery and the blocks' own files is:

| net | driver | loads |
|---|---|---|
| ref_m | refmatch output flop, clocked by the copy's own p0 tap | detector clock input, lock detector input buffer, the copy's clear delay (ref_dly), 6 fF wire |
| fb | divider output flop, clocked by the p0 tap with six other clock pins | detector data input, lock detector input buffer, a dummy div_inv matching ref_dly, 8 fF wire |

The wire estimate on fb is 2 fF larger, so its edge is about 9 ps slower than ref_m's (10 to 90%). The loop
bench's loaded fit deck shows the same at tt, with fb rising in 84 ps and ref_m in 74 ps.

## Change

The bench now builds both nets from the loop's cells:

- ref_m: a 50 Ω source into refbuf (15 fF on clk_ref) and refmatch at the preset codes of N = 24 (band 4,
  coarse 38, fine 32), with 6 fF on ref_m.
- fb: a p0 clock at the ring period of N = 24 (1.667 ns, 300 ps edges, close to the ring's own p0) through
  div_tap, 8 fF and six div_inv on ck, then div_dffsr, div_inv m = 2 and div_inv m = 4, with the dummy div_inv and
  8 fF on fb. p0 falls once a period before the decision edge and fi falls between the two.
- Each net carries the detector and a lock detector input buffer with that buffer's fanout inside lockdet (two
  ld_buf and four ld_nand2). The whole lock detector made a run five times slower.

The figure keeps its meaning. It is the skew between the rising ref_m and fb at mid-supply on the detector's
input nets, which is where the loop bench reads its phase error, at the point where the decision flips. The
latencies of the two paths stay out of it because the matched restart path has its own line in the
architecture's budget for static phase error. A first run places the decision edge of p0 where the two paths
meet. Ten bisection steps then search 150 ps either side of that point (0.29 ps brackets). The sources are
moved with `alter` rather than `alterparam`, because a reset re-expands the netlist, which costs 1.45 s a run
at this size. The deck also asks ngspice for one thread, where the old deck ran on its default of two.

The detector must start as it does in the loop, just after a decision. We found that a sense amplifier left at
its operating point reads about 1.7 ps later than one that has decided. Its tail node sits at 1.44 V at the
operating point, but only recharges to 1.1 to 1.2 V in the 12 ns after a decision (tt). The old bench handled
this with a first reference edge 2.5 ns ahead. Here that would cost a second pass through refmatch, whose
self-timed clear lets a second edge through only about 6 ns after the first (tt). So the deck holds ref_m high
through the operating point with the sense amplifier resolved late, and each run starts as ref_m falls. The
copy frees its start flop 2.9 ns later at ss, so the reference edge comes at 3.5 ns. At tt the starts compare
as follows:

| start of the run | offset (ps) |
|---|---|
| detector at its operating point | -2.78 |
| ref_m held high through the operating point (the bench) | -4.52 |
| a real first decision 8 ns ahead | -4.54 |
| a real first decision 16 ns ahead | -4.18 |

These checks, and the other variants below, ran ngspice directly on the corner's models outside signoff,
where the bench's nominal figures agree with signoff's within 0.005 ps. p0 edges of 100 instead of 300 ps
moved the tt figure by 0.28 ps, which is within one bracket. On an earlier version of the deck, maximum steps
of 2, 3, 5, 10 and 20 ps gave -2.80, -2.79, -2.77, -2.31 and -2.96 ps, so the step stays at 5 ps.

## Runs

From `signoff sim signoff/rislok.toml bbpd --corner C --samples 0 -j 1` (schematic, no mismatch), two corners
side by side, with the figures of the identical-driver bench:

| corner | offset before (ps) | offset now (ps) | fb rise (ps) | ref_m rise (ps) | cpu_min |
|---|---|---|---|---|---|
| tt | -2.8 | -4.52 | 79.6 | 70.7 | 0.57 |
| ss | +2.8 | +1.34 | 97.0 | 86.7 | 0.61 |
| ff | -7.8 | -8.74 | 69.3 | 61.1 | 0.65 |

fb rises within 2 to 5 ps of the loop's fit decks (84, 99 and 72 ps). The extra 2 fF on fb do most of the
shift. With 6 fF on fb, as on ref_m, fb rises in 72.0 ps at tt and 88.6 ps at ss and the offset reads -2.19
and +3.95 ps. The 2 fF thus move the threshold by -2.3 and -2.6 ps, and the loop's drivers and other loads
move it back by +0.6 and +1.2 ps against the identical-driver bench.

The mismatch run (`--corner tt --samples 30`, the phase_offset row) gives a mean of -5.51 ps and a sigma of 7.67
ps, so -28.5 / +17.5 ps at three sigma (samples from -25.3 to +12.5 ps). The row's limit is ±40 ps. The
identical-driver bench gave -22.1 / +11.8 ps with the same seed numbers, a sigma of 5.65 ps. With two other draws
(`--seed 2` and `3`) it gave sigmas of 7.62 and 7.02 ps, so the wider spread lies within what 30 samples
scatter. A sample took 0.53 to 0.75 cpu minutes.

## The late hold at ss

After lock the settling runs at ss hold 10 to 30 ps late for several cycles (the loop note on model and
settling-run agreement). The loop's own drivers do not explain this. They put the transistor detector at +1.3 ps
at ss, which is even closer to zero than before.

The settling run does not see that edge, though. Its fb comes from the behavioural divider as an ideal tanh edge
with the fit deck's rise time. We put the same edge in place of the divider's output stage in this bench (99 ps
at ss, 84 ps at tt). The threshold then reads +6.6 ps at ss and -0.7 ps at tt, 5.2 and 3.8 ps later than
with the transistor edge. So about 5 ps of the late hold at ss come from the behavioural fb edge, but the bulk
of it is not explained by the detector. A behavioural divider that drives fb through the two transistor output
inverters would give the settling run the real edge.
