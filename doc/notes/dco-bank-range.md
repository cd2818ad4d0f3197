# DCO coarse bank range too small in the first cut

## What failed

The first schematic of the DCO (coarse capacitor W 0.84 µm, L 0.3 µm, switch W 0.84 µm, band base of 9 legs with
steps of 3, 7 and 16) had a coarse range of only 1.26 in period within a band. Adjacent bands then did not meet:
the dco bench on the schematic gave overlap_pct = -5.3 at tt, -5.8 at ss and -3.2 at ff.

## Cause

A switched MOS capacitor that is off still loads the ring node with the junctions of its floating node (the
capacitor's source and drain and the switch's drain) in series with its gate. With a wide switch and a short
capacitor the off load was a large part of the on load, so more units mostly added fixed load. Widening both
devices to W 1.3 µm moved the range only to 1.29.

An earlier flat model of the stage had shown a second cause. With the band switch next to the output, every leg
that is turned on adds its inner nodes to the stage load, and the coarse range fell from 2.06 in band 1 to 1.66
in band 7 of that model.

## Fix

The capacitor was made long (L 0.47 µm) so that it gives more gate capacitance for the same junction, and the
switch went to minimum width (0.42 µm). Its RC is still far below a stage delay. The band switch sits on the rail
side of each leg, so the output sees the same junctions whether a leg is on or off.

After this fix the dco bench on the schematic gave a period ratio of 1.34 to 1.44 in every band, and overlap_pct
= 9.1 at tt, 8.3 at ss and 12.0 at ff. The banks changed once more for the ss and -40 °C crossing (see the note on
the cold overlap).
