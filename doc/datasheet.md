# Rislok datasheet

Rislok is a forwarded-clock ADPLL for the transmit side of a chiplet die-to-die lane on SKY130 at 1.8 V. It takes
a 25 MHz reference and a ratio N of 12 to 24 and drives a 300 to 600 MHz clock into 500 fF. After a wake or a
ratio change the loop does not search for frequency. Two replica rings, powered only for the estimate, measure the
period at the ends of the coarse range at the present supply and temperature. The logic then computes the coarse
code for the new ratio by the frequency estimation algorithm (FEA), a phase-sync gate restarts the main ring on a
reference edge, and a bang-bang PI loop on the fine bank holds phase.

Every figure below names its run: the bench, the corner, and whether it comes from transistors (schematic with
junction areas and estimated wire loads), from an extracted layout, from a behavioural stand-in or from the
Python model. The main DCO is the one block drawn so far; its range figures are given on the extracted layout
as well, and every other block is on its schematic. Corners are tt (1.8 V, 25 C), ss (1.71 V, 125 C) and ff
(1.89 V, -40 C).

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ref_in | in | 25 MHz reference |
| clk_out | out | forwarded clock into 500 fF (inverse of the ring's p0) |
| band[2:0], coarse[6:0], fine[5:0] | in (from the logic) | DCO codes, coarse and fine latched together on sdm_clk; the latch is open while the phase sync holds the ring stopped |
| rep_en, rep_band[2:0] | in | replica supply and band; replica L at coarse 127, replica H at 0 |
| run | in | phase-sync request, driven on the falling reference edge: low stops the ring after a whole phase, high restarts it on the next rising reference edge |
| n[4:0] | in | ratio N for the divider. The logic has no output for it, so it carries the value written to register 0 from the reference edge that takes the write, and returns to the previous ratio when that write raises cal_fail. A ratio written while the status state reads 1 (relocking) is entered by the logic only on its first edge back in tracking, so write N in tracking, parked or calibrating |
| m[3:0] | in | lock-detector buffer count M, from the logic's lock_m |
| early, in_window, in_near | out | detector results, valid after each reference edge |
| fb | out | divider output, sampled by the logic on sdm_clk to place its strobe |
| clk_ref, sdm_clk | out | buffered reference for the logic, ring/4 for the modulator |
| cnt_*[9:0], ph_*[4:0] | out | count and captured phase of the main ring and both replicas |

## Registers

The register port runs on clk_ref: a write (reg_we, reg_addr[2:0], reg_wdata[7:0]) is taken on a rising edge,
and reg_rdata shows the addressed register one edge after the address. A write outside a field's range is
refused, the field keeps its value and reg_error is set until a write of 1 to bit 2 of the status register.

| address | field | range | reset | acts |
|---|---|---|---|---|
| 0 | N, the ratio | 12 to 24 | 24 | at once: a new N starts a relock |
| 1 | M, lock-detector buffers (lock_m); the near window takes M / 4, rounded down | 1 to 15 | 8 | at once |
| 2 | K, in-window edges to set the flag | 1 to 7 | 2 | at the next sync, relock or wake |
| 3 | L, misses to clear the flag | 1 to 7 | 4 | at the next sync, relock or wake |
| 4 | first-gear Kp, fine LSB | 1 to 7 | 3 | at the next sync, relock or wake |
| 5 | tracking gear (Kp halvings at lock) | 1 to 7 | 5 | at the next sync, relock or wake |
| 6 | park | 0 or 1 | 0 | at once |
| 7 | status: lock (bit 0), cal_fail (1), reg_error (2), band (5:3), state (7:6) | read only | | |

K, L and the gains reach the filters on the ring's clock through copies that are loaded only while the ring
side is held, so a write while the loop runs takes effect at the next sync, relock or wake. The state field
reads 0 tracking, 1 relocking, 2 calibrating and 3 parked.

## Operation

A relock takes the schedule below, counted in reference edges from the ratio change.

| edge | action |
|---|---|
| 0 | new N registered, band read, replicas powered |
| 1 to 5 | replica counts over four reference periods, in tenths of a ring cycle |
| 6 | merge, ratio correction and product registered; replicas off; run low |
| 7 | first half of the division registered; from here the estimator's output is the logic's word |
| 7 to 8 | second half settles; the bank latch is open while the ring is stopped, so the codes reach the banks |
| 8 | ring and divider restart on the reference edge; nothing on the word's path switches on this edge |
| 11 | lock flag with K = 2 in-window edges |

The count of each ring combines a free-running 10-bit counter with the five ring phases captured on the reference
edge. The captured ph0 selects whether the count is read on the next rising or falling ring edge, whichever lies at
least half a ring period from the reference edge, so count and phase always describe one instant. Each capture
code decodes to a position in tenths of a cycle (ph1 and ph3 inverted, then a count of ones), and a four-period
window resolves 1/(40N) of the period.

The fine loop runs in the ring's domain. The logic samples fb on the rising edge of sdm_clk (ring / 4), which
is safe without a synchroniser because the divider's flops switch on the falling edge of p0 and the prescaler on
the rising one. The falling sdm_clk edge after the first one that sees fb high is the strobe, 2.5 to 5.5 ring
cycles after the feedback edge, when the detector and the lock detector have long decided. On the strobe the PI
filter takes early and in_near (both of its next words are computed ahead), and the lock filter takes in_window. The MASH
1-1 modulator steps on every falling sdm_clk with its output registered, and the bank latch takes the integer
part plus that output on the next rising edge. A decision therefore reaches the bank 4.5 to 7.5 ring cycles
after its feedback edge, within the same reference period even at N = 12.

After a restart the filter starts at its first gear, Kp = 3 fine LSB (about 0.3% of the period) and Ki = Kp/4,
with the integral running from the first sample. Before lock the first gear holds. Once the flag is set, both
gains halve at each sign change of early down to the tracking gear, Kp = 3/32 and Ki = 3/128 fine LSB, which is
the shift to a lower gain. The flag itself never changes the gains. The lock detector has a second window,
the near window, a quarter of the lock window wide (M / 4 buffers, rounded down). An edge outside it sets the
second gear (Kp = 3/4 and Ki = 3/16 fine LSB) at once if the gear was lower, and only sign changes take it
back to the tracking gear. A frequency step of one fine LSB (about 0.13%, or the ring's move on 2 to 3 mV of supply) is taken up
inside half the lock window, while the limit cycle and the modulator's wander stay inside the near window and
leave the tracking gear alone. With M below 4 the near window closes and the second gear holds in lock. The lock filter's flag is the logic's output
directly, it clears while run is low, and the first status after a restart is ignored. A miss without lock
re-syncs the ring with the integral kept, and a second miss starts a new estimate.

After reset the logic calibrates the rings once. For each band it counts the main ring at coarse 0, 64 and 127
with the fine bank at mid-code, and at coarse 64 with fine 0, and both replicas, each over 64 reference periods.
From these counts it keeps kL and kH, the coarse/fine step ratio, the mid-code bow and the period ratios
between adjacent bands, and it fills the band table with the band in which 40N sits deepest for each N. A ratio
that no band holds raises cal_fail and is never entered: the loop stays on the old ratio while register 0 reads
back the refused one. The cold start takes 2,228 reference cycles (89 us). A strap input, cal_bypass, skips it
and starts from preset codes; the transistor loop benches use that path.

When an estimate finds 40N outside its stored band, the logic scales the counts just taken to the adjacent band
by the stored ratios and divides there, one band an edge, without a second count; each step moves the restart
and the flag one edge later. In tracking, a coarse code stuck at 0 or 127 while the fine level is past its swap
point starts an estimate in the adjacent band. An estimate that would step back into the band just left raises
cal_fail instead, so a target in a gap between bands cannot make the loop hop. A coarse/fine swap in lock can
leave up to 0.1% of frequency error, which the near window takes up like any other step. Park stops the ring through the phase sync with the replicas off and
clk_out low; clearing it runs the relock sequence from edge 0.

## Results

Figures from the whole sign-off run of commit 3888a3e in a clean clone (`CI=true HOME= bash .ci/run`), on the
schematic unless a row says otherwise. Mismatch figures are the mean plus and minus three sigma of 30 fixed-seed
samples at tt.

| figure | bench | tt | ss | ff | limit |
|---|---|---|---|---|---|
| lowest frequency (MHz, band 0, code 127) | dco | 193.1 | 142.4 | 256.1 | at most 300 |
| highest frequency (MHz, band 7, code 0) | dco | 885.2 | 669.7 | 1157.9 | at least 600 |
| smallest band overlap (%) | dco | 8.21 | 7.92 | 8.46 | at least 3 |
| largest fine step (% of the period) | dco | 0.133 | 0.136 | 0.133 | own: at most 0.12 |
| smallest fine reach from mid-code (% of the period) | dco | 2.68 | 2.69 | 2.78 | own: at least 2.5 |
| tenth period after a start at code 0 against the first (%) | dco | +0.028 | +0.038 | +0.023 | own: within ±0.05 |
| phase kick of fine 31 to 32 and coarse 63 to 64 while running, against an ideal step (ps) | dco | 0.81 | 0.39 | 2.59 | own: at most 3 |
| merged count error (tenths) | counter | 1 | 1 | 1 | own: at most 1 |
| FEA code alone, worst over N = 12 to 24 (%) | fea | +0.143 | +0.270 | +0.229 | within ±1 |
| replica supply within 0.05% of its count mean, after rep_en (ns) | fea | 6.6 | 8.8 | 5.0 | own: at most 40 |
| detector static phase error, inputs through the loop's own drivers and loads (ps) | bbpd | -4.5 | +1.3 | -8.7 | within ±40 |
| lock window at M = 8 (ps) | lockdet | 503.9 | 658.2 | 396.5 | own: at least 350 |
| near window at M = 8, half-width (ps) | lockdet | 79.1 | 107.4 | 60.5 | own: 50 to 175 |
| near-window edges, fb early and fb late (ps) | lockdet | -83.0, +75.2 | -118.2, +96.7 | -43.9, +77.1 | |
| output duty cycle at 600 MHz into 500 fF (%) | duty | 50.7 | 50.6 | 51.5 | 46 to 54 |
| narrowest pulse at stop and restart (% of half period) | phasesync | 92.7 | 95.7 | 89.7 | own: at least 80 |
| first feedback edge after restart against the matched reference, worst of three codes (ps) | phasesync | +20.1 | +8.1 | +18.4 | own: within ±50 |
| first four periods after a restart on a word that settled after run rose, against the same word held (%) | phasesync | -0.001 | -0.002 | -0.001 | own: within ±0.1 |
| supply power, ring at 601.9 MHz, replicas off, 500 fF load (mW) | power | 9.52 | | | at most 20 (tt) |
| logic bench failures, Icarus and Verilator | logic | 0 of 21 on each | | | 0 |
| unknown output bits after reset (Icarus) | logic | 0 | | | 0 |

Mismatch rows, 30 fixed-seed samples at tt, mean plus and minus three sigma: detector offset -28.5 / +17.5 ps
(bbpd, within ±40) and output duty cycle 48.2 / 52.8% (duty, 46 to 54).

### Drawn DCO

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lowest frequency, extracted (MHz, band 0, code 127) | 193.1 | 142.3 | 256.2 | at most 300 |
| highest frequency, extracted (MHz, band 7, code 0) | 887.3 | 671.2 | 1161.5 | at least 600 |
| smallest band overlap, extracted (%) | 8.47 | 8.29 | 8.77 | at least 3 |
| DRC errors (Magic full rules and the kit's KLayout deck) | 0 | | | 0 |
| LVS against the schematic without wire estimates | match | | | match |
| area (µm²) | 8,862.6 | | | recorded |
| ring node wire, p0 to p4 (fF) | 94.0 to 96.8 | | | |
| devices, extracted (one a finger or unit) and schematic | 1,991 and 321 | | | |

Figures of commit 4079894 (`signoff run signoff/dco.toml`, range deck of the dco bench on the capacitance-only
extraction). The block is 67.95 by 127.15 µm: five rows of one drawn stage (stages 0, 4, 1, 3 and 2 from the
bottom, every other one flipped) and a strip of the three band-complement inverters. In each stage the ring node
is a met2 spine along the middle of the cell with the 190 bank units in one row on each side, their gates
contacted under the spine, and the legs in the middle drive it through one strap. The code and band lines run
straight through all five stages on met4. The extraction holds no resistance; by Elmore from the drawn geometry
the farthest unit of coarse bit 6 sits about 1.5 ps behind the strap with every unit on.

The dco bench runs dco_main, the main ring behind the same header cell as the replicas held on, loaded with the
real input stages of the counter, divider, phase sync and output buffer. Every off bank unit's channel node is
held at the ring's supply by a minimum pfet on its bit, so the period no longer depends on how the ring was
started: the tenth period after a start at code 0 lies within +0.03% of the first at every corner
(restart_drift, at most 0.05%), where a floating node gave 0.4 to 0.6%. Each device of a leg is one drawn
finger (2.8 µm pfets, 1.4 µm nfets), and each ring node carries the drawn node's wire, 96.8 fF. With the band
plan of 8 + 2, 4 and 10 legs and units of 1.30 µm (coarse) and 0.60 µm (fine), the top of band 7 at code 0 is
885.2, 669.7 and 1157.9 MHz at tt, ss and ff and 666.9 MHz at ss and -40 C (a crossing run outside CI), above
the plan's 650 and 630 MHz; the bottom of band 0 at full code is 256.1 MHz at ff (at most 280), and the
smallest overlap is 7.92% at ss and 6.68% at ss and -40 C (dco bench runs of commit 4079894). The extracted
layout gives frequencies within 0.3% of these and overlaps within 0.4 of a percentage point (Drawn DCO
above). The fine bank has six bits. Its unit is sized for the
reach, and because a fixed unit changes its share of the period by about 1.5 times over the bands and corners,
the step is 0.133 to 0.136%, over the 0.12% of its own row; a seventh bit would meet both rows. Each code line
has its own two-stage driver sized to its load, so a change of fine 31 to 32 or coarse 63 to 64 while the ring
runs moves the phase by 0.81, 0.39 and 2.59 ps at tt, ss and ff against an ideal step (code_step, at most 3 ps).
The tuning curves of the schematic and of the extracted DCO at tt are in `doc/plots/dco_tuning.png`, drawn by
`benches/plot_tuning.py` from the logs of those runs.

The bank latch is open while the phase sync holds the ring stopped (its enable low), so the estimate's codes,
which settle after run has risen, reach the banks before the restart edge closes it. In the phasesync bench's
restart-code case the word settles 3 ns before the restart edge, and the first four periods after the
restart lie within -0.002, -0.002 and -0.005% at tt, ss and ff of the same periods after a restart on that
word held steady (restart_code, within ±0.1%, whole sign-off run above). The bench takes those periods on a
time grid of a hundredth of a ring period; on its earlier thirtieth the crossings alone moved the ff figure to
-0.268% (commit af83066).

The reference copy of the restart path holds a whole stage 0 on the latched band and codes, so the first
feedback edge after a restart lands within +19 ps of the matched reference over the three swept codes (band 2
at full code, band 3 near mid-code and band 7 at code 0) at every corner.

## Closed loop

The loop bench (`benches/loop.py`) runs the two-run form at each corner. Short transistor decks of the main ring
fit the period line of the bands for N = 24 and N = 12, the loads on p0 and the restart latency. The FEA preset
comes from four-period counts in tenths of the fitted replica periods through the logic's own arithmetic. The
settling run then has a behavioural ring, prescaler and divider on those lines, every block that acts at the
reference rate on transistors and the logic through d_cosim, 40 cycles at N = 24 from a 2 ns error. Beside it
the in-lock run takes rislok_main on transistors alone for ten cycles from the fitted lock code with a 60 ps
offset.

| figure | run | tt | ss | ff | limit |
|---|---|---|---|---|---|
| FEA preset against 40 ns / 24 on the fitted line (%) | fit decks | +0.030 | +0.027 | +0.007 | |
| phase sync on the 2 ns error | settling run | cycle 5 | cycle 5 | cycle 5 | |
| lock flag held from cycle | settling run | 9 | 9 | 9 | at most 25 |
| settled within ±25 ps from cycle | settling run | 25 | 29 | 14 | |
| model on the same start, settled from cycle | model | 15 | 25 | 15 | |
| settling agreement, (model - run) / run (%) | both | -40.0 | -13.8 | +7.1 | within ±20 |
| decision to bank (ring cycles after fb) | settling run | 6.1 | 6.0 | 6.2 | plan: 4.5 to 7.5 |
| count error (cycles) | in-lock run | 0 | 0 | 0 | 0 |
| wrong-sign corrections | in-lock run | 0 | 0 | 0 | 0 |
| largest error from cycle 3, flag set (ps) | in-lock run | 27.4 | 29.9 | 23.0 | |
| error turned back at cycle | in-lock run | 2 | 2 | 2 | |
| largest error over the last five cycles (ps) | in-lock run | 14.9 | 29.9 | 8.2 | own: at most 200 |
| frequency step: run settled, model settled, (model - run) / run (%) | step bench | 14, 11, -21.4 | 20, 15, -25.0 | 10, 12, +20.0 | within ±20 |
| tracking limit cycle, worst of N = 12 and 24 (ps) | model on the fitted lines | 7.22 | 8.01 | 6.55 | own: at most 10 |
| modulator wander, worst of N = 12 and 24 (ps) | model on the fitted lines | 11.95 | 12.94 | 11.68 | own: at most 11 |
| peak error after a step of one fine LSB in lock, worst of N = 12 and 24 (ps) | model on the model bench's tables | 123.9 | 166.2 | 105.9 | own: at most 190 |

All figures are from the whole sign-off run of commit af8cf5a. The lock rows are met at every corner, and the
in-lock run gives no count error and no wrong-sign correction at any corner. With the bank's off units held at
the supply the in-lock error turns back at cycle 2 and holds within about 30 ps once the flag is set; in the
whole run of commit 337077e, before that repair, it walked by about -25 ps a cycle at tt and reached -486 ps at
ss by cycle 10. The in-lock run starts from the preset path, which puts the filter at its first gear with the
flag clear, so its first three cycles are an acquisition; the logic has no path that starts in tracking. The
model agrees with the settling run at ss and ff and settles ten cycles before it at tt. The frequency step (a
fine-code offset of +0.3% of the period, no phase error) agrees at ff alone; the run ends once its error has
stayed within ±25 ps for six edges, and at tt and ss it settles three and five cycles after the model. Both
agreement figures move by several cycles with the prescaler's phase at the restart (the decision reaches the
bank one ring cycle later at tt and ss than in the run of commit cef67c5, since the ring no longer makes an
extra cycle before its designed restart) and with a few tenths of a ps of fitted restart skew.

In lock a miss of the near window sets the second gear. The model bench runs a step of one fine LSB either way
at N = 12 and 24 and the four sdm_clk phases on each corner's measured tables, and the worst peak is 166.2 ps,
at ss (hold_excursion, at most 190, half the narrowest lock window); without the near window the same step
ran to 612 to 644 ps and lost the flag (placeholder tables at tt). The logic bench holds a step of 0.085% each
way within 139 ps on its plant, where the logic without the rise lost the flag.

The bench is over its run-time budget. In the whole sign-off run, with every bench and corner sharing the
eight cores of an otherwise idle machine, it took 50 to 58 CPU minutes a corner, against 30, and 38 to 43
minutes of wall time (run of commit af8cf5a). The design
notes "Loop: run rates of the two-run form" and "Loop: where the cost of the two runs goes" give the measured
rates and the attempts to cut them.

## Relock

The model bench (`benches/model.py`) measures at each corner and mismatch sample the blocks that a relock
rests on: the main ring's periods at coarse 0, 64 and 127 in the bands of N = 12, 18 and 24 with its fine step,
both replicas from their header turning on, and the detector offset by its threshold search, all on
transistors. It then runs the edge-by-edge model, cold start first, through the six ratio steps, each at restart
skews of -50, 0 and +50 ps, and prints the worst. A figure is the reference edge from which the lock flag stays
set to the end of 40 cycles.

| step | tt | ss | ff | limit |
|---|---|---|---|---|
| 12 to 18, 18 to 12, 12 to 24, 24 to 12, 18 to 24, 24 to 18 | 11 | 11 | 11 | at most 12 (stretch 8) |
| cold start, reset release to lock at N = 24 | 2,239 | 2,239 | 2,239 | recorded |

Each relock figure is the worst over the nominal run and six mismatch samples at each corner, in the whole
sign-off run of commit af8cf5a (schematic), and was the same in those of commits cef67c5 and 6dc6fe2. The stretch goal of 8
cycles is out of reach by structure: the division's second half settles between edges 7 and 8, so the ring
restarts on edge 8 at the earliest and the flag needs K = 2 in-window edges after the ignored first one.

After drift the band table and the replica ratios of the cold start meet rings that have moved. `make drift`
runs the model bench's measurements with the cold start at 25 C and 1.8 V and the relock at 125 C and 1.71 V and
at -40 C and 1.89 V, for each of tt, ss and ff process, and writes `doc/drift.md` (model on the schematic rings,
no mismatch, DCO of commit 0d7e480, run on commit 0efb760 where the model steps bands as the logic does). From
the cold start kL moves by -0.20 to +0.13% and kH by -0.07 to +0.03%, inside the plan's 0.3%, and 32 of the 36
drifted steps relock within 12 cycles, four of them at 12 through one band move that restarts the ring at edge 9.
The other four miss: 12 to 24 and 18 to 24 take 24 cycles at tt, 125 C and 1.71 V, and 18 to 12 and 24 to 12
take 19 at ff, 125 C and 1.71 V. Each of them lands just outside its stored band, and the counts moved to the
next band by the cold start's band ratios miss by 0.58 to 0.86%, over the 0.42% budget, because those ratios
move with temperature. Before
the bank pull-ups and the main ring's header every step at 125 C failed, with kH 1.8 to 2.7% off. The four
misses stay open (drift-band-step in `signoff/pending`).

## Changes from the 0.18 µm original

The starting point is the two-cycle lock-in ADPLL of "A Two-Cycle Lock-In Time ADPLL Design Based on a Frequency
Estimation Algorithm" (Section II, the FEA, and Section III, the fast-lock scheme). Rislok keeps its equation for
the code, F = T·Rmin·(Rmax − 4N)/(4N·(Rmax − Rmin)), and changes the parts below.

| change | cause | measured effect |
|---|---|---|
| Counts over four reference periods, resolved to a tenth of a ring cycle by capturing the five ring phases | The original counts whole cycles in one reference period, which reaches 1% only for N of 45 or more at 8 MHz or less (its Section II-B). At N = 12 and 25 MHz one cycle is 8 to 11% of a one-period count. | The counter merges count and phase to within one tenth at tt, ss and ff (counter bench, whole sign-off run of commit af8cf5a) and at every crossing of the corners, ff at 125 C and 1.71 V included, where ripple stages 1 to 3 must be static (crossing run of commit 5ce86de), a resolution of 1/(40N) of the four-period window. The FEA code alone lands within 0.21% of N·fref for every N from 12 to 24 at tt, ss and ff (fea bench, transistors, worst +0.176, +0.154 and -0.210% in the whole sign-off run of commit 6dc6fe2). |
| Division over two reference periods | A 40 ns period at the slow corner is too short for the merge, ratio correction, product and division in one step, so the original's one-period update does not carry over. | The first half of the division is registered at edge 7, the second half settles before edge 8, on which the ring restarts with the estimate's codes, and the lock flag is seen at edge 11 in every one of the six ratio steps of the cocotb relock test, N = 12 with the latest strobe included, when the band is known (Icarus and Verilator). Timing closure of the logic has not been run yet. |
| Band table | One coarse range cannot cover 300 to 600 MHz over the corners with a step of 0.35% of the period, so the ring has eight drive bands and each ratio needs its band. | The cold start fills the table in 2,228 reference cycles, with the band in which 40N sits deepest for each N and the period ratios between adjacent bands. A ratio whose estimate falls outside its stored band steps one band an edge on those ratios without a second count (cocotb `estimate_outside_every_band` and `temperature_ramp_band_steps`); every step among N = 12, 18 and 24 relocks at edge 11 at tt, ss and ff in the model bench, and 32 of 36 within 12 after drift, four of them at 12 (`doc/drift.md`). |
| Gain shift at lock | The bang-bang loop needs large gains to take up the residual of the estimate and small gains to keep the dither low while tracking. | The flag lowers the floor of the gear halving from the first gear (Kp 3 fine LSB, Ki = Kp/4) to the tracking gear (Kp 3/32, Ki 3/128), and in lock a miss of the near window sets the second gear (Kp 3/4) until sign changes lower it again. On the fitted period lines the model's limit cycle at the tracking gains is 6.6 to 8.0 ps at the three corners, and a step of one fine LSB in lock peaks at 105.9 to 166.2 ps in the model on the measured tables (whole sign-off run of commit af8cf5a). Its effect on jitter has not been measured, because the jitter bench is not built. |
