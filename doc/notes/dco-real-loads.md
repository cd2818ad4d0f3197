# DCO top band short of 650 MHz at ss with its real loads

## What failed

The dco bench now loads p0 to p4 with the input stages of the blocks that hang on them in rislok_main, and the
fine bank has six bits at mid-code 32. It gives fmax_mhz = 604.1 at ss (band 7, coarse 0) against the 650 MHz
that the frequency plan asks for at ss, and overlap_pct = 4.83 at ss against the plan's 5%. The locked rows (at
least 600 MHz and 3%) are met, with 0.7% of margin on the high end. Before, with stand-in gates of kit devices
and the five-bit bank, the same bench gave 664.9 MHz and 8.7% at ss.

## Cause

Two loads grew. The stand-ins were one small inverter per block input. The real stages are larger: the output
buffer's first stage is a NOR2 with 3.8 µm pfets, the counter taps are inverters of twice the unit size, and each phase
carries the capture flop, whose master latch follows the phase while the reference is low (the bench holds
that state, the larger of the two loads). The six-bit fine bank sized for a reach of ±2.5% also puts about
twice the capacitance of the five-bit bank on each node at mid-code.

Sizing runs of the dco deck at tt give the split. With a fine unit at L 0.27 µm, close to the old bank's
mid-code load, band 7 at coarse 0 ran at 860.5 MHz against 910.7 MHz with the stand-ins, about 5.5% lower. The
unit at L 0.41 µm then cost another 4% (827.9 MHz). These runs measured over different windows after the
start (the old bench rising edges 4 to 12, the sizing run 2 to 6, the bench now 1 to 2), so each figure at
coarse 0 carries up to about 0.5% of start drift (see the note on the start drift).

## What was open

The overlap is thin at ss between bands 0 and 1 (5.2%), bands 1 and 2 (4.8%) and bands 3 and 4 (5.7%), while
the pairs above band 4 overlap by 16 to 20%, and the band drive steps (15, 19, 24, 28, 35, 39, 44 and 48 legs) set both. The top band needs
about 8% more frequency at ss. More legs in the upper bands raise the load of every band as well, and with
binary leg groups the step from band 3 to band 4 grows with them, so the band plan has to be split again
over all three leg groups and checked at every corner and at the crossings. That has not been done, so the
650 MHz at ss and the 5% overlap at ss stay open.

## Fix

Two changes closed both figures. The off bank units are now pulled to vdd instead of floating, which took a large
part of their load off the ring and made code 0 of every band about 12% faster, and the legs were split again
into 16 + 4, 9 and 19 with the bank units shortened to keep the span and the steps (see the notes on the bank
pull-ups and on the band plan). The dco bench on `dco_main` with these loads now gives fmax_mhz = 712.7 and
overlap_pct = 6.79 at ss (`signoff sim signoff/rislok.toml dco --corner ss`, schematic), and 704.6 MHz at ss and
-40 °C.
