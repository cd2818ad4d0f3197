# Loop: run time and the choice of form

The loop bench times a five-cycle closed-loop run at the corner (every analog block as transistors, the logic
through d_cosim, replicas and their counters gated off) and extrapolates it to the 40 cycles of the settling
run. Up to 30 minutes it runs the full form. Past that it runs the two-run form: the settling run with the
behavioural ring, prescaler and divider fitted to the FEA preset run at the corner, then ten reference cycles on
transistors alone from the settled codes with a 60 ps offset. The bench prints the measured time and the choice
in its log.

## Measurement

Not measured yet. The transistor run needs spice/dco.spice, spice/lockdet.spice and spice/outbuf.spice, which
do not exist yet, so the bench stops with "blocks missing" and every loop row stays unmeasured. The figure and
the choice go here from the first tt run that has all blocks.

| run | corner | cycles | wall time |
|---|---|---|---|
| settling run, behavioural ring and divider, behavioural detectors, logic through d_cosim | tt, placeholder period table | 42 | 7 s |
| five-cycle run on transistors | tt | 5 | not run |
