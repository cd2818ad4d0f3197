# Loop: run time and the choice of form

The closed-loop bench runs the two-run form that the specification allows where the full run would pass 30
minutes a corner. The full form, 40 cycles with every analog block on transistors, misses that by a wide margin
on this machine, as the numbers below show.

## What the bench ran in its first form

The first form of the bench took its FEA preset from transistor replicas and ran these decks. The bench has
since been restructured (see the note on the two-run rates), and the measurements below are those of the first
form.

| step | deck | what is transistors |
|---|---|---|
| band scan | eight decks, the bare main DCO at coarse 0 and T in one band each | DCO |
| band check | one deck per setting, the loaded main ring at coarse 0 and T in every band within 100 tenths of the best bare margin | DCO, counter, divider, phase sync, output buffer into 500 fF, reference buffer |
| replica counts | one deck per replica (replica_low, replica_high of the analog top) counted over reference edges 1 to 5 | replica with its header, counter, divider and buffer; reference buffer |
| fine step | the loaded main ring at coarse 64, fine 0 and 16 | as the band check |
| restart | rislok_main at the FEA preset, stopped and restarted on reference edge 1 | all of rislok_main |
| settling run | rislok_periphery with a behavioural ring, prescaler and divider, logic through d_cosim, 43 reference cycles | reference buffer, matched reference, phase sync, bank latch, detectors, output buffer |
| in-lock run | rislok_main with the logic through d_cosim, 13 reference cycles, the last 10 after a 60 ps offset | all of rislok_main |

## Measurements

All runs at tt on transistors, on an 8-core machine shared with other simulations (load average 6 to 10), so
wall time is close to cpu time and both are given where measured.

| run | simulated | cpu | wall |
|---|---|---|---|
| five-cycle closed loop, rislok_analog (4,800 devices) and the logic, 8 reference cycles | 323 ns | stopped unfinished after 2 h 37 min | 2 h 42 min |
| band scan, 8 decks | 20 ns each | 105 s | 105 s |
| band check, bands 4 and 5, 4 decks | 45 ns each | 441 s | 441 s |
| replicas L and H, fine step, 4 decks | 242 ns and 45 ns | 1,000 s | 1,000 s |
| restart, rislok_main | 85 ns | 266 s | 266 s |
| settling run | 1,723 ns | 1,967 s | 1,987 s |

A 40-cycle run of rislok_analog would take more than 13 hours at the rate of the five-cycle run, so the full form
is out of reach and the two-run form stands at every corner.

## Why the decks are slow

Two things set the cost, and neither can be traded against accuracy without changing a figure:

- The kit's continuous models place the binned model cards inside each device subcircuit, with parameters that
  depend on the instance, so ngspice builds a private copy of the model set for every device. Memory grows by
  about 0.8 MB a device and parsing grows faster than linearly: 1.5 s for one DCO (246 devices), 4.4 s for two,
  26.5 s for four and 85.6 s for eight. rislok_analog alone takes 4.8 GB. Many small decks are therefore much
  cheaper than one large deck, which is why the preset steps are split as above.
- Device evaluation. A loaded ring (about 1,300 devices) costs about 1.5 s of cpu a simulated nanosecond at a
  20 ps step.

Options that were tried and rejected: `bypass=1` ran 2.25 times faster but moved the ring period by +1.5%
(1652.6 ps against 1628.9 ps on the same deck), also with `reltol=1e-4`. KLU gave no gain at this size (34 s
against 39 s). A 30 ps maximum step moved the period by +0.24% against 10 ps, 20 ps by +0.09%, so every deck
uses 20 ps, within the T/50 that frequency needs.
