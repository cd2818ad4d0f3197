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
     - cocotb relock schedule test in ``tests/logic``; relock row of the model
   * - R4
     - serious
     - Gains shifted at the K = 2 flag leave the FEA residual of 0.2 to 0.4% to the tracking gains, the window is
       lost a few cycles later and the sequence repeats.
     - Proportional-only start at 2 fine LSB, a gear shift at each detector sign change, integral from the first
       change, tracking gains only after the flag, re-sync before re-estimate.
     - ``loop`` bench at tt (lock_typical, still open), cocotb gear test, model test of a residual of 0.5% (a
       listed miss at tt and ff)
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
     - To come with the sequencer and band table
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
     - To come with the band table
   * - R11
     - moderate
     - A 3 MHz acquisition bandwidth with the f/4 handover latency at N = 12 is unstable.
     - First gear keeps the linearised bandwidth below 2 MHz.
     - Model stability test at N = 12 in ``tests/test_model.py``, a listed miss at tt and ff
   * - R12
     - moderate
     - Only N is range-checked, so M = 0, K = 0, L = 0 or Ki = 0 break the loop.
     - Every register field refused outside its range, old value kept, reg_error set.
     - To come with the register block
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
     - Not built yet. Rule for the re-centring swap: the filter raises Kp and Ki for the cycles after a swap until
       the detector changes sign twice, then returns to the tracking gains, and a model run drifts through swaps
       (major carries included) with the simulated code steps.
     - To come with the swap (``review-S3`` in ``signoff/pending``)
   * - S4
     - After drift since cold start, a stored band for another ratio can be stale, so a ratio change needs a second
       four-period count and the flag comes at about edge 17.
     - Not built yet. Rule for the band table: it also stores the period ratio between adjacent bands, so that
       when a target falls outside the stored band the counts just taken are scaled to the next band and divided
       there without a second count. Relock cases with the cold start at another temperature and supply go with
       the model bench.
     - To come with the band table (``review-S4`` in ``signoff/pending``)
   * - S5
     - At ff and N = 12 the budgeted FEA error of 0.42% moves the feedback edge out of the 0.35 ns window before the
       first correction can act, and the first gear cannot reverse it.
     - Still open. The case holds on the model: the first correction lands about two reference periods after the
       restart, so edge 10 sits near 390 ps at ff. Starting the integral at the first sample made a held lock far
       more likely after the re-sync, but it does not reach the flag at edge 11 there.
     - ``tests/test_model.py`` residual tests, listed misses
