# lockdet: window buffers at long channel length

## What failed

The first delay unit used two inverters at L = 0.5 µm to reach about 60 ps a buffer. On the window bench at tt
(schematic, M = 8) in_window never rose: each buffer took about 370 ps, so the M = 8 edge arrived after the end of
the run, and the NAND muxes driving the large buffer inputs slowed to about 80 ps a gate.

## Cause

A chain of minimum-width inverters at L = 0.15 µm already gives 71 ps a buffer at tt (56 ps at ff, 98 ps at ss) in
a standalone chain with 1 fF of wire per node, and the delay grows much faster than linearly with L.

## Fix

The buffer uses L = 0.15 µm with nfet 0.8 µm and pfet 1.9 µm, which makes the fixed wire load a smaller share of
each node. The window bench at tt then gives TLD = 503 ps at M = 8.

With the same sizes the window bench (schematic, no mismatch) gives 658 ps at ss and 395 ps at ff. The window is
centred about 25 to 46 ps early, which is the setup time of the two flops.
