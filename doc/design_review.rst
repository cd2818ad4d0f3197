Design review
=============

The plan was read before any circuit existed by reviewers who had only the requirements and the plan. They worked
concrete cases through it (range and start-up at the worst corner, the logic's sequences, the budgets and the CPU
time of the longest run) and kept only faults that they could show with a failing case. A second reading of the
plan added the cases S1 to S5. The table keeps each finding, its fix and the test or run that covers it today.
"To come" means the covering test belongs to a part that is not built yet; such parts are listed in
``signoff/pending``.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 38 28 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - A tt coverage of 215 to 920 MHz shrinks to 598 MHz at ss and grows to 301 MHz at ff, so both range rows
       fail and the ss loop cannot start.
     - Coverage of about 200 to 1,000 MHz at tt, band span of 1.30 or more, designed overlap of 5% or more at every
       corner, with the corner factors measured on the dco bench before the band plan is frozen.
     - ``dco`` bench at tt, ss and ff (rows dco_low_end, dco_high_end, band_overlap)
   * - R2
     - serious
     - Phases captured on the reference edge but the ripple count read on a delayed copy, so the ring gains 0 or 1
       cycle in between. At ss and N = 12 the estimate is off by 1.1 to 1.45%.
     - Synchronous 2-bit prescaler ahead of the ripple stages, the reference resampled by the ring, the count read
       on that ring edge and the phase measured up to it.
     - ``counter`` bench (reference edge swept over one ring period at ss and ff), ``tests/test_counts.py``
   * - R3
     - serious
     - Retimed counts, a product stage and a two-step division put F at edge 9 and the flag at 13, over 12.
     - Merge, ratio correction and product in 5 to 6, division in 6 to 8, stop at 7, restart at 8, flag at 11
       with K = 2. The stretch goal of 8 is out of reach by structure.
     - cocotb ``relock_schedule`` in ``tests/logic`` (six steps from a cold start, lock at edge 11); relock row
       of the ``model`` bench (11 for every step at tt, ss and ff, nominal and six mismatch samples)
   * - R4
     - serious
     - Gains shifted at the K = 2 flag leave the FEA residual of 0.2 to 0.4% to the tracking gains, the window is
       lost a few cycles later and the sequence repeats.
     - Gear shift at each detector sign change, tracking gains only after the flag, re-sync before re-estimate.
       The first gear and the integral's start were changed again after the first loop (L3, L4, L10).
     - ``loop`` bench (lock_typical, lock_corners), cocotb gain test, model relock at ±0.5% (passes at tt and ss,
       a listed miss at ff, above the 0.42% budget)
   * - R5
     - serious
     - sdm_clk stops with the ring at a sync, so the new fine word never reaches the modulator before the restart.
     - While run is low the modulator loads its state and output directly from the word, and the word is
       double-buffered for two reference periods.
     - cocotb test of the direct load and of a 24 to 12 step; ``loop`` bench
   * - R6
     - serious
     - At N = 12 a tenth is 0.21% of a four-period count, and short cold-start ratios add two more quantised counts,
       giving 1.16% worst FEA error.
     - Ratios over 64 periods, the remainder of F carried into the fine word, and a bow correction from a mid-code
       point in each band.
     - ``fea`` bench (row fea_error, every N from 12 to 24), ``tests/test_fea.py``
   * - R7
     - serious
     - A drift from 0 to 100 C after a cold start at N = 18 leaves the band unable to reach 450 MHz, and cal_fail
       never rises.
     - Step to the adjacent band when the coarse code reaches an end or an estimate falls outside, and rewrite the
       band table entry.
     - cocotb ``temperature_ramp_band_steps`` (N = 18, cold start at 25 C, -40 to 125 C: the stale-band scaling
       moves band 3 to 2 at -40 C and the coarse-end step moves band 2 to 3 at 57 C, locked at the end), and
       ``estimate_outside_every_band``
   * - R8
     - serious
     - The 40-cycle transistor loop needs 36 to 75 minutes a corner.
     - Fewer than 2,000 devices, gated replicas, run time measured on five cycles first, and the two-run form
       where a corner would pass 30 minutes.
     - Run time recorded in ``doc/notes/loop-runtime.md`` and the datasheet
   * - R9
     - moderate
     - Without the divider's output flop and the ph0 tap in the matched path, the first feedback edges at ff carry
       0.12 to 0.4 ns against a 0.35 ns window.
     - Copies of the ring-retimed sync flop, stage 0, tap buffer and divider output flop in the reference path.
     - ``phasesync`` bench (restart_skew_ps)
   * - R10
     - moderate
     - A 3% overlap with a 2% table margin raises cal_fail for a covered ratio.
     - Overlap designed at 5% or more, cal_fail only when no band contains the target.
     - cocotb ``cold_start_fills_band_table`` (N = 18 inside the overlap of bands 2 and 3, band 3 chosen by the
       larger margin, table against ``model/calibration.py`` bit for bit) and ``calibration_fails_for_one_ratio``
   * - R11
     - moderate
     - A 3 MHz acquisition bandwidth with the f/4 handover latency at N = 12 is unstable.
     - First gear keeps the linearised bandwidth below 2 MHz.
     - Model stability test at N = 12 in ``tests/test_model.py``, which passes at tt and ff since the fine loop
       moved into the ring's domain
   * - R12
     - moderate
     - Only N is range-checked, so M = 0, K = 0, L = 0 or Ki = 0 break the loop.
     - Every register field refused outside its range, old value kept, reg_error set.
     - cocotb ``registers_in_and_out_of_range`` and ``lock_filter_from_registers``
   * - R13
     - moderate
     - run taken straight from clk_ref forces stage 0 at any phase and sends runts to clk_out, the counter and the
       divider.
     - run retimed by a flop clocked by the ring, clk_out clamped low after a whole phase.
     - ``phasesync`` bench (narrowest_pulse_pct)
   * - R14
     - moderate
     - A coarse/fine swap in lock leaves a frequency step, and coarse and fine reach the banks on different clocks.
     - Coarse and fine latched together by sdm_clk, swap through the coarse/fine ratio measured at cold start.
     - ``banklatch`` in the loop deck; cocotb swap test

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - id
     - failing case
     - outcome
     - covered by
   * - S1
     - The ripple stages can be read one ring cycle after a carry, before a long carry has settled (511 to 512 at
       ss, eight stages).
     - Fixed. A copy register takes the ripple bits on the prescaler wrap, after they have had nearly four ring
       cycles to settle, and the count register reads the copy. The upper four ripple stages are static flops
       because TSPC stages lost their state at 125 C.
     - ``counter`` bench, reads after carries of 1 to 8 stages (carry_error_tenths)
   * - S2
     - Count and phase come from two flops with different thresholds, so near the ph0 edge they can disagree by a
       whole ring cycle (2.1% at N = 12).
     - Fixed. The reference is resampled on both ph0 edges and the captured ph0 picks the read edge that lies at
       least half a ring period from the reference edge, so the decision of the capture flop and the read edge can
       no longer disagree.
     - ``counter`` bench, boundary sweep; ``tests/test_counts.py``
   * - S3
     - A coarse/fine swap during tracking can step the frequency by up to the 0.1% INL allowance, which the tracking
       gains take about 110 cycles to absorb while the phase error passes the window.
     - Built in the logic. A swap's step is taken by the near window like any other step (V2, V12), and the
       swap's own gain boost was withdrawn.
     - cocotb ``swap_in_lock`` and ``frequency_step_in_tracking``; ``model`` bench hold_excursion row; the model
       drifted through six swaps in lock with the swap ratio one fine LSB off keeps the flag, peaking at 118.7
       to 132.9 ps against half windows of 197.7 to 251.4 ps (``tests/test_model_drift.py``, on linear test
       bands, not measured tables)
   * - S4
     - After drift since cold start, a stored band for another ratio can be stale, so a ratio change needs a second
       four-period count and the flag comes at about edge 17.
     - Built in the logic. Cold start stores the Q2.14 period ratios between adjacent bands. When 40N falls
       outside the stored band, the corrected range is scaled to the next band, one band an edge, and divided
       there without a second count; one step moves the restart to edge 9 and the flag to edge 12.
     - cocotb ``estimate_outside_every_band`` and ``temperature_ramp_band_steps``; the model steps bands as the
       logic does (``tests/test_model_drift.py``, note on the model's band stepping); ``make drift``
       (``doc/drift.md``): 32 of 36 drifted steps within 12 cycles, four misses of 19 and 24 cycles through a
       band step (``drift-band-step`` in ``signoff/pending``)
   * - S5
     - At ff and N = 12 the budgeted FEA error of 0.42% moves the feedback edge out of the 0.35 ns window before the
       first correction can act, and the first gear cannot reverse it.
     - Fixed in the model by the fine loop in the ring's domain and the new first gear (L2, L3, L10). Over the
       budget's extremes (N = 12 to 24, ±0.42%, ±50 ps, 4 to 7.5 ring cycles) every case sets a held flag by
       edge 11 at each corner's measured window, worst peak 361 ps at ff, on the model's placeholder periods.
     - Budget sweep in ``tests/test_model.py`` and ``python3 -m model.rislok_model``

Review of the first loop
------------------------

The first loop was read as built, with its netlists, benches, logic, notes and the figures of its runs, and with one
whole sign-off run in a clean clone. The FEA datapath was checked on 400 random cases against an exact-rational form
of the estimate, worst error 0.016 LSB, which is the fine word's quantisation. A last reading of the revised plan with
a sign-only model of the acquisition and the slow sky130hd gate delays added L10 to L14.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - L1
     - serious
     - The loop bench does not finish in 30 minutes at any corner. The preset steps on transistor replicas take
       about 30 minutes, the settling run 33 (its output buffer switches 500 fF at 600 MHz), and the in-lock run of
       rislok_main costs 3.1 s a simulated ns.
     - Two-run form rebuilt: short fit decks of the loaded main ring, the FEA preset from counts of the fitted
       replica periods, the settling run without the output buffer, and the in-lock run beside it.
     - ``loop`` bench at tt, ss and ff (lock_typical, lock_corners) and its printed cpu_min
   * - L2
     - serious
     - The detector result of edge k is read at edge k+1 and then crosses two synchroniser edges, the modulator and
       the latch, about two reference periods in all. A 0.5% residual leaves the 0.35 ns window at ff before the
       first correction acts, and the tracking limit cycle at N = 12 is 26 to 29 ps.
     - Fine loop in the ring's domain: a strobe on sdm_clk 2.5 to 5.5 ring cycles after the feedback edge, the PI
       filter and modulator updated on it, the bank latch half an sdm_clk later.
     - cocotb latency test in ``tests/logic``; model latency tests; the settling run's per-cycle log
   * - L3
     - serious
     - A first gear of 2 fine LSB (0.3 to 0.4%) cannot turn the budgeted residual of 0.42%, so the detector never
       changes sign, the integral never starts and every re-sync restores the same frequency.
     - First gear Kp of 0.3% of the period with Ki = Kp/4, the integral from the first sample, both gains halved at
       each sign change.
     - Model relock over the residual budget at each corner's window in ``tests/test_model.py``
   * - L4
     - serious
     - Behavioural settling run at tt locks at cycle 7, then the error runs to +359 ps and is still +69 ps at
       cycle 40, because the gain shift at the flag hands the residual to an integral that moves 0.08 ps a cycle.
     - The flag no longer shifts the gains. It only lowers the floor of the halving to the tracking gains.
     - ``loop`` bench settling figure; lock transient plot
   * - L5
     - moderate
     - Settling is held to ±25 ps, but the tracking limit cycle at N = 12 is 26 to 29 ps, so settling is never
       reached and settle_error_pct can't be measured. That limit cycle is also about 15 ps rms of dither against
       the 6 ps allowed.
     - Band kept at ±25 ps. The limit cycle at the tracking gains is held within ±10 ps at every N.
     - Own row on the model's limit cycle at N = 12 and 24, printed by the ``loop`` bench on the fitted lines
   * - L6
     - moderate
     - The matched reference copy holds stage 0 at one code, so the restart skew is +105 ps at 342 MHz and -66 ps
       at 898 MHz (tt) against ±50 ps.
     - The copy's legs and banks take the latched band and codes.
     - ``phasesync`` bench over bands and codes (restart_skew)
   * - L7
     - moderate
     - The fine range is ±1.73% at the slow end of band 7 (tt) against ±2.5%, so drift and the FEA residual can
       saturate the fine bank before band stepping.
     - A sixth fine bit.
     - ``dco`` bench, own row fine_range
   * - L8
     - serious
     - The whole CI run in a clean clone took 129 minutes wall and 717 CPU minutes on 8 cores and ended in a
       failure, because the fea bench did not finish in 90 minutes at tt and ff. Benches started their own runs two
       at a time while signoff ran every bench and corner side by side.
     - One ngspice run per bench at a time (the loop bench's two runs excepted), every bench cut to what its
       figure needs, cpu_min printed by every bench and its time limit set to about twice that.
     - The printed cpu_min figures and the CI run's wall time, recorded in the README
   * - L9
     - moderate
     - Leaf schematics were written by a generator as grids of devices joined by labels, so a reader edited a
       table instead of the schematic.
     - The schematics are the source, drawn and edited in xschem with the reason for each size beside the device.
       The generator and its staleness test are gone.
     - Reading; ``make netlists``
   * - L10
     - serious
     - N = 24 at ff, residual -0.36%, skew +50 ps, four ring cycles of latency, first gear 0.6% with Ki = Kp/4: the
       halving at the flag and a sign change one edge later leave the ring 0.19% fast, and the error peaks at
       -625 ps. Over the whole budget 612 of 22,440 cases lose the window.
     - Gains halve only at sign changes, the flag lowers the floor of the halving, first gear Kp 0.3% and Ki = Kp/4.
     - Model sweep over the budget's extremes of residual, skew and latency at each corner's measured window
   * - L11
     - moderate
     - At N = 12 the strobe after edge 10 comes up to 16.7 ns later and two synchroniser flops put the flag at edge
       12, or 13 with one first edge outside the window. A flag set before park still reads set through the wake.
     - Lock filter on the strobe with its flag as the output, cleared while run is low, the first status after a
       restart ignored, read by the sequencer through synchronisers.
     - cocotb relock schedule test at N = 12 with the latest strobe
   * - L12
     - moderate
     - Strobe to bank latch in half an sdm_clk is 3.17 ns at N = 24 after the 5% derate, against at least 5 ns
       for a registered PI word and the modulator's carries at the slow corner. A pipeline register instead puts
       edge 10 at 366 ps at N = 12 on ff.
     - Both PI words computed ahead and selected by early, the modulator output registered on every sdm_clk, and
       the latch fed the registered integer part plus that output.
     - Flow slack at the slow corner on that path (to come with the flow); model latency test
   * - L13
     - moderate
     - At N = 12 a fine step of 0.16 to 0.2% held for one sdm_clk sample gives ±21 to ±27 ps of modulator wander,
       so with a ±10 ps limit cycle 2 to 5% of cycles fall outside the ±25 ps band.
     - Sixth fine bit with a step near 0.1%, and the wander budgeted apart from the limit cycle.
     - ``dco`` bench fine step and range rows; own row on the model's wander
   * - L14
     - moderate
     - The in-lock run of 400 ns at the measured 3.1 s a ns needs 20.7 minutes against 15 allocated, and the
       settling run's allocation assumed a rate 3.7 times the measured one.
     - Both rates measured at tt before the split was frozen.
     - ``loop`` bench cpu_min; the loop run-time note

Found on the loop runs
----------------------

The whole sign-off runs of the two-run loop bench and the reruns of their decks showed the faults below. Each is
a fault of the design or of the benches, and each has a note in ``doc/notes``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - serious
     - In-lock run at ss: the ring's enable rose on reference edge 0 for one ring cycle, before the intended
       restart on edge 1, and the first feedback edge came 1.4 ns early. run, the clear of the phase sync's start
       flop, left the logic 300 ps after the same rising edge that clocks that flop, inside its removal time at
       ss. Every re-sync and relock has the same race.
     - run leaves the logic on the falling reference edge, half a period from the start flop's clock. The ring
       restarts on the same edge as before.
     - ``loop`` bench in-lock run at ss (count_in_lock, correction_sign); cocotb relock schedule and sync tests
   * - C2
     - moderate
     - The model restarted the ring one edge after a re-sync began, the logic two (run low on one edge, high on
       the next, the start flop restarting the ring on the one after), so the model settled one or two cycles
       early against every settling run. The loop bench also counted the status of cycle 0, which the logic
       drops because its ring side leaves reset after that edge.
     - The model's re-sync takes two edges, and the bench's model run drops the status of cycle 0.
     - ``tests/test_model.py`` restart tests; ``loop`` and ``step`` bench agreement rows
   * - C3
     - moderate
     - Settling run: the behavioural fb edge rose in 30 ps against 84 ps from the transistor divider (tt), and the
       ring's enable, which no transistor stage loaded, in 49 ps against 221 ps, so the ring restarted about
       80 ps early. The behavioural divider also let fb fall while the ring was stopped, where the transistor
       divider holds it high, so the logic dropped the first real feedback edge after each restart instead of
       the held level.
     - The fb edge takes the rise time measured in the loaded fit deck, en carries 95 fF for the 48 stage-0
       legs, and the behavioural divider holds fb high while stopped and until N/2 cycles after the restart. In
       the whole sign-off run en then rose in 222, 308 and 175 ps at tt, ss and ff against 221, 343 and 170 ps
       in the in-lock run on transistors, so at ss a fixed capacitor still leaves the edge 35 ps fast.
     - ``loop`` and ``step`` bench agreement rows
   * - C4
     - moderate
     - An off coarse or fine unit leaves its MOS capacitor on a floating node. The ring's period depended on how
       it was started (3.3% between a supply ramp and an operating-point start at tt) and rises by about 0.4% over
       the first cycles after each restart, which the FEA cannot see.
     - Every off unit's channel node is pulled to the ring's supply by a pfet on its code bit (V3 below).
     - ``dco`` bench, restart_drift row

Review of the loop at every corner
----------------------------------

The loop was read again once it met its rows at tt, ss and ff: netlists, benches, logic, notes and the figures
of the whole sign-off runs. The rows below are the ones that the blocks about to be drawn rest on. Each
figure names its run: the whole sign-off run of commit 6dc6fe2 in a clean clone, on the schematic, unless it
says otherwise. V8 to V11 and V15 belong to the logic's timing, the detector's drivers and the run cost, and
their figures are from the whole sign-off run of commit af8cf5a.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V1
     - serious
     - The second half of the division settles after run has risen, but the bank latch was open only while run
       was low, so the ring restarted on the first half's or the old word. The phasesync bench's restart-code
       case on that latch gave -15.1, -0.59 and +3.73% on the first periods at three codes (tt).
     - The latch is open while the phase sync holds the ring stopped (its enable low). The reference copy's
       stage 0 takes the latched codes and follows alike.
     - ``phasesync`` bench, restart_code row (first four periods within ±0.1%): -0.002, -0.002 and -0.005% at tt, ss
       and ff in the whole sign-off run of commit 6dc6fe2, whose case and reference restart lie on a grid
       of a hundredth of a period (on the earlier grid of a thirtieth the ff case read -0.268%)
   * - V2
     - serious
     - At the tracking floor (Kp 3/32, Ki 3/128 fine LSB) a frequency step of one fine LSB walks the phase about
       50 ps a reference period and the integral needs some 40 periods to cancel it, so in the model the error
       peaked at 612 to 644 ps (placeholder tables, tt) and the flag was lost. A supply step of 2 to 3 mV is the
       same step. Before the bank repair (V3) the in-lock runs walked 25 to 50 ps a period and did not turn back
       within ten cycles, at ss to -486 ps against a 658 ps window.
     - Gears rise on the size of the error. The lock detector has a near window of M / 4 buffers (lockdet), a
       miss of it sets the second gear (Kp 3/4 fine LSB) in pi_filter and in the model alike, and only sign
       changes lower the gear again. The walk of the in-lock runs came from the bank's floating off units and
       went with V3.
     - ``model`` bench, hold_excursion row (at most 190 ps): 123.9, 166.2 and 105.9 ps at tt, ss and ff in
       the whole sign-off run of commit af8cf5a; ``loop`` bench, in_lock_peak row (at most 200 ps): 14.9,
       29.9 and 8.2 ps, the error turning back at cycle 2 at every corner; cocotb
       ``frequency_step_in_tracking`` and ``filter_gain_schedule``; ``tests/test_model.py`` hold cases, one
       without the near window
   * - V3
     - serious
     - Off bank units left their channel node floating, so the period depended on how the ring was started
       (3.3% between two starts) and drifted 0.4 to 0.6% over the first ten cycles after a start at code 0.
     - A minimum pfet on each unit, gated by its bit, holds an off unit's node at the ring's supply. The units
       were shortened (coarse L 0.33 µm, fine L 0.30 µm) to keep the step, and the band legs of stages 1 to 4
       take their band bit on the second input so that an off leg's pull-up node follows the output.
     - ``dco`` bench, restart_drift row (tenth period against the first, within ±0.05%): +0.027, +0.028 and
       +0.019% at tt, ss and ff
   * - V4
     - serious
     - Replica H against the main ring moved from 0.973 at 25 C to 0.995 at 125 C, so after a cold start at
       25 C every relock failed at 125 C and 1.71 V.
     - V3, the main ring behind the replicas' header cell (V14), replica counts only after the replica supply
       is within 0.05% of its final value, and the replicas carry every load of the main ring's phases.
     - ``fea`` bench, replica_settle row (at most 40 ns): 6.6, 9.0 and 4.8 ns at tt, ss and ff. ``make drift``
       (``doc/drift.md``): over tt, ss and ff, kL moves -0.20 to +0.13% and kH -0.07 to +0.03% from the
       cold start, and 32 of the 36 drifted steps relock at edge 11. The other four take 18 to 22 cycles
       through a band step (listed as drift-band-step)
   * - V5
     - serious
     - At ff, 125 C and 1.71 V the counter reads 3201 tenths, because a TSPC ripple stage loses its state.
     - Ripple stages 1 to 3 are static toggle flops like stages 4 to 7; stage 0 stays TSPC. The loop's decks
       start from an initial condition on en, p0 and the phase sync's stop flops, with en held low until
       100 ps before the restart edge, in place of the nodeset that the static stages upset (note on parked
       decks held by an initial condition).
     - ``counter`` bench, count_merge row (at most 1 tenth) at tt, ss and ff, and in the crossing run
       (``doc/crossings.md``) at ff, 125 C and 1.71 V; ``loop`` and ``step`` benches at tt, ss and ff in the
       whole sign-off run of commit af8cf5a, whose fit decks check the restart and whose settling runs hold
       the flag from cycle 9
   * - V6
     - serious
     - Band 7 reached 604 MHz at ss and 597 MHz at ss and -40 C on the schematic, with little left for the
       wiring of the drawn ring.
     - The pull-ups of V3 lower the load of the off units, and the band plan is 16 + 4, 9 and 19 legs.
     - ``dco`` bench: 712.7 MHz at ss, and 704.6 MHz at ss and -40 C in a crossing run outside CI, fmin 268.4 MHz at ff, smallest overlap
       6.8% (ss)
   * - V7
     - moderate
     - Every latch bit had the same output stage while f5 drives 192 switch gates and f0 six, so f5 lagged by
       0.2 to 0.35 ns and every 31 to 32 crossing of the modulator kicked the phase by 8 to 14 ps.
     - Each code line has a two-stage driver sized to its load (latch_drv), and the latch's clock lines were
       strengthened so that rising and falling lines arrive together.
     - ``dco`` bench, code_step row (at most 3 ps): 0.35, 0.26 and 2.00 ps at tt, ss and ff, with the
       lines 16.4, 16.3 and 10.7 ps apart
   * - V8
     - moderate
     - fb is sampled on the rising sdm_clk with no synchroniser. Its margin is half a ring period (0.83 ns at
       N = 24) less the clock tree's insertion, which may take 0.5 to 1.2 ns at ss, and a slipped strobe brings
       the decision to the bank one period later at N = 12.
     - Open until the flow times fb as an input from the divider's falling p0 edge; fb gets a retiming flop in
       the counter if that margin falls under 0.3 ns at the slow corner.
     - The flow's timing report of that path, not built yet (``flow`` in ``signoff/pending``)
   * - V10
     - serious
     - The whole ``.ci/run`` took 59 minutes and 369 CPU minutes on an idle 8-core machine (80 and 547 on a shared
       one), the loop and step benches about 70% of it, with the fit decks measuring all eight bands in both,
       before the extracted DCO, the jitter bench and the flow.
     - The fit decks measure only the bands a run uses, by a walk from the dco bench's pick; the step run ends
       once its error has stayed within ±25 ps for six edges, within its 30 cycles; every bench prints its
       cpu_min. The in-lock run still has its three lead-in cycles, because the logic has no path that starts
       in tracking.
     - README run-time table: the whole run of commit af8cf5a took 65 minutes and 375 CPU minutes, the loop
       bench 50 to 58 a corner against 30 (``bench-budgets`` in ``signoff/pending``)
   * - V11
     - moderate
     - At ss the settling runs hold 10 to 30 ps late for several cycles after lock, where the detector bench gave
       +2.8 ps with both inputs from identical drivers.
     - The detector bench drives ref_m through refbuf and the matched reference copy and fb through the
       divider's p0 tap, output flop and output inverters, each at its loads in the loop (lock detector input
       and its fanout, the copy's clear delay or its dummy, 6 and 8 fF of wire). The offset reads -4.5, +1.3
       and -8.7 ps at tt, ss and ff, so the detector does not explain the late hold. About 5 ps of it comes
       from the settling run's behavioural fb edge (note on the offset bench's loop drivers).
     - ``bbpd`` bench, phase_offset_corners row at tt, ss and ff and phase_offset row in the 30-sample mismatch
       run; the rest of the late hold is listed as ``loop-fb-edge`` in ``signoff/pending``
   * - V12
     - serious
     - A gear rise after four equal decisions let a one-LSB step at ff build 207 ps before the first doubling and
       peak at 413 to 488 ps, outside the 396 ps window.
     - No rise on runs of signs; the near window of V2 instead, with the swap's own gain boost removed since the
       near window covers a swap's step. The window's early edge sat a flop setup time early (-188.5 ps at ss),
       and two dummy loads on that flop's clock bring it to -83.0, -118.2 and -43.9 ps at tt, ss and ff
       (lockdet bench, note on the near window).
     - ``model`` bench hold_excursion row; ``lockdet`` bench near_window row (50 to 175 ps): 79.1, 107.4 and
       60.5 ps at tt, ss and ff; cocotb ``swap_in_lock``
   * - V13
     - serious
     - The same rule hunted at N = 12: the floor moves the phase 4.8 ps a period, less than the modulator's wander,
       so the wander made runs of four, and the gear sat above the floor 44 to 61% of the time in lock.
     - As V12. The near window's edges stay outside the limit cycle, the wander and the detector offset, so the
       wander cannot raise the gear. In a model run outside CI on the model bench's tables of the whole sign-off
       run of commit 6dc6fe2 (nominal and six mismatch samples at each corner, N = 12 and 24, four sdm_clk
       phases, 300 cycles each) no tracking run left the floor gear.
     - ``model`` bench and ``loop`` bench limit-cycle and wander figures; relock rows
   * - V14
     - serious
     - A replica header with under 0.1% of drop would need six to seven times its 1,600 µm of pfet and would
       settle only after the first count.
     - The main ring runs behind the same header cell, held on (dco_main), so the drop divides out of kL and
       kH. Its cost is in the top-band figure of V6. The header has its own gate inverter and settles within
       0.05% 4.8 to 9.0 ns after rep_en (fea bench, replica_settle).
     - ``dco`` bench on dco_main (V6); ``fea`` bench replica_settle row; ``make drift``
   * - V15
     - serious
     - A budget of 75 minutes and 480 CPU minutes did not close from the shared machine's run: the named cuts
       save 50 to 66 CPU minutes, the extracted DCO, DRC and LVS, the layout fault, the jitter bench and the
       flow add at least 45, and the ff settling run sets the wall time.
     - Budget stated against an idle machine: at most 75 minutes and 450 CPU minutes with every check in. The
       detector bench on the loop's own drivers (V11) costs ten times as much a run and adds about 45 CPU
       minutes through the model bench and the relock fault. That leaves 75 CPU minutes for the checks still
       to come, planned at 45 or more, but only 10 minutes of wall time, and the extracted DCO will slow the
       loop bench, which sets the length of the run.
     - README run-time table; ``bench-budgets`` in ``signoff/pending``
   * - V16
     - moderate
     - The restarting edge both closed the bank latch and switched the logic's word from the estimator's
       output to a register loaded with the same value; a select that switched first held the old code.
     - The estimator's output is the word from its division to the next one, so nothing on the word's path
       switches on the restarting edge.
     - cocotb ``estimate_word_held_over_restart`` (fails on the old logic on both simulators); ``phasesync``
       restart_code row
   * - V17
     - moderate
     - No logic output drives n[4:0]; a divider fed from register 0 divides by a refused ratio while the loop
       keeps the old one.
     - The datasheet's Ports row for n[4:0] gives the pins' source and the refused case.
     - no test: datasheet, Ports
   * - V18
     - moderate
     - On an 8-core host 2.3 to 2.5 times slower a core the whole CI run took 140 minutes, past its 120-minute
       stop.
     - Cheaper decks (note "CI: the whole run past its stop on a slower host"): 106 minutes there, still over
       the plan's 75.
     - whole CI run of commit 3888a3e; ``bench-budgets`` in ``signoff/pending``
