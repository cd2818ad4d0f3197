# Loop: slow behavioural feedback edge offsets the detector

## What failed

The first settling run of the restructured bench (tt, FEA preset band 4, coarse 38, fine 16.938, 2 ns error)
synced on cycle 2, flagged lock at cycle 7 and held it to cycle 39, but the phase error never came inside
±25 ps. The loop hunted around about -130 ps instead of zero:

| cycle | phase error (ps) | fine word after the sample |
|---|---|---|
| 4 | -65 | 14.688 (down) |
| 6 | -94 | 14.188 (down) |
| 7 | -212 | 17.312 (up) |
| 18 | +10 | 16.625 (down) |
| 24 | -89 | 16.250 (down) |
| 26 | -149 | 16.953 (up) |
| 39 | -109 | 16.734 (down) |

A negative error is an early feedback edge and must raise the code, yet the detector reported late for every
error between -120 ps and 0. The model on the same start settles (at cycle 40), because its detector decides at
zero.

The run was the bench's own settling deck, run by hand to its end because the bench's time limit stopped it
under signoff; the deck stopped 60 ps before the ref_m edge of cycle 40, so cycles 0 to 39 were read.

## Cause

The behavioural divider drew fb as tanh(10 sin(2πc/N)) of the ring cycle count c, so at N = 24 an fb edge
took over 1 ns, where the transistor divider's output flop gives about 50 ps. The transistor detector samples fb
at its own input threshold, and any distance of that threshold from mid-rail became a phase offset twenty times
larger than with a real edge.

## Fix

The fb edge of the behavioural divider now takes about 50 ps (sharpness 20N). The settling run has not been run
again with it, so the settled cycle and settle_error_pct at tt are still open. The bench's runs now stop 3 ns
after their last reference edge.
