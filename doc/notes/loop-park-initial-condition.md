# Loop: parked decks held by an initial condition

Every deck of the loop bench starts with the ring parked: en low, p0 high and the phase sync waiting for the
reference edge that restarts the ring. That edge is edge 0 in the fit decks, where the run request rises at
0.5 ns, and edge 1 in the settling and in-lock runs, where the logic raises run on the falling reference edge
after edge 0. The deck has to reach that state through its operating point, with the counter, the bank latch
and the phase sync's flops all free to settle where the steppings put them.

## What failed

The decks asked for the park by a nodeset of en and p0 and, since the fix in "Loop: operating point of the
parked decks at ss and ff", by a switch that held en low until 0.4 ns. With static ripple stages 1 to 3 in the
counter (see "Counter: ripple stages at the hot fast crossing") that park was lost in three ways:

- In the whole sign-off run of commit c4ea793, before the switch, the loaded fit deck at ss came out of true
  gmin stepping with en high and p0 at 0.86 V, and the ring never restarted on edge 0.
- With the switch, the loaded fit deck at tt came out of dynamic gmin stepping with both stop flops of the
  phase sync set. en rose at 0.51 ns as soon as the switch let go, and the ring never stopped for edge 0.
- At ss the same park left the stop flops at 0.85 V, the balance point of their latches (the first flop in the
  fit deck, both in the in-lock deck). They fell low only 0.5 to 1.9 ns after the switch had opened.

An initial condition on en and p0 alone, with the same 0.4 ns switch, set both stop flops of the in-lock deck
at ss, and the ring ran from 0.51 to 4.9 ns before the restart on edge 1.

The settling run, which has no counter, lost its park at every corner of the whole sign-off run of commit
cef67c5 too. en was high from about 0.5 ns until 2.2 ns at ff and 4.1 ns at tt and ss, where the behavioural
ring ran one extra cycle, and the ring then restarted on edge 1 as designed.

## Cause

The phase sync holds en low only while its start flop is clear, its second stop flop is clear and p0 is
high. A low run clears the start flop directly, so it is clear at every operating point. The stop flops are
clocked by the falling p0 and have no clear, so at the operating point each latch can take either state or
its balance point, and they keep it until p0 falls. A nodeset only seeds the first iterations, and the
steppings are free to leave it. Which state they reached depended on the rest of the deck, so a change in the
counter, far from the phase sync, was enough to move it.

The settling run's behavioural ring starts exactly at its stop phase, which its hold reads as just past the
stop, so it runs on one whole cycle after the operating point and p0 is low from 0.06 to about 2 ns. At
0.4 ns the switch let go of en while p0 was low, and en rose.

## Fix

The park is now an initial condition on en (0), p0 (vdd) and the outputs of both stop flops (0). ngspice
holds an initial condition through every iteration and every stepping of the transient's operating point,
and lets it go when the transient starts. The switch on en now stays closed until 100 ps before the
restart edge, which is 0.9 ns in the fit decks and 40.9 ns in the settling and in-lock runs. run rises before
that in every deck (0.5 ns in the fit decks, 22.6 to 22.8 ns from the logic in the runs), so the phase sync
still sees the run request ahead of its restart edge, as before.

We checked the park on copies of the decks of the whole sign-off run of commit cef67c5, with the static stages
in and cut to 4 ns (fit) or 45 ns (settling and in-lock), ngspice alone with the sign-off run's start-up file.
Each row gives the operating point, en and the stop flops from the operating point to the release, and the
ring's first restart (en and the first p0 fall, at mid-supply):

| deck | corner | park | operating point | up to the release | first restart (ns) |
|---|---|---|---|---|---|
| loaded fit | tt | nodeset, switch to 0.4 ns | dynamic gmin stepping, 12 s | both stop flops set | en 0.51, p0 0.66, not on edge 0 |
| loaded fit | ss | nodeset, switch to 0.4 ns | true gmin stepping, 21 s | first stop flop at 0.85 V | en 2.06, p0 2.24 |
| loaded fit | ff | nodeset, switch to 0.4 ns | true gmin stepping, 26 s | en low, flops clear | en 1.68, p0 1.80 |
| in-lock | ss | nodeset, switch to 0.4 ns | true gmin stepping, 28 s | both stop flops at 0.85 V until 2.2 ns | en 42.06, p0 42.24 |
| in-lock | ss | .ic on en and p0, switch to 0.4 ns | true gmin stepping, 45 s | both stop flops set | en 0.51, p0 0.85, then 42.05 |
| loaded fit | tt | .ic, switch to 0.9 ns | true gmin stepping, 22 s | en 0 V, flops clear | en 1.83, p0 1.97 |
| loaded fit | ss | .ic, switch to 0.9 ns | true gmin stepping, 26 s | en 0 V, flops clear | en 2.06, p0 2.24 |
| loaded fit | ff | .ic, switch to 0.9 ns | true gmin stepping, 38 s | en 0 V, flops clear | en 1.68, p0 1.80 |
| settling | tt | .ic, switch to 40.9 ns | direct, 0.4 s | en at most 11 mV, flops clear | en 41.82, p0 41.82 |
| settling | ss | .ic, switch to 40.9 ns | direct, 0.4 s | en at most 10 mV, flops clear | en 42.05, p0 42.03 |
| settling | ff | .ic, switch to 40.9 ns | true gmin stepping, 14 s | en at most 13 mV, flops clear | en 41.67, p0 41.67 |
| in-lock | tt | .ic, switch to 40.9 ns | true gmin stepping, 24 s | en 0 V, flops clear | en 41.83, p0 41.97 |
| in-lock | ss | .ic, switch to 40.9 ns | true gmin stepping, 50 s | en 0 V, flops clear | en 42.06, p0 42.24 |
| in-lock | ff | .ic, switch to 40.9 ns | true gmin stepping, 29 s | en 0 V, flops clear | en 41.68, p0 41.80 |

Every deck with the held initial condition restarts only on its designed edge, within 5 ps of the restart
that the whole sign-off run of commit cef67c5 gave on the same deck. Dynamic gmin stepping
failed before true gmin stepping in every row that names the latter. In the settling run p0 still makes its
one cycle after the operating point, now with en held low, and is back high by 2 ns.

The whole loop bench at ss with the static stages and this park (`signoff sim signoff/rislok.toml loop
--corner ss -j 1`) restarted the ring on the designed edge in every deck and gave the figures of the whole
sign-off run of commit cef67c5, which had the TSPC stages and the nodeset:

| figure | static stages, held park | whole sign-off run of commit cef67c5 |
|---|---|---|
| lock_cycle | 9 | 9 |
| settle_error_pct | -13.8 | -13.8 |
| count_error | 0 | 0 |
| wrong_sign_corrections | 0 | 0 |
| in_lock_peak_ps | 30.3 | 30.3 |
| cpu_min | 47.9 | 42.4 |
| wall (min) | 27.9 | 32.4 |

The fit lines and the FEA preset came out the same to the last printed digit (loaded ring 1706.58 ps at band 7,
coarse 70, restart latency 934 ps, skew +1.4 ps, preset coarse 61, fine 32.016), and the in-lock run's phase
errors within 0.1 ps. In the settling run the strobe now comes 4 ring cycles after fb instead of 3. Its
behavioural prescaler counts ring cycles from the operating point, and without the early start the ring makes
one cycle fewer before the restart. Both runs still settle within 25 ps from cycle 29. The cpu time was taken
with other runs on the machine. In the whole sign-off run of commit af8cf5a the loop and step benches ran whole on this park at tt, ss and ff: the fit decks measured their restart, the settling runs synced at cycle 5 and held the lock flag from cycle 9, and the in-lock runs gave no count error and no wrong-sign correction. The en waveforms of those runs were not inspected.
