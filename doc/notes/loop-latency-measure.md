# Loop: decision-to-bank latency read from the dither

## What failed

The first settling log on the ring-domain logic printed the strobe 1.1 ring cycles and the bank edge 1.5 ring
cycles after each feedback edge, where the logic cannot act before 2.5 and 4.5 cycles.

## Cause

The bench took the strobe as the rise of the logic's strobe signal, which rises with the rising sdm_clk that
first sees fb high, while the filter acts on the falling edge after it. It took the bank edge as the next
change of the latched codes, but the modulator changes the fine code on every rising sdm_clk, so that change
was dither and not the decision.

## Fix

The strobe is now the falling sdm_clk after the strobe signal rises, and the bank edge the rising sdm_clk after
that, where the latch takes the new word. A short settling run at tt then gave 3.1 and 5.1 ring cycles.
