# duty: frequency search on the duty bench

## What failed

The duty bench found 600 MHz by walking the bands from the top with 25 ns probes, then bisecting the coarse code
in seven 20 ns runs, and took the duty cycle over ten output cycles of a 30 ns run at a 10 ps step. Alone at tt
(schematic, no mismatch) that took 1.2 minutes of CPU, and each of the 33 runs of a sign-off took about 2 minutes
beside the other benches, against 1 minute a sample.

## Cause

The runs were far longer than the figure needs. With the ring released from its stopped state, the second ring
period is within 0.15% of the settled one, and the duty cycle of clk_out is settled from the second output cycle
on. Over cycles 2 to 9 at band 5, code 89 (tt), a 10 ps and a 20 ps step both gave 50.02%, 30 ps gave 50.04% and
50 ps 50.2%. The 30 ns run at 10 ps alone cost 22 s. Each alterparam with its reset also cost about 0.5 s.

## Fix

The codes are set with alter on the sources, so the deck is read once. A probe is 6.5 ns at a 30 ps step and takes
the second ring period. The band walk is unchanged, and within the band two secant steps from the ends (period
against coarse code is close to a straight line) replace the bisection. The duty cycle is taken over output cycles
2 and 3 of a 9 ns run at a 20 ps step, which also gives the frequency over three ring periods. If that frequency is
more than 1% off 600 MHz the bench prints no duty_pct, so the row fails. At tt the bench finds band 5, code 89 as
before, 600.6 MHz and 50.02%, in 0.23 minutes of CPU.
