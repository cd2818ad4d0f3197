# DCO banks too strong once the off units are pulled up

## What failed

The pull-up on each bank unit's channel node (a minimum pfet to the ring's vdd, on while the bit is low) was first
drawn into the banks as they were (coarse unit L 0.375 µm, fine unit L 0.41 µm, legs 15 + 4, 9 and 20). The
dco bench on the schematic then gave (`signoff sim signoff/rislok.toml dco --corner C`, the five-code bench of
that time):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| fmax_mhz | 919.9 | 683.9 | 1186.2 | at least 650 at ss |
| overlap_pct | 18.1 | 18.1 | 18.1 | |
| period ratio in a band | 1.45 to 1.50 | 1.45 to 1.50 | 1.45 to 1.50 | |
| coarse step, code 0 to T/4 | 0.35 to 0.40% | 0.35 to 0.40% | 0.35 to 0.39% | at most 0.35% |
| fine_step_pct | 0.206 | 0.207 | 0.207 | no worse than 0.143 |
| fine_range_pct | 4.03 | 4.03 | 4.08 | |

The top band met its target with room, but the coarse step and the fine step were far over.

## Cause

A floating channel node rides up with the ring node, so an off unit used to load the ring with a good part of
its gate capacitance, and how much depended on the corner and on how the ring was started. With the channel at
vdd no channel can form, and an off unit adds only its overlap and depletion capacitance. Code 0 of every band
became about 12% faster at tt while code T, where no unit is off, moved by about 1%. The bank's share of each
period, and with it every step, grew by the same amount.

The off load is still far from zero: with the final banks, a coarse bit 6 drawn with half its units (the planted
slip) makes code 0 of band 7 run 7% faster at tt.

## Fix

Both units were made shorter: the coarse unit to L 0.33 µm and the fine unit to L 0.30 µm, which brings the
period ratio of a band back to 1.35 to 1.42 and the coarse step to 0.28 to 0.33%. The faster code 0 also let the
band plan move legs from the top band to the low bands (see the note on the band plan).
