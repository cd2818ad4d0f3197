# Loop: behavioural divider drifted on a transistor enable

## What failed

The first settling run with the transistor periphery (rislok_periphery) around the behavioural ring and divider
(tt, band 4, coarse 38, fine 16.438) never locked. The phase error at the detector was +3.4 ns at cycle 0 where
-2 ns was set up, and after the phase sync it grew every cycle by more than the cycle before (680 ps, 800 ps,
870 ps, up to 3.8 ns a cycle at the end), although the fine code stayed at 14.188 from cycle 4 on.

## Cause

The behavioural ring and divider read the enable as a fraction, go = en/vdd. The transistor phase sync holds en
between 1.75 V and 1.84 V while the ring runs, because p0 couples into it through the stage-0 legs. At 1.77 V
the divider saw go = 0.983, so its start node, which should only follow the ring phase while the ring is
stopped, followed it with a time constant of about 6 ns. The divider then counted from a start that crept
forward, and every feedback edge came later than the one before. The behavioural phase sync used in the first
loop drives en from a bridge at exactly vdd, which is why the all-behavioural run never showed it.

## Fix

Both subcircuits now read en through a steep threshold at mid-rail, go = 0.5 + 0.5 tanh(50 (en/vdd - 0.5)),
which is 1 to within 1e-20 for any en above 1.0 V and 0 below 0.8 V.
