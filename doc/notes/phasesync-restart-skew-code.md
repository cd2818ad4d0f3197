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

The copy's stage 0 is now built like the ring's: the base and band legs (dco_leg with the band inputs and
their complements from three dco_inv), dco_coarse and dco_fine, driven from the latched codes cq0..cq6 and
fq0..fq4 and from band0..band2. The 48 stage-1 inputs on p0m are band legs as well, so the load that p0m
sees changes with the band as p0's does. refmatch takes the band and codes as ports (fine bits last), and
the fixed ref_nand2 legs are gone.

The phasesync bench now restarts the ring at three codes and prints the worst restart skew over them:

| corner | band 2, coarse 127, fine 31 | band 3, coarse 64, fine 16 | band 7, coarse 0, fine 0 | restart_skew_ps |
|---|---|---|---|---|
| tt | +11.3 ps at 335 MHz | -1.7 ps at 456 MHz | -3.1 ps at 908 MHz | +11.3 |
| ss | -4.1 ps at 251 MHz | -11.7 ps at 333 MHz | -9.7 ps at 673 MHz | -11.7 |
| ff | +5.2 ps at 426 MHz | -1.0 ps at 589 MHz | -3.1 ps at 1191 MHz | +5.2 |

Each figure is from `signoff sim signoff/rislok.toml phasesync --corner C` on the schematic. The crossings
behind them are good to a few picoseconds at the bench's step (at most 60 ps): with a step of a fiftieth
of the period instead of a thirtieth, the mid code gave -8.9 ps at tt and the low and mid codes +0.3 and
-4.7 ps at ff. The ring and copy edges now agree within about 3 ps up to p0 at every code and corner (at
tt, 740 and 742 ps after the reference edge at the low code). What is left is the divider's output flop,
clocked by a tap edge of the running ring, against the copy's, clocked by the restart edge.

rislok_periphery places refmatch with the latched codes cq0..cq6 and fq0..fq4, but band0..band2 are not
yet ports of rislok_periphery, so inside it they are open nets. The band pins must be added to
rislok_periphery and passed in by rislok_main and by the loop bench's settling run before the analog top
is simulated again.
