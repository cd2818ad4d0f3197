# Layout: a rebuilt drawing that kept the old one

## What failed

A planted fault that narrowed a drawn strip in a layout script was not caught: after the patch, the build
wrote a new GDS, and LVS still found the old device width.

## Cause

Magic's `load NAME` reads NAME.mag from the current folder when there is one, so the script painted its
shapes over the drawing of the last build, and the old, wider strip stayed under the new one. Subcells that a
script loads by name are taken from the folder in the same way.

## Fix

`make layout` empties `build/layout` before Magic runs the script there. Magic also exits 0 after an error
in its script, so the target fails on an `Error` line in `build/layout/magic.log` or on a missing GDS. With
that, the narrowed strip failed LVS on its width in the fault run of the test cell.
