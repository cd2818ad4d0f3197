# DCO stage floorplan and ring-node wire load

The first schematics put 8 fF of wire on each ring node. A node holds only about 300 to 380 fF at band 7 and
code 0, so the wire of the drawn stage is a large share of it and has to be on the schematic before the band
plan is frozen. This note gives the stage cell's floorplan and, from it, the wire on each ring node by Magic's
sky130A extraction values. The band plan with this load is in the band-plan note.

## Floorplan

One stage cell (`dco_stage`) is drawn once and placed five times. The node is a met2 spine running the width of
the cell at half its height. The legs sit in the middle of the cell, so the node is driven from its middle, and
the bank is split into a left and a right half with rows of fingers above and below the spine.

| item | planned |
|---|---|
| cell | about 58 um wide and 30 um high |
| node spine | met2, 0.4 um wide, 58 um long |
| legs | P strip above the spine and N strip below, 11 mirrored patterns of six gates (base 4, band groups 1, 2 and 4), every device two fingers a pattern |
| bank | fingers of up to four units (coarse 33, fine 17), in four rows of about 11 um beside the spine, dummies at both outer ends |
| code and band lines | met3, vertical through all five stages at fixed x |
| stage order | rows 0, 4, 1, 3, 2 from the bottom, so that no ring route spans more than two rows |

Legs and units grow across the node. A group's finger count along the spine is fixed and its finger width is
m · W / fingers, and a bit's finger count is fixed while the unit width sets the finger width. The spine length
therefore does not grow with drive or bank, which is what keeps the top band's limit f_w / (1 − F/C) clear of
the target (band-plan note).

## Wire on one ring node

Magic's values used are, in aF/um² of area and aF/um of perimeter: poly 106.1 and 55.3, li 37.0 and 40.7,
met1 25.8 and 40.6, met2 17.5 and 37.8, met3 12.4 and 41.0, met2 over met1 133.9, met3 over met2 86.2. Side
coupling is s / (d + offset) aF/um at spacing d: met1 44 and 0.25, met3 74 and 0.40.

| part | geometry | fF |
|---|---|---|
| spine | met2 0.4 × 58 um, a quarter of it over other met1 | 5.6 |
| leg outputs | 33 met1 stubs 0.23 × 1.5 um from the drains to the spine, half their length beside other met1 at 0.3 um | 8.3 |
| bank gate combs | four met1 combs 0.3 × 11 um beside a channel bus at 0.3 um | 7.4 |
| next stage's inputs | 44 poly gate ends, pads and li, two met1 straps 0.23 × 30 um with one neighbour at 0.3 um | 18.2 |
| route to the next stage | met3 0.4 × 60 um (two rows), one code line beside it at 1 um | 8.4 |
| fixed part | | 47.9 |
| each leg | 1.5 um of drain contact column in li (1.2 um in P, 0.3 um in N), both edges | 0.12 |
| each bank unit | a quarter of a finger's gate end, pad, li and contact | 0.05 |

With 48 legs, 127 coarse and 63 fine units that is 47.9 + 5.8 + 6.4 + 3.2 = 63.3 fF a node, the first
estimate. The schematic
carries it on each node as `wire_fixed + wire_leg · legs + wire_coarse · 127 + wire_fine · 63`, so a change of
leg count or of bank moves the load with it. The route term takes the longest (two-row) route for every node.
The bank's own wire stays on the units' channel nodes, which are held at a rail while a unit is on or off.

## Estimate against the drawing

Each drawing was extracted with `signoff extract signoff/dco.toml dco` and the capacitors on each ring node
summed. The first drawing came out a third over the estimate, more than the fifth that the plan allows, so the
estimate was taken from the drawing from then on and the band plan sized again on it.

| step | estimate (fF) | drawn p0 to p4 (fF) | layout commit |
|---|---|---|---|
| floorplan above; legs of 1.2 and 0.6 µm in six wide-finger patterns, every unit a column of its own | 63.3 | 81.3 to 85.0 | caa1eb2 |
| legs one finger of 2.4 and 1.2 µm a device in twelve patterns on two rows a side | 85.3 | 100.9 to 104.7 | 3763d31 |
| coarse unit 1.12 µm, fine unit 0.50 µm | 104.1 | 102.6 to 106.5 | 3f1e341 |
| one node strap, u bars away from the y bars, a tracks at the edge, met4 routes | | 90.9 to 93.5 | 2d9a684 |
| legs of 2.8 and 1.4 µm, coarse unit 1.30 µm, fine unit 0.60 µm | 96.8 | 94.0 to 96.8 | 4079894 |

The floorplan had bank fingers of four units, and the drawing gave every unit a column and a gate contact of
its own under the spine, about 0.15 fF a unit where the floorplan had 0.05. The leg block came out larger too:
the y and u diffusion straps side by side in the P fingers and the gate tracks beside the a track couple into
the node, about 18 fF to the legs' own stack nodes alone. The schematic now carries 21.7 fF fixed, 1.94 fF a leg
and 0.15 fF a unit, which is the largest drawn node (p0) at the final sizes, and the reference copy's stage 0
carries the same.

The first extraction also showed that the drawn ring ran about a fifth faster than its schematic with no wire
at all, which the note on the extracted ring's speed explains. Since then the schematic's legs are the drawn
fingers, and the extracted range rows agree with the schematic's (see the band-plan note).
