# Loop: run rates of the two-run form

The loop bench now runs short fit decks, then the settling run and the in-lock run side by side, one thread
each. Before the split between the two runs is frozen, both rates were measured at tt on the schematic, on the
8-core machine while six to eight other simulations ran on it (load average about 5), so cpu time includes
the slowdown of a shared machine.

| run | simulated ns | cpu s | s a ns |
|---|---|---|---|
| fit decks, nine bare DCO decks and one loaded-ring deck | 286 | 611 | (mostly parsing, see below) |
| settling run, 43 reference cycles, behavioural ring and divider, rislok_periphery on transistors | 1,685 | 2,942 (50.1 min wall, parsing included) | 1.75 |
| in-lock run, 13 reference cycles, rislok_main on transistors | at least 201 of 483 | 2,530 (195 s of parsing and operating point, then 2,334 s of transient) | at most 11.6 |

The settling run was finished by hand from the bench's own deck after the bench had been stopped, and ran
alone for its last 25 minutes. The in-lock rate was read
from the logic's waveform file, which Icarus writes in blocks, so it is a bound: the in-lock run had simulated
at least 201 ns after 2,334 cpu seconds of transient. The in-lock run was stopped unfinished
after 44 cpu minutes, because the bench's time limit would have ended it a few minutes later.

## The split

At these rates the two runs do not fit the budget of 30 cpu minutes a corner:

| part | cpu minutes |
|---|---|
| fit decks | 10.2 |
| settling run (measured) | 49 |
| in-lock run (483 ns at up to 11.6 s a ns, with parsing) | up to 96 |
| total | up to 155 |

The budget assumed 0.37 s a ns for the settling run and 3.1 s a ns for the in-lock run, the rates measured on the
first loop. Leaving the output buffer out of the settling run did not bring its rate below the 1.1 s a ns of the
first loop's settling run on this machine, so the cost of that run is in the transistor periphery (about 930
devices) at a 20 ps step over 1.7 µs, not in the buffer. Both runs step at the 20 ps limit almost everywhere
(about 2,400 accepted points for 45 ns of the settling deck), so their cost is devices times steps.

The bench's own lead-in is already at its shortest. The logic needs a reference edge in reset to raise run
(edge 0), the phase sync restarts the ring on the next edge (edge 1), and the logic must be out of reset and
in its blank state by edge 2, so cycle 0 is edge 2 in both runs. The in-lock run stops 1.5 ns after the edge
that carries the correction of its tenth cycle (483 ns, where the first form ran 523 ns).

## KLU and the settling run's step

Two changes were then measured on the first 150 ns of the same decks at tt (old five-bit logic, ten ngspice
runs sharing the 8 cores), cpu seconds after the 32 s of parsing and operating point:

| run | solver and step limit | s a ns |
|---|---|---|
| settling | default solver, 20 ps | 1.43 |
| settling | KLU, 20 ps | 1.22 |
| settling | KLU, 100 ps | 0.83 |
| in-lock, first 44 to 61 ns | default solver, 20 ps | about 4.7 |
| in-lock, first 44 to 61 ns | KLU, 20 ps | about 3.7 |
| in-lock, first 44 to 61 ns | KLU, 33 ps | about 3.4 |

Every loop deck now uses KLU. The settling run's step limit is 100 ps, because its ring and divider are phase
integrators and the periphery's edges are left to the truncation-error control. With 100 ps the run takes
about 3,900 points for 150 ns, so its steps are no longer set by the limit. The transistor decks (fit decks and
the in-lock run) keep 20 ps, because 33 ps gained only 8% and would move the ring period by about 0.15% against
the fits. On the ring-domain logic a short in-lock run of rislok_main (164 ns) then took 15 cpu minutes, about
4.3 s a ns after 195 s of parsing, so the ten-cycle in-lock run needs about 38 cpu minutes.

## Open

The in-lock run alone is over the loop bench's budget of 30 cpu minutes a corner. Its cost is the device count
of rislok_main (the reference copy now carries a whole stage 0 with its banks) times the steps of a transistor
ring at 20 ps, and neither can be cut without changing what the run shows.
