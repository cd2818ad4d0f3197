# DCO layout

The main DCO is drawn by one Magic script, `layout/dco.tcl`. It draws one ring stage, `dco_stage`, a strip of
three band-complement inverters, `dco_bandinv`, and the top cell `dco`, which places the stage five times and
routes the ring. The script is run from `build/layout` and leaves `dco_stage.mag`, `dco_bandinv.mag`, `dco.mag`
and `dco.gds` there:

    cd build/layout && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/dco.tcl

Every size sits in the variables at the top of the script (leg multipliers and patterns, leg device widths, unit
and switch sizes, the bank's chunk order), and the geometry follows from them. A larger leg multiplier or unit
width makes the cell taller and leaves its width, and so the node's length, as it is.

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
leg gets two fingers a pattern and the legs of a group share u, n1 and n2. The base leg and band 2 take two
patterns, bands 0 and 1 one each. The finger width is m·W divided by the fingers, so the legs grow across the
node.

| group | m | patterns | pfet finger | nfet finger |
|---|---|---|---|---|
| base | 16 | 2 | 4.80 µm | 2.40 µm |
| band 0 | 4 | 1 | 2.40 µm | 1.20 µm |
| band 1 | 9 | 1 | 5.40 µm | 2.70 µm |
| band 2 | 19 | 2 | 5.70 µm | 2.85 µm |

Each bit's switches sit under its code line, the nfet at the vss rail and the pfet at the vdd rail, and one
chain (met2, then met3 across the unit rows, then met2) ties both to the bit's bus. Coarse bits 0 to 3, 5 and 6
are on the left of the legs and the fine bits and coarse bit 4 on the right. The code lines and the band
lines are met4 and run straight through the cell, so the five stages share lines of equal length and via
count.

The cell is 67.95 µm wide and 22.14 µm high. The rows, from the vss rail up, are at these heights.

| row | height (µm) |
|---|---|
| vss rail, ptap | 0 to 0.48 |
| leg nfets and switch nfets | 0.70 to 3.55 |
| leg gate tracks s, a, b | 4.21 to 5.01 |
| lower bus (7 bits) | 5.46 to 7.86 |
| lower unit row | 8.66 to 9.50 |
| spine | 9.56 to 10.16 |
| upper unit row | 10.22 to 11.06 |
| upper bus (6 bits) | 11.86 to 13.86 |
| leg gate tracks b, a, sb | 14.31 to 15.11 |
| leg pfets and switch pfets | 15.77 to 21.47 |
| vdd rail, ntap | 21.66 to 22.14 |

Along the cell the legs take 23.18 to 44.77 µm and the unit columns 2.01 to 65.94 µm, with the dummies at 0.85
and 67.10 µm. This is lower than the floorplan's 25 to 30 µm because each side of the spine holds a single
unit row.

## Ring

The top cell stacks the stages in rows 0, 4, 1, 3 and 2 from the bottom, every other row flipped so that
neighbours share rails, and the inverter strip sits above the top row on the shared vdd rail. Each node
leaves its spine on met3 in a column of its own inside the leg area and lands on the next stage's a track,
so no route spans more than two rows. The routes are 39.03 µm (p0, p1, p3), 29.81 µm (p4) and 14.47 µm (p2).
In stage 0 the four second inputs are joined below the array on met3 as en. In stages 1 to 4 a met4 jumper
ties each b stub to its band line and the base leg's to vdd. The block is 67.95 by 114.20 µm. Every port
is labelled on metal in the top cell.

## Checks and figures

All figures come from commit caa1eb2 (run folders /work/runs/layout/stage and /work/runs/layout/dco).
Magic's full DRC finds nothing in `dco_stage` or `dco`, and `signoff run --only drc,lvs` passes on both.

The extracted ring node carries the wire capacitance below, summed over every capacitor that touches it in
`signoff extract`. A node's total is its own stage's spine side, the next stage's input and the route between
rows.

| node | wire C (fF) |
|---|---|
| y inside one stage | 56.45 |
| a inside one stage | 22.51 |
| p0 | 84.97 |
| p1 | 84.91 |
| p2 | 81.31 |
| p3 | 84.63 |
| p4 | 82.86 |

Inside the stage, 17.0 fF of y goes to vss, 15.6 fF to the bank's channel nodes, 14.8 fF to the legs' stack
nodes and the rest to the band, code and input lines. The largest parts are the poly of the 95 gate columns
around their contacts (about 0.15 fF a unit) and the y and u straps side by side in the tall P fingers (about
0.35 fF a leg), so a larger leg multiplier adds to the second part only through taller fingers.

The extracted DCO has 1,631 transistors, one a finger or unit. Merged over parallel devices on shared nodes
they are 321, the schematic's count (five stages of 63 and three inverters). `signoff extract` does not merge
them, so a simulation of its netlist carries all 1,631 (see the note on legs with m on the subcircuit call).

The spine's resistance is not in the C-only extraction, so we estimate it by Elmore from the drawn geometry,
with every unit on. The farthest unit of coarse bit 6 sits 24.88 µm of spine (5.18 Ω) past the outermost
strap and sees 0.49 ps through the spine and 0.60 ps through its own stub (contact, via and 93.5 Ω of gate
poly), 1.09 ps in all, against 0.60 ps for the nearest unit of the bit. The straps and vias from the legs
add 1.36 Ω in front of the whole node, 0.60 ps at 444 fF. The calculation and its inputs are in
/work/runs/layout/elmore.txt.

## Failures met

The leg fingers first ended 0.13 µm past their diffusion while the gate contact pads sat 0.36 µm out, which
left a poly gap below the spacing rule at every finger. A poly strip now joins each finger to its pad.

All five stages first landed on top of one another, because `box values 0 y 0 0` makes a box whose lower
left corner is the origin whatever y is. The box is now a point at the instance's corner.

The rail taps of two flipped rows first sat 0.10 µm apart across the shared rail. The taps now sit 0.14 µm
in from the cell's edge and the tap diffusion is 0.40 µm wide, so neighbouring taps are 0.28 µm apart.

The script first painted onto the `.mag` files of an earlier run. Each cell is now deleted before it is drawn.
