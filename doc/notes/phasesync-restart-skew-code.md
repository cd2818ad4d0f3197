# Phase sync: restart skew away from the copied code

## What failed

refmatch copies stage 0 of the ring with its legs and banks set to one code (band 4, coarse 64,
fine 16). At that code the first fb edge after a restart lands within 10 ps of ref_m at every
corner. Two restarts at N = 12 with the ring at other codes (tt, schematic, the phasesync deck cut
to two segments) gave:

| ring code | ring frequency | restart_skew_ps |
|---|---|---|
| band 2, coarse 127 | 342 MHz | +105 |
| band 4, coarse 64 (copied, full bench with eight restarts) | 570 MHz | -7 |
| band 7, coarse 0 | 898 MHz | -66 |

The plan asks for the first feedback edges within about 50 ps of the matched reference, so the
slow and fast ends of the range miss it.

## Cause

The restart edge of the ring is one stage delay after the enable, and a stage delay is a tenth of
the ring period. Between 342 and 898 MHz it changes by about 170 ps. The copy has a fixed load, so
it follows the ring only at its own code. The rest of the path (start flop, enable driver, tap and
output flop) matches within a few picoseconds at every code.

## Fix

Not done yet. The copy's stage 0 needs the ring's band and bank codes, so that its legs and banks
switch with the ring. That adds band0..2, c0..c6 and f0..f4 to the ports of refmatch, which is an
interface change for the analog top. Until then the skew holds only near the copied code.
