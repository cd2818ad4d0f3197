# Counter: ripple stages at the hot fast crossing

## What failed

The counter bench at ff, 125 C and 1.71 V, a crossing of the specification's ranges that CI does not run,
read a count error of 3201 tenths against a limit of one tenth (slowest replica at 213.5 MHz,
schematic with wire loads). Every other corner and crossing read one tenth.

## Cause

Stages 0 to 3 of the ripple counter were TSPC toggle flops (cnt_tff), sized from a droop measured at ss and
125 C, where a floating node lasts about 300 ns. The fast process leaks far more at 125 C. Stage 2 is clocked
by q1, which stays high for eight ring cycles (37.5 ns) behind the slowest replica. In that phase node a
floats low and leaks up until the evaluate nfet conducts, the precharged node b falls, and q2 flips with
its clock still high. The stages behind it take that as a carry, so the count jumps by tens to hundreds.

We measured the retention on one cnt_tff, clocked from a 50 ohm source through two inverters and loaded
like a ripple stage (the clock of the next stage and a copy flop input), with clock phases of 200 ns. The
same deck held a cnt_tffs beside it. Both ran on the schematic with the kit's models at each condition:

| condition | node b, clock high | q flips, clock high | qb drift, clock low | q flips, clock low |
|---|---|---|---|---|
| ff, 125 C, 1.71 V | 0.1 V down at 16.8 ns, below mid-supply at 28.1 ns | 28.6 ns | 0.10 V at 9.4 ns, 0.24 V at 18.8 ns | 139 ns |
| ss, 125 C, 1.71 V | within 0.1 V for 200 ns | no | at most 0.16 V in 200 ns | no |
| tt, 25 C, 1.8 V | within 0.1 V for 200 ns | no | at most 0.01 V in 200 ns | no |

The clock-low columns are for qb floating low, the only state the deck reached in that phase. The static
flop toggled once on each rising edge and never otherwise at all three conditions.

Stage k sees a clock phase of 2^(k+1) ring cycles. Behind the slowest ring of each condition the phases of
stages 0 and 1 are:

| condition | slowest ring (MHz) | from | stage 0 phase (ns) | stage 1 phase (ns) |
|---|---|---|---|---|
| tt, 25 C, 1.8 V | 200.2 | dco bench, tt | 10.0 | 20.0 |
| ss, 125 C, 1.71 V | 146.5 | dco bench, ss | 13.7 | 27.3 |
| ff, -40 C, 1.89 V | 259.6 | dco bench, ff | 7.7 | 15.4 |
| ff, 125 C, 1.71 V | 213.4 | counter bench, slowest replica | 9.4 | 18.8 |

The other crossings are either cold (-40 C), where leakage is far below that at tt, or ss at 125 C and
1.71 V, which is the ss row. Only the hot fast crossing comes near the TSPC retention. There stage 1 is
high for 18.8 ns, just past the 16.8 ns at which node b starts to fall, and stage 2 for 37.5 ns, past the
28.6 ns at which the flop flips.

## Fix

Stages 1 to 3 now use the static toggle flop cnt_tffs, like stages 4 to 7, so every stage whose clock
phase can reach 18.8 ns holds its state for any phase. Stage 0 stays TSPC. Its longest phase is 9.4 ns at
the hot fast crossing, a third of the 28.6 ns at which a TSPC stage flips there and about half of the
16.8 ns at which node b starts to fall. Keeping it also keeps the hold timing against the copy register
(see "Counter: copy register takes the new ripple bit"). The prescaler, the copy and count registers and
the read path are unchanged. The bench presets the stored nodes of the static stages in the same way as
for stages 4 to 7.

A static stage is slower than a TSPC one, so we checked that the ripple still settles before the copy
register takes it. In a run of the counter deck at ff (-40 C, 1.89 V) on its fastest ring, 1122 MHz, with
only the first of its four runs and the ripple bits written out, an eight-stage carry settled 1161 ps after
the ckq rise, and the next ckq rise came 2398 ps later (copy period 3565 ps). Bit 0 moves 227 ps after ckq
and each static stage adds 128 to 153 ps.

With the change the counter bench gave (`signoff sim signoff/rislok.toml counter --corner C`, schematic):

| corner | ring | count_error_tenths | carry_lengths_covered | undefined_reads | cpu_min | wall (min) |
|---|---|---|---|---|---|---|
| tt | fastest, 846.9 MHz | 1 | 8 | 0 | 4.22 | 4.3 |
| ss | slowest replica, 147.8 MHz | 1 | 8 | 0 | 4.95 | 5.0 |
| ff | fastest, 1124.1 MHz | 1 | 8 | 0 | 5.28 | 5.4 |
| ff, 125 C, 1.71 V | slowest replica, 213.4 MHz | 1 | 8 | 0 | 5.37 | 5.5 |

The last row was run with `--corner ff --at temp=125 --at vdd=1.71`, as in the crossing script. The
counter bench at the other crossings of that script (one run at a time, `--samples 0 -j 1`) also gave one
tenth with every carry length covered and no undefined read:

| crossing | ring | count_error_tenths | cpu_min | wall (min) |
|---|---|---|---|---|
| ss, -40 C | fastest, 610.4 MHz | 1 | 3.80 | 3.9 |
| ss, -40 C, 1.89 V | fastest, 754.5 MHz | 1 | 3.00 | 3.1 |
| ff, -40 C, 1.89 V, passives high | fastest, 1124.1 MHz | 1 | 5.05 | 5.1 |
| ss, 125 C, 1.71 V, passives low | slowest replica, 147.8 MHz | 1 | 4.48 | 4.5 |

The dco bench at tt (`--corner tt`), whose ring carries the counter's taps and capture flops as loads,
gave a lowest frequency of 200.2 MHz, a highest of 827.9 MHz and a smallest band overlap of 6.48%, the
same as in the last whole sign-off run. The change sits behind the prescaler, so the ring does not see it.

## Withdrawn, then back

In the whole sign-off run of commit c4ea793 the loop and step benches stopped at ss with "fit_loaded.sp: the
ring did not restart". The loaded fit deck holds the whole counter beside the ring. With the static stages its
operating point at ss came out of true gmin stepping (dynamic gmin stepping failed) with en high and p0 at
0.86 V, the ring's own DC point with stage 0 enabled, although run was low and the deck asked for a parked ring
by a nodeset of en and p0. The ring then never restarted on edge 0, so the static stages were taken out again
(commit 337077e) and the hot fast crossing was open once more.

The static stages are back now. The loop decks start from a park that the operating point cannot lose, an
initial condition held on en, p0 and the phase sync's stop flops, with en kept low by a switch until just
before the designed restart edge. "Loop: parked decks held by an initial condition" gives the checks of the
fit, settling and in-lock decks at tt, ss and ff. The ring has changed since the runs above, so the counter
bench was run again on the current ring (`signoff sim signoff/rislok.toml counter --corner C -j 1`,
schematic):

| corner | ring | count_error_tenths | carry_lengths_covered | undefined_reads | cpu_min | wall (min) |
|---|---|---|---|---|---|---|
| tt | fastest, 978.2 MHz | 1 | 8 | 0 | 1.61 | 1.6 |
| ss | slowest replica, 149.2 MHz | 1 | 8 | 0 | 1.75 | 1.8 |
| ff | fastest, 1261.5 MHz | 1 | 8 | 0 | 1.84 | 1.9 |
| ff, 125 C, 1.71 V | slowest replica, 216.3 MHz | 1 | 8 | 0 | 1.68 | 1.7 |

At tt, ss and ff the rings and figures are those of the whole sign-off run of commit cef67c5, which had the
TSPC stages. The crossing run of commit 5ce86de then ran the counter bench at all five crossings on the current ring, and it read 1 tenth at each ("Block benches at the crossings of the corners"). The dco bench at tt gave 204.992 MHz
lowest, 958.908 MHz highest and 7.8714% smallest overlap, where the earlier ring above gave 200.2, 827.9 MHz
and 6.48%. Every one of its rows, fine step (0.13471%) and fine range (2.70887%) included, matches that whole
run to the last digit, so the ring still does not see the stages behind the prescaler. It took 1.39 cpu
minutes.

The whole loop bench at ss with the static stages and the held park (`signoff sim signoff/rislok.toml loop
--corner ss -j 1`) restarted the ring on edge 0 in its fit deck and on edge 1 in both runs, locked from cycle 9
and gave no count error and no wrong-sign correction, with an in-lock peak of 30.3 ps. The loaded fit deck
gave the same fit as with the TSPC stages.
