# Loop: behavioural phase sync restarted the ring 1 ns late

## What failed

The first closed loop on the behavioural blocks (benches/behavioural/) with the logic through d_cosim showed a
phase error of about +950 ps on the first feedback edge after every sync, where the matched restart path
should leave only the preset frequency error (about +37 ps at N = 24). The lock detector then missed again and
the loop never settled.

## Cause

The XSPICE d_dff model has output rise_delay and fall_delay parameters besides clk_delay, and both default to
1 ns. The phase-sync flop therefore raised en 1 ns after the matched reference copy, which only had its 200 ps
buffer. The detector flop and the two window flops carried the same 1 ns.

A second fault showed in the same run: the ring's stop region (the last part of the cycle before the stopped
state) was 0.005 cycle wide, narrower than a 20 ps time step at 600 MHz, so the integrator stepped over it and
the ring kept running while en was low.

## Fix

Every d_dff in the behavioural blocks now sets rise_delay and fall_delay to 1 ps, so the restart and the
matched reference carry the same delay. The stop region was widened to 0.05 cycle, which the ring crosses in
several steps, and the ring now stops at phase 0.47 every time. After both fixes the run locks at cycle 7
(behavioural run, tt period table from the model's placeholder, 42 reference cycles in about 7 s).
