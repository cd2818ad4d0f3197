# DCO: the extracted ring ran a fifth faster than its schematic

## What failed

The first extracted DCO (layout commit 206dfee, legs of 1.2 and 0.6 µm drawn as fingers of 2.4 to 5.7 µm) gave
a higher range than the schematic with 8 fF of wire on each node, although the drawing puts 81 to 85 fF there:
758.6 against 712.7 MHz at the top of band 7 at ss, and 311.7 MHz at the bottom of band 0 at ff, over the
300 MHz of the extracted row. With the schematic given the drawn wire, the two differed by 20 to 25%.

## Cause

The range deck at tt was run on four netlists side by side (run folder /work/runs/lead/cmp): the extracted
DCO with and without its capacitors, and the LVS netlist with the legs written out, with and without 85 fF a
node. Without any capacitors the extracted ring still ran 21% faster than the schematic (268.7 against 221.6 MHz
at band 0 and code 127). Two things made up the difference:

- The kit's models set the threshold and the bin of a device from its W. A drawn finger of 4.8 µm has a lower
  threshold than the schematic's 1.2 µm legs that it stands for (the pfet's narrow-width term alone is 1.013
  against 1.135 times its threshold shift), so the same total W drives harder. Written with the drawn finger
  widths, the schematic gave 244.1 MHz.
- The schematic leaves carried xschem's default of 0.29/W diffusion squares (nrd, nrs), where a device that
  Magic extracts takes the kit's own default of 0.14/W. With that too, the schematic gave 268.8 MHz, within
  0.1% of the extracted ring without capacitors, at every band.

## Fix

A device of `dco_leg` is now one drawn finger (first 2.4 and 1.2 µm, after the band plan 2.8 and 1.4 µm), with
the drawn diffusions shared between fingers (0.165 µm of diffusion a µm of W on each side, perimeter W + 0.33 µm),
and the DCO's leaves carry nrd = nrs = 0.14/W as the extraction does. A band group's m is its finger count,
which is even because each drawn pattern gives every device two fingers. The schematic then predicts the
extracted ring within about 1% (band 7 at ss 689.1 against 693.4 MHz at 104 fF, commit fe6c627 and layout
3763d31), and the band plan was redone on it.
