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

RESULTS

## Changes from the 0.18 µm original

The starting point is the two-cycle lock-in ADPLL of "A Two-Cycle Lock-In Time ADPLL Design Based on a Frequency
Estimation Algorithm" (Section II, the FEA, and Section III, the fast-lock scheme). Rislok keeps its equation for
the code, F = T·Rmin·(Rmax − 4N)/(4N·(Rmax − Rmin)), and changes the parts below.

CHANGES
