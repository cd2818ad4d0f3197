# Loop: in-lock run at ss did not start in lock

## What failed

In the whole sign-off run the in-lock run at ss (rislok_main on transistors, band 7, coarse 14, fine 32.125, the
code that the fitted line puts at 40 ns / 24) gave its first feedback edge 1.4 ns before the matched reference.
The logic re-synced at cycle 5 and held the flag from cycle 9, so fewer than three in-lock cycles were left and
the count and sign figures were not taken. At tt and ff the in-lock run started within 110 ps.

## Cause

The ring started twice. The saved enable of that run is high from 2.65 to 4.39 ns, on reference edge 0, with
one rising edge of p0, and rises again at 42.05 ns on edge 1, the intended restart. At tt and ff it rises only
on edge 1.

The logic raises run on the rising reference edge, 300 ps after it in the bench, and run is the clear of the
phase sync's start flop, which is clocked by the same edge through the reference buffer. At ss the buffer's
delay puts the flop's clock edge within its removal time of the clear's release, so the flop half-captured
edge 0 and let the ring run one cycle. The first feedback edge after the real restart came 1.4 ns early, about
that one ring cycle less the slow start below, so the divider kept the extra cycle through the stop. The same race is in every re-sync and relock of the
product, not only in the bench.

The slope of the phase error afterwards (+250 ps a cycle) also shows the ring about 0.6% slow against the fitted
line, not fast as first read: the period of rislok_main rises for several cycles after a start, at every corner
(tt 1663 to 1671 ps over the first four cycles), because the off bank units leave floating nodes (doc note on
the ring period and start history).

## Fix

run now leaves the logic on the falling reference edge, half a period from the start flop's clock, so the
clear is released 20 ns before the edge that restarts the ring. The ring still restarts on the same rising
edge as before; only the stop moves half a period later. The cocotb bench's plant now reads run on the rising
edge, as the start flop does, and its relock schedule and sync tests expect run low one row later, with the lock
flag at edge 11 as before.
