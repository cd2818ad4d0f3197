# Counter: phase capture holds a mid-level output

## What failed

The counter bench at tt (25 C, 1.8 V, fastest ring at 904 MHz, schematic with wire loads) found ph2 at
1.0 to 1.1 V when the outputs were sampled, 4.5 ns after the reference edge, in one carry read of each of
the four fast-ring runs. All four reads had the reference edge 0.2 ring periods after the p0 rise, where p2
rises. The post script counts such a read as undefined, and the bench failed with count_error_tenths = 5120.

## Cause

The capture flops were TSPC flops. A TSPC flop has no feedback: when the tap moves while the clock edge
evaluates, the second-stage node is left partly discharged and the output stage copies that level, which
then stays until the next reference edge. The logic would read an unknown value, and the 40 ns that the
plan allows for metastability to resolve do not help a flop that never regenerates.

## Fix

cnt_capture is now a static master-slave flop with cross-coupled keepers in both latches, so a tap caught
mid-swing resolves within a few time constants. Its input threshold is set by an ordinary inverter, close to
mid-supply, which also keeps the rising and falling taps judged alike.

With the static capture flop the bench had no undefined read at tt (902 MHz), ff (1198 MHz) or ss (155
and 661 MHz), and count_error_tenths = 1 at all three.
