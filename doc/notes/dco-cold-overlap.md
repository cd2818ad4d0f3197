# DCO band overlap thin at ss and -40 °C

## What failed

With regular-Vt capacitors in both banks and band drives of 14, +4, +9 and +19 legs, the three corners passed
with at least 8.3% overlap, but the crossing of the ss process with -40 °C (1.71 V) gave overlap_pct = 3.65 (dco
bench, schematic). That meets the specification's 3% but not the 5% that the band table needs. The period ratio
of band 7 there was only 1.29.

## Cause

The bank capacitor is an nfet whose gate sits on the ring node. It only gives its full capacitance once the node
is above threshold, and at ss and -40 °C the threshold is highest, so the coarse range shrank to 1.29 to 1.33
while the band steps stayed at 1.28.

## Fix

The bank capacitors are now nfet_01v8_lvt, which keeps more of the swing above threshold, and their length was
cut to 0.375 µm (coarse) so that the ff step stays at 0.348% of the period. The band drive went to 15, +4, +9 and
+20 legs, which brings the largest band step down to 1.26. The leg widths went down to W 0.6 µm (n) and 1.2 µm
(p) to put the lowest band back under 300 MHz at ff. The dco bench at ss and -40 °C now gives overlap_pct = 5.2,
and every CI corner keeps at least 8.7%.

The banks and the band plan changed again once the off units were pulled up, which also made the period ratio
across a band nearly the same at every corner (see the notes on the bank pull-ups and on the band plan).
