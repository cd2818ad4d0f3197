# Loop filter gears and integral

## What failed

After a sync the PI filter ran proportional-only at 2 fine LSB and switched the integral on at the first
sign change, with Ki = Kp/16 in every gear. With an estimate residual of 0.2 to 0.42% the integral learned
too slowly, the window was lost, the sync restored the same frequency and the second loss started a new
estimate with the same result. In the model (placeholder tables with the bow removed, 100-cycle relocks
24 to 12 and 12 to 24, residuals 0, +-0.2 and +-0.42%, restart skew +-50 ps, windows 0.5, 0.6 and 0.35 ns,
fine LSB 0.12% and 0.2%) 26 and 30 of 60 runs never held lock, with 115 and 97 repeated estimates.

## Cause

Two reference periods of drift pass before the first correction reaches the bank, so the first gear
alone cannot hold a 0.42% residual inside 0.35 ns. What recovers the loop is the sync, and it only helps
if the integral already carries most of the residual when it happens.

## Fix

The integral now runs from the first detector sample. Ki is Kp/8 in gears 0 to 2 and Kp/16 from the
acquisition gear on, so the tracking gains stay at Kp = 1/16 and Ki = 1/256 fine LSB. The same rule is in
pi_filter and the model's PiFilter, and the logic bench checks it sample by sample. In the runs above,
runs without a held lock fell to 1 and 2 of 60 and repeated estimates to 11 and 20.

We first wrote the gain select as a compare against `3'(ACQ_GEAR)`. Icarus took it as intended and
Verilator applied Kp/8 at gear 3, so the compare now uses a named 3-bit constant.

## Still open

The gears above belonged to the clk_ref loop. The ring-domain loop replaced them with a first gear of 3 fine
codes, Ki = Kp/4 in every gear, halving only at sign changes, a floor of gear 0 before the flag and gear 5
after it (see "Gear floors of the PI filter"). What is left of the table below is from that loop (model,
placeholder tables with the lockdet windows).

| case (model) | result |
|---|---|
| settling to +-25 ps within 40 cycles, +-0.42% residual, 50 ps skew, 24 to 12 and 12 to 24 | met at tt (18 to 29 cycles) and ff (21 to 25); at ss 24 to 12 at -0.42% settles at cycle 38 |
| N = 12 from a 100 ps start, 150 cycles | within 18 ps (tt), 19 ps (ss) and 21 ps (ff) after cycle 100, no sync |
| relock with a 0.5% residual within 12 cycles | met at tt and ss; four of twelve steps re-sync at ff |
