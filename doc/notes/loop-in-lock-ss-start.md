# Loop: in-lock run at ss did not start in lock

## What failed

In the whole sign-off run the in-lock run at ss (rislok_main on transistors, band 7, coarse 14, fine 32.125, the
code that the fitted line puts at 40 ns / 24) gave its first feedback edge 1.4 ns before the matched reference,
and the edge then moved by about +250 ps a cycle while the filter raised the fine code. The ring was about 0.6%
fast against the code. The logic re-synced at cycle 5 and held the flag from cycle 9, so fewer than three
in-lock cycles were left and the count and sign figures were not taken. The settling run at ss, on the same
fit, locked from cycle 10. At tt and ff the in-lock run started within 110 ps and gave both figures.

## Cause

Not found yet. The ss line of band 7 comes from two bare DCO decks and one loaded deck near coarse 69. The lock
code at ss sits at coarse 14, near the fast end of the band and 45 tenths inside it, so a line fitted far from
that code, or the drift of the floating bank nodes after a start (the note on the DCO start drift), can leave a
fraction of a percent there. A 0.6% error alone gives 240 ps at the first edge, not 1.4 ns, so the restart
itself is also suspect.

## Fix

Open. The next step is a loaded deck at the lock code itself at ss, and a look at the first feedback edge of
the in-lock run against the restart run of the fit decks.
