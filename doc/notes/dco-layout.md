# DCO layout

The main DCO is drawn by one Magic script, `layout/dco.tcl`. It draws one ring stage, `dco_stage`, a strip of
three band-complement inverters, `dco_bandinv`, and the top cell `dco`, which places the stage five times and
routes the ring. The script is run from `build/layout` and leaves `dco_stage.mag`, `dco_bandinv.mag`, `dco.mag`
and `dco.gds` there:

    cd build/layout && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/dco.tcl

Every size sits in the variables at the top of the script (leg multipliers, leg finger widths, unit and switch
sizes, the bank's chunk order), and the geometry follows from them. A larger unit width makes the cell taller
and leaves its width, and so the node's length, as it is. A larger leg multiplier widens the leg area, and once
the switches no longer fit beside it, the script makes their fingers taller (in steps of 0.42 µm), so the cell
again grows in height only. Legs of m = 10, 2, 6 and 12 take switch fingers of 7.05 µm and a stage 27.03 µm
high, and a coarse unit of 1.0 µm gives a stage 22.93 µm high. Both drew without DRC errors and matched their
schematics.

## Stage cell

The ring node runs as a met2 spine, 0.6 µm wide, along the middle of the cell. Every bank unit is a vertical
poly finger in one of two unit rows, one on each side of the spine, and the gate contacts of both rows sit
directly under the spine, so a unit's gate stub is one contact stack. The upper row holds coarse bits 0 to 4
and 6 and the lower row the fine bits and coarse bit 5, 95 units each. The units of a bit are grouped in
chunks that share their diffusion, and the chunks are interleaved from the middle outward and mirrored about
the middle (coarse bit 6 in four chunks of 16). A dummy column with gate, source and drain on vss ends both
rows. Each bit's channel node is one met1 bus, beside the row that holds it, running the width of the cell.

The legs sit in the middle of the cell, with the P strips at the vdd rail and the N strips at the vss rail,
and drive the spine through met1 bars and one met2 strap. Each group repeats the patterns
vdd|sb|u|a|y|b|u|a|y|b|u|sb|vdd and vss|s|n2|b|n1|a|y|a|n1|b|n2|s|vss along the node, so each device of a
leg gets two fingers a pattern and the legs of a group share u, n1 and n2. Every finger is one device of the
schematic's leg (pfet 2.8 µm, nfet 1.4 µm), so a group of m legs takes m/2 patterns.

Twelve patterns in one row would be 38.9 µm long and leave 29 µm for the switches, which need 40 µm. The
patterns of a group are therefore split over two rows on each side. The outer row sits at the rail as before
and the inner row is the outer one mirrored about the group's gate tracks, so both rows reach the same s, a
and b tracks with their gate straps. The inner rows take their supply from a met1 bar on their rail side,
tied to the rail by met2 past both ends of the legs. Two met2 jumpers at 2.1 and 2.9 µm into a group join
the inner row's n2, n1 and u bars to the outer row's, so the group still shares its stack nodes as the LVS
netlist has them. A group is as wide as its outer row, which takes the odd pattern.

In the N strips the bars are n2, n1 and y from the rail side. In the P strips the u bar sits at the rail side
and the y bar 0.80 µm in from the track side. The gate tracks run a, s, b from the outer N row and a, sb, b
from the outer P row, so the a track has one neighbour only. The outer y bars run the width of the legs, and
an inner y bar covers its own group's inner row and reaches the strap. The strap sits in the gap left of
band 2, is 0.82 µm wide and lands on each of the four y bars with two vias.

| group | m | patterns | outer row | inner row |
|---|---|---|---|---|
| base | 8 | 4 | 2 | 2 |
| band 0 | 2 | 1 | 1 | 0 |
| band 1 | 4 | 2 | 1 | 1 |
| band 2 | 10 | 5 | 3 | 2 |

Each bit's switches sit under its code line, the nfet at the vss rail and the pfet at the vdd rail, and one
chain (met2, then met3 across the unit rows, then met2) ties both to the bit's bus. Coarse bits 0 to 3, 5 and 6
are on the left of the legs and the fine bits and coarse bit 4 on the right. The code lines and the band
lines are met4 and run straight through the cell, so the five stages share lines of equal length and via
count.

The cell is 67.95 µm wide and 24.73 µm high at the final sizes (commit 4079894, as the script prints them). The
rows, from the vss rail up, are at these heights. Beside the legs the switch nfets take 0.70 to 3.39 µm and the
switch pfets 18.68 to 24.06 µm.

| row | height (µm) |
|---|---|
| vss rail, ptap | 0 to 0.48 |
| outer leg nfets | 0.70 to 2.10 |
| leg gate tracks a, s, b | 2.76 to 3.56 |
| inner leg nfets | 4.22 to 5.62 |
| inner vss bar | 5.92 |
| lower bus (7 bits) | 6.32 to 8.72 |
| lower unit row | 9.52 to 10.82 |
| spine | 10.88 to 11.48 |
| upper unit row | 11.54 to 12.84 |
| upper bus (6 bits) | 13.64 to 15.64 |
| inner vdd bar | 16.04 |
| inner leg pfets | 16.34 to 19.14 |
| leg gate tracks b, sb, a | 19.80 to 20.60 |
| outer leg pfets | 21.26 to 24.06 |
| vdd rail, ntap | 24.25 to 24.73 |

Along the cell the legs take 21.73 to 46.21 µm and the unit columns 2.01 to 65.94 µm, with the dummies at 0.85
and 67.10 µm. This is lower than the floorplan's 25 to 30 µm because each side of the spine holds a single
unit row.

## Ring

The top cell stacks the stages in rows 0, 4, 1, 3 and 2 from the bottom, every other row flipped so that
neighbours share rails, and the inverter strip sits above the top row on the shared vdd rail. Each node
runs on met4 in a column of its own inside the leg area. It leaves its stage at the spine or at one of the
outer y bars and lands on one of the next stage's two a tracks, whichever pair is nearest, so no route spans
more than two rows. The routes are 30.16 µm (p0, p1, p3), 6.80 µm (p4) and 4.45 µm (p2) at the final sizes.
In stage 0 the four second inputs are joined below the array on met3 as en. In stages 1 to 4 a met4 jumper
ties each b stub to its band line and the base leg's to vdd. The block is 67.95 by 127.15 µm (8,862.6 µm² as signoff measures it, labels included). Every port
is labelled on metal in the top cell.

## Checks and figures

The figures of this section come from commit 2d9a684 (run folder /work/runs/layout3, where tries.txt lists every
step and nodes.txt the commands), except the last column and the device counts, which are the final sizes of
commit 4079894 (2.8/1.4 µm legs, units of 1.30 and 0.60 µm). Magic's full DRC finds nothing in `dco` at either commit; `signoff run signoff/dco.toml
--only drc,lvs,pex` passes at 2d9a684, and the whole `signoff run signoff/dco.toml` at 4079894.

The extracted ring node carries the wire capacitance below, summed over every capacitor that touches it in
`signoff extract`. A node's total is its own stage's leg block and spine, the next stage's input and the route
between rows. The first column is commit 3f1e341, the same sizes drawn with three narrow straps and met3
routes from the spine.

| node | 3f1e341 (fF) | 2d9a684 (fF) | 4079894, final (fF) |
|---|---|---|---|
| p0 | 105.96 | 93.48 | 96.76 |
| p1 | 105.59 | 93.29 | 96.54 |
| p2 | 102.61 | 90.91 | 93.98 |
| p3 | 106.49 | 93.37 | 96.63 |
| p4 | 103.62 | 90.94 | 94.06 |

Of what is left on p1, 21.8 fF goes to vss, 10.0 fF to vdd, 18.6 fF to the own stage's stack nodes u, n1
and n2, 15.6 fF to the own bank's channel nodes, 14.6 fF to the band and band-complement lines and 8.8 fF to
the other ring nodes, most of it to p0, its own stage's input. The stack
node part is mostly the li straps of the y and u diffusion columns side by side in the P fingers, which the
finger pattern fixes.

### What cut the wire

Every node strap crosses the bank's buses and unit rows on its way to the spine, and each carried about
2.5 fF. Going from three straps to one took 5 fF off every node, and making the one strap wide with two vias
a bar gave 1.4 fF of that back. The P rows' u bar at the rail side instead of beside the y bar took 2.2 fF
(and the y bar 0.80 µm in from the track side another 0.25 fF), and cutting the inner y bars to their own rows
took 1.6 fF. Moving the a track from the middle of the gate tracks to their edge took about 1.4 fF, because a
band or enable track on both sides of it coupled into the previous node all along the legs. Ring routes on
met4 took 1.0 to 1.7 fF, and starting them at the nearest y bar and ending them at the nearest a track took
another 0.9 to 1.4 fF. Some steps did not help and were dropped: a gate track pitch of 0.60 µm (0.1 fF once
the a track sat at the edge, for a cell 0.8 µm taller), the strap on met3, the ring routes 1.6 µm apart, the
y bar at the N rows' rail side and the n2 bar on met2.

The extracted DCO has 1,991 transistors, one a finger or unit. Merged over parallel devices on the same nodes
they are 322: the schematic's 321 (five stages of 63 and three inverters) and the 20 dummy units, whose
terminals are all on vss. `signoff extract` does not merge them, so a simulation of its netlist carries all
1,991.

The spine's resistance is not in the C-only extraction, so we estimate it by Elmore from the drawn geometry,
with every unit on. The farthest unit of coarse bit 6 sits 33.41 µm of spine (6.96 Ω) past the strap and sees
0.86 ps through the spine and 0.60 ps through its own stub (contact, via and 93.5 Ω of gate poly), 1.46 ps in
all, against 0.84 ps for the nearest unit of the bit beyond the strap. The spine part uses the stage wire of
the earlier layout (69.69 fF), which is more than the stage now carries. The strap and its vias add 1.86 Ω in
front of the whole node (8.91 µm of strap and two vias to the N bars, 10.30 µm and two vias to the P bars),
0.84 ps at 452 fF. With three straps the farthest unit saw 1.05 ps and the driver side 0.64 ps, so the single
strap costs about 0.6 ps at the far end of the bank against the 12 fF it saves on every node. The calculation
and its inputs are in /work/runs/layout3/elmore.txt.

## Failures met

The leg fingers first ended 0.13 µm past their diffusion while the gate contact pads sat 0.36 µm out, which
left a poly gap below the spacing rule at every finger. A poly strip now joins each finger to its pad.

All five stages first landed on top of one another, because `box values 0 y 0 0` makes a box whose lower
left corner is the origin whatever y is. The box is now a point at the instance's corner.

The rail taps of two flipped rows first sat 0.10 µm apart across the shared rail. The taps now sit 0.14 µm
in from the cell's edge and the tap diffusion is 0.40 µm wide, so neighbouring taps are 0.28 µm apart.

The script first painted onto the `.mag` files of an earlier run. Each cell is now deleted before it is drawn.

The via pads that join the inner rows' stack bars to the outer ones are 0.26 µm high on bars 0.23 µm high at a
pitch of 0.37 µm, which left 0.125 µm of met1 between a pad and the next bar. The N bars now sit 0.385 µm
apart (0.215, 0.600 and 0.985 µm from the rail side).

With legs of m = 10, 2, 6 and 12 the first switch fit placed the code contact of coarse bit 6 on the left
dummy's met1 strap to vss, which shorts the code line to vss without a DRC error. The switches must now stay
0.20 µm clear of the dummies' centres.

The wide node strap first carried two separate via stacks on each y bar. Their met1 pads stood 0.015 µm above
and below the bar with a 0.12 µm notch between them, and the met2 pads stood past the ends of the strap, which
gave 140 spacing errors in Magic's full DRC. The two pads on a bar are now joined by one met1 rectangle and
the strap runs 0.15 µm past the outer bars.
