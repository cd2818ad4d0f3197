# Rislok datasheet

Rislok is a forwarded-clock ADPLL for the transmit side of a chiplet die-to-die lane on SKY130 at 1.8 V. It takes
a 25 MHz reference and a ratio N of 12 to 24 and drives a 300 to 600 MHz clock into 500 fF. After a wake or a
ratio change the loop does not search for frequency. Two replica rings, powered only for the estimate, measure the
period at the ends of the coarse range at the present supply and temperature. The logic then computes the coarse
code for the new ratio by the frequency estimation algorithm (FEA), a phase-sync gate restarts the main ring on a
reference edge, and a bang-bang PI loop on the fine bank holds phase.

Every figure below names its run: the bench, the corner, and whether it comes from transistors (schematic with
junction areas and estimated wire loads), from a behavioural stand-in or from the Python model. No block has been
drawn yet, so no figure comes from an extracted layout. Corners are tt (1.8 V, 25 C), ss (1.71 V, 125 C) and ff
(1.89 V, -40 C).

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ref_in | in | 25 MHz reference |
| clk_out | out | forwarded clock into 500 fF (inverse of the ring's p0) |
| band[2:0], coarse[6:0], fine[4:0] | in (from the logic) | DCO codes, latched together on sdm_clk |
| rep_en, rep_band[2:0] | in | replica supply and band; replica L at coarse 127, replica H at 0 |
| run | in | phase-sync request: low stops the ring after a whole phase, high restarts it on the next reference edge |
| n[4:0], m[3:0] | in | ratio N and lock-detector buffer count M |
| early, in_window | out | detector results, valid after each reference edge |
| clk_ref, sdm_clk | out | buffered reference for the logic, ring/4 for the modulator |
| cnt_*[9:0], ph_*[4:0] | out | count and captured phase of the main ring and both replicas |

## Operation

A relock takes the schedule below, counted in reference edges from the ratio change.

| edge | action |
|---|---|
| 0 | new N registered, band read, replicas powered |
| 1 to 5 | replica counts over four reference periods, in tenths of a ring cycle |
| 6 | merge, ratio correction and product registered; replicas off; run low |
| 7 to 8 | division in two halves; codes at the banks while the ring is stopped |
| 8 | F registered, ring and divider restart on the reference edge |
| 11 | lock flag with K = 2 in-window edges |

The count of each ring combines a free-running 10-bit counter with the five ring phases captured on the reference
edge. The captured ph0 selects whether the count is read on the next rising or falling ring edge, whichever lies at
least half a ring period from the reference edge, so count and phase always describe one instant. Each capture
code decodes to a position in tenths of a cycle (ph1 and ph3 inverted, then a count of ones), and a four-period
window resolves 1/(40N) of the period.

After the restart the PI filter starts proportional with 2 fine LSB and the integral on from the first sample. Kp
halves at every sign change of the detector. Once lock is flagged the gears go on down to the tracking gains
(Kp = 1/16 and Ki = 1/256 fine LSB), which is the shift to a lower gain. A miss without lock re-syncs the ring with
the integral kept, and a second miss starts a new estimate.

## Results

Figures from `signoff sim signoff/rislok.toml BENCH --corner C` on the schematic unless a row says otherwise.
Mismatch figures are the mean plus and minus three sigma of 30 fixed-seed samples at tt.

| figure | bench | tt | ss | ff | limit |
|---|---|---|---|---|---|
| lowest frequency (MHz, band 0, code 127) | dco | 214.8 | 157.0 | 278.6 | at most 300 |
| highest frequency (MHz, band 7, code 0) | dco | 910.7 | 664.9 | 1211.6 | at least 600 |
| smallest band overlap (%) | dco | 10.4 | 8.7 | 13.9 | at least 3 |
| largest coarse step (% of period) | dco | 0.314 | 0.300 | 0.348 | plan: 0.35 |
| period INL in a band, after a bow fit at 0, T/2, T (%) | dco | 0.06 | 0.09 | 0.03 | plan: 0.1 |
| merged count error (tenths) | counter | 1 | 1 | 1 | at most 1 |
| FEA code alone, worst over N = 12 to 24 (%) | fea | -0.24 to +0.36 | -0.06 to +0.57 | see below | within ±1 |
| detector static phase error (ps) | bbpd | -2.8 | +3.1 | -7.7 | within ±40 |
| detector static phase error, 30 samples (ps) | bbpd | -22.0 / +11.9 | | | within ±40 |
| lock window at M = 8 (ps) | lockdet | 502.9 | 658.2 | 395.3 | own row: at least 350 |
| output duty cycle at 600 MHz into 500 fF (%) | duty | 50.0 | 49.7 | 50.6 | 46 to 54 |
| output duty cycle, 30 samples (%) | duty | 47.8 / 52.3 | | | 46 to 54 |
| narrowest pulse at stop and restart (% of half period) | phasesync | 97.6 | 97.2 | 94.8 | own row: at least 80 |
| first feedback edge after restart against the matched reference (ps) | phasesync | -7.4 | +9.3 | +4.6 | own row: within ±50 |
| supply power, ring at 597 MHz, replicas off, 500 fF load (mW) | power | 7.63 | | | at most 20 (tt) |
| logic bench failures, Icarus and Verilator | logic | 0 of 16 | | | 0 |
| unknown output bits after reset (Icarus) | logic | 0 | | | 0 |

Two crossings of the specification's ranges were run once on the dco bench outside CI. At ss and -40 C the DCO
covers 164.5 to 654.4 MHz with a smallest overlap of 5.2%, and at ff, 1.71 V and 125 C it covers 226.3 to
1032.3 MHz with 13.5%. The other blocks have not been run at the crossings yet.

The fea bench takes about 24 minutes alone at tt. At ss it gave -0.06 to +0.57% over the 13 ratios. At ff the
first run stopped on the bench's check that both decks hold the same ring (doc/notes/fea-deck-match.md), and the
run after the fix timed out in a whole sign-off beside the other benches, so the ff figure is not measured yet.

The restart skew holds at the code that the reference copy mirrors (band 4, coarse 64). At tt it measured +105 ps at 342 MHz and -66 ps at 898 MHz in a trimmed copy of the
phasesync bench, so the copy must follow the DCO code before the whole range is inside ±50 ps.

The fine bank reaches ±1.73% at the slow end of band 7 at tt (from fine codes 0, 16 and 31 in a copy of the dco
deck), short of the ±2.5% that the plan asks for. Its step is 0.12 to 0.20% of the period.

## Closed loop

The loop bench (`benches/loop.py`) first takes the FEA preset on transistors. It runs the loaded main ring at
codes 0 and 127 and both replicas with their counters in the band for N = 24, merges the counts by the tenths
rule and computes F with the logic's arithmetic. It then runs the 40-cycle settling run from a 2 ns error and ten
in-lock cycles on transistors.

The closed loop is not signed off yet, because the bench does not finish in time. A five-cycle run of the whole
transistor macro with the logic through d_cosim at tt was stopped unfinished after 2 h 37 min of CPU, far beyond
the 30 minutes a corner that the full form allows, so the bench takes the two-run form. Even so, the preset steps
take about 30 minutes at tt and the settling run with the behavioural ring 33 more, so every lock row stays
open. `doc/notes/loop-runtime.md` gives the time of each step and why the decks are slow. Speeding up the decks (fewer devices in the in-lock run, the replicas only in the preset
step, a coarser step outside the edges) is the next piece of work.


## Changes from the 0.18 µm original

The starting point is the two-cycle lock-in ADPLL of "A Two-Cycle Lock-In Time ADPLL Design Based on a Frequency
Estimation Algorithm" (Section II, the FEA, and Section III, the fast-lock scheme). Rislok keeps its equation for
the code, F = T·Rmin·(Rmax − 4N)/(4N·(Rmax − Rmin)), and changes the parts below.

| change | cause | measured effect |
|---|---|---|
| Counts over four reference periods, resolved to a tenth of a ring cycle by capturing the five ring phases | The original counts whole cycles in one reference period, which reaches 1% only for N of 45 or more at 8 MHz or less (its Section II-B). At N = 12 and 25 MHz one cycle is 8 to 11% of a one-period count. | The counter merges count and phase to within one tenth at tt, ss and ff (counter bench), a resolution of 1/(40N) of the four-period window. The FEA code alone lands within -0.24 to +0.36% of N·fref for every N from 12 to 24 at tt (fea bench, transistors). |
| Division over two reference periods | A 40 ns period at the slow corner is too short for the merge, ratio correction, product and division in one step, so the original's one-period update does not carry over. | F is registered at edge 8 and the lock flag at edge 11 in every one of the six ratio steps of the cocotb relock test, when the band is known (Icarus and Verilator). Timing closure of the logic has not been run yet. |
| Band table | One coarse range cannot cover 300 to 600 MHz over the corners with a step of 0.35% of the period, so the ring has eight drive bands and each ratio needs its band. | The cold-start table is not built yet. A band search stands in, and the cost of a missing entry was measured in the cocotb relock test: a step from 24 to 12 locks at cycle 29 when the band must be searched, and at cycle 11 when it is known. |
| Gain shift at lock | The bang-bang loop needs large gains to take up the residual of the estimate and small gains to keep the dither low while tracking. | After the flag the gears go on down to Kp = 1/16 and Ki = 1/256 fine LSB. Its effect on jitter has not been measured yet, because the jitter bench is not built. |
