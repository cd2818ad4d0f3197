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
and drive the spine through met1 bars and three met2 straps. Each group repeats the patterns
vdd|sb|u|a|y|b|u|a|y|b|u|sb|vdd and vss|s|n2|b|n1|a|y|a|n1|b|n2|s|vss along the node, so each device of a
leg gets two fingers a pattern and the legs of a group share u, n1 and n2. Every finger is one device of the
schematic's leg (pfet 2.4 µm, nfet 1.2 µm), so a group of m legs takes m/2 patterns.

Twelve patterns in one row would be 38.9 µm long and leave 29 µm for the switches, which need 40 µm. The
patterns of a group are therefore split over two rows on each side. The outer row sits at the rail as before
and the inner row is the outer one mirrored about the group's gate tracks, so both rows reach the same s, a
and b tracks with their gate straps. The inner rows take their supply from a met1 bar on their rail side,
tied to the rail by met2 past both ends of the legs. Two met2 jumpers at 2.1 and 2.9 µm into a group join
the inner row's n2, n1 and u bars to the outer row's, so the group still shares its stack nodes as the LVS
netlist has them. The node straps land on all four y bars. A group is as wide as its outer row, which takes
the odd pattern.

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

The cell is 67.95 µm wide and 22.61 µm high. The rows, from the vss rail up, are at these heights. Beside the
legs the switch nfets take 0.70 to 3.39 µm and the switch pfets 16.57 to 21.94 µm.

| row | height (µm) |
|---|---|
| vss rail, ptap | 0 to 0.48 |
| outer leg nfets | 0.70 to 1.90 |
| leg gate tracks s, a, b | 2.56 to 3.36 |
| inner leg nfets | 4.02 to 5.22 |
| inner vss bar | 5.52 |
| lower bus (7 bits) | 5.92 to 8.32 |
| lower unit row | 9.12 to 9.96 |
| spine | 10.02 to 10.62 |
| upper unit row | 10.68 to 11.52 |
| upper bus (6 bits) | 12.32 to 14.32 |
| inner vdd bar | 14.72 |
| inner leg pfets | 15.02 to 17.42 |
| leg gate tracks b, a, sb | 18.08 to 18.88 |
| outer leg pfets | 19.54 to 21.94 |
| vdd rail, ntap | 22.13 to 22.61 |

Along the cell the legs take 21.73 to 46.21 µm and the unit columns 2.01 to 65.94 µm, with the dummies at 0.85
and 67.10 µm. This is lower than the floorplan's 25 to 30 µm because each side of the spine holds a single
unit row.

## Ring

The top cell stacks the stages in rows 0, 4, 1, 3 and 2 from the bottom, every other row flipped so that
neighbours share rails, and the inverter strip sits above the top row on the shared vdd rail. Each node
leaves its spine on met3 in a column of its own inside the leg area and lands on the next stage's a track,
so no route spans more than two rows. The routes are 37.86 µm (p0, p1, p3), 31.94 µm (p4) and 13.28 µm (p2).
In stage 0 the four second inputs are joined below the array on met3 as en. In stages 1 to 4 a met4 jumper
ties each b stub to its band line and the base leg's to vdd. The block is 67.95 by 116.55 µm. Every port
is labelled on metal in the top cell.

## Checks and figures

All figures come from commit 3763d31 (run folder /work/runs/layout2, where nodes.txt lists them with their
commands). Magic's full DRC finds nothing in `dco`, and `signoff run signoff/dco.toml --only drc,lvs,pex`
passes. The stage figures come from `signoff extract` on `dco_stage` alone, against stage 0 of the schematic.

The extracted ring node carries the wire capacitance below, summed over every capacitor that touches it in
`signoff extract`. A node's total is its own stage's spine side, the next stage's input and the route between
rows.

| node | wire C (fF) |
|---|---|
| y inside one stage | 69.69 |
| a inside one stage | 29.06 |
| p0 | 104.22 |
| p1 | 103.85 |
| p2 | 100.93 |
| p3 | 104.72 |
| p4 | 101.91 |

Inside the stage, 21.1 fF of y goes to the legs' stack nodes, 18.2 fF to vss, 15.3 fF to the bank's channel
nodes, 4.0 fF to vdd and the rest to the band, code and input lines. The largest parts are the poly of the 95
gate columns around their contacts (about 0.15 fF a unit) and the y and u straps side by side in the P
fingers. With one finger a device the legs take twelve patterns instead of six, each with its own straps, so a
ring node carries about 19 fF more than in the wide-finger layout (caa1eb2, 84.97 fF on p0). The schematic's
estimate of 40 fF, 0.70 fF a leg and 0.15 fF a unit comes to 85.3 fF, about 17 fF short of the drawn node.

The extracted DCO has 1,991 transistors, one a finger or unit. Merged over parallel devices on the same nodes
they are 322: the schematic's 321 (five stages of 63 and three inverters) and the 20 dummy units, whose
terminals are all on vss. `signoff extract` does not merge them, so a simulation of its netlist carries all
1,991.

The spine's resistance is not in the C-only extraction, so we estimate it by Elmore from the drawn geometry,
with every unit on. The farthest unit of coarse bit 6 sits 23.44 µm of spine (4.88 Ω) past the outermost
strap and sees 0.45 ps through the spine and 0.60 ps through its own stub (contact, via and 93.5 Ω of gate
poly), 1.05 ps in all, against 0.61 ps for the nearest unit of the bit. The straps and vias from the outer
rows' bars add 1.38 Ω in front of the whole node, 0.64 ps at 463 fF, and the inner rows' bars, nearer the
spine, can only lower this. The calculation and its inputs are in /work/runs/layout2/elmore.txt.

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
