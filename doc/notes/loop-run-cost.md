# Loop: where the cost of the two runs goes

## What failed

In the whole sign-off run of the two-run form the loop bench took 85 to 106 cpu minutes a corner against 30:
fit decks 6 to 14, settling run 35 to 45, in-lock run 36 to 55. The whole CI run took 76 minutes, nearly all
of it the loop bench's wall time at the slowest corner.

## What the time is

The tt decks of that run were rerun from their own folder, on the 8-core machine with three to five other
simulations on it, cutting each to a shorter stop time.

| deck | what | cpu s |
|---|---|---|
| in-lock (rislok_main, 2,307 transistors) | parsing alone | 139 |
| in-lock | parsing, operating point and one step | 221 |
| settling (periphery, 986 transistors) | parsing alone | 23 |
| kit header alone | parsing | 0.3 |

Parsing grows with the square of the transistor count, because every instance of a kit transistor carries its
own copy of the model's bins, and the operating point of rislok_main needs true gmin stepping. After that,
samples of the running in-lock deck sit in the transistor model evaluation nearly every time, about 60 ms a
time point for rislok_main.

## Attempts on the step control

| run | solver, trtol, step limit | cpu s | points | ring period | first edges |
|---|---|---|---|---|---|
| in-lock, 120 ns | KLU, trtol 1, 20 ps (as built) | 703 | 7,328 | 1664.84 ps | reference |
| in-lock, 120 ns | KLU, trtol 7, 20 ps | 584 | 6,152 | +0.025% | 3 to 12 ps |
| in-lock, 120 ns | KLU, trtol 7, 40 ps | 438 | 3,290 | +0.32% | 130 ps |
| settling, 400 ns | KLU, trtol 1, 100 ps (as built) | 400 | 11,196 | | reference |
| settling, 400 ns | KLU, trtol 7, 100 ps | 203 | 4,792 | | matched reference 80 ps late |
| settling, 400 ns | KLU, trtol 7, 60 ps | 237 | 7,036 | | matched reference 55 ps late |
| settling, 400 ns | KLU, trtol 1, 100 ps, abstol 1e-10, vntol 1e-5 | 457 (busier machine) | 11,225 | | within 0.3 ps |

ngspice lowers trtol from 7 to 1 for the whole circuit when it holds XSPICE devices, while the fit decks, which
have none, run at 7. The in-lock run now sets trtol 7 back (set xtrtol), which keeps it on the step control of
the fit decks that its lock code comes from and saves about a quarter of its transient. The settling run keeps
trtol 1, since looser control moved the transistor reference path by more than the 25 ps settling band. Both
longer step limits were rejected for the same reason. Looser Newton tolerances left the number of time points
as it was, so they gain nothing.

Together with the earlier attempts (KLU, the settling run's 100 ps limit, the output buffer out of the settling
run) that makes three recorded rounds on the loop bench's cost. The in-lock run is still 30 to 35 cpu minutes
a corner, over the loop bench's whole budget on its own, and what is left is transistors times time points.
With trtol 7 the loop bench at tt, ss and ff, run side by side with four other benches, took 33.3, 30.0 and 35.4
cpu minutes for the in-lock run (47.6, 36.2 and 54.5 in the whole sign-off run before), 33 to 44 for the settling
run and 76 to 85 in all. The budget row stays listed.

## Fourth round: only the bands a run uses, and a step run that ends once settled

The fit decks measured the bare ring in all eight bands to pick the band of each N by its margin, though a run
uses two bands (the loop bench) or one (the step bench). The search now starts at the band that the dco
bench's table picks and walks one band at a time towards the nearer limit while the margin grows. A band's
margin falls away from its best on both sides, so the walk ends at the band that the search of all eight
picked. On the bare-ring decks of the whole sign-off run of commit cef67c5 it picks the same bands at tt, ss
and ff (4 and 1, 7 and 2, 3 and 0) from 4, 4 and 3 of the eight decks; the step bench, which needs N = 24
alone, measures two.

The step run simulated all 30 cycles although its figure is the cycle from which the error stays within
25 ps. The run now pauses after each reference cycle inside ngspice (stop and resume in the deck's control
block), measures that cycle's phase error as the bench does, and ends once the error has stayed within the
band for six edges in a row, the settling edge and five more. Thirty cycles remain the limit. The pauses add
no time points: the step run at tt gave 34.5 points a simulated ns, as in the whole run.

| run | cycles simulated | fit decks | settling cpu min | fit cpu min | settled from | settle_error_pct |
|---|---|---|---|---|---|---|
| step bench, tt, whole sign-off run of commit cef67c5 | 30 | 10 | 17.5 | 2.9 | 19 | -15.8 |
| step bench, tt, this change (`signoff sim signoff/rislok.toml step --corner tt -j 1`) | 24 | 4 | 17.6 | 2.2 | 19 | -15.8 |

The second run shared the machine with three other simulations and took 0.99 cpu seconds a simulated ns
against 0.82 in the first, so its cpu minutes do not show the cut. At the first run's rate the 1,071 ns of
the shorter run take about 14.6 cpu minutes.

In the whole sign-off run of commit af8cf5a the step runs ended after cycles 19, 25 and 15 at tt, ss and ff
(871, 1,111 and 711 ns against 1,281) and took 15.8, 18.0 and 15.0 cpu minutes. The loop bench's fit decks
measured 4, 4 and 3 bands and took 3.3, 3.5 and 3.7 cpu minutes, no less than the ten decks before, because the
loaded fit deck's operating point under the held park needs true gmin stepping (note on parked decks held by
an initial condition). The loop bench as a whole printed 52.6, 50.0 and 58.0 cpu minutes, more than the 46.2,
42.4 and 50.3 of commit cef67c5, with its settling run at 0.90 to 1.06 cpu seconds a simulated ns: the detector
bench on the loop's own drivers and the model bench that runs it kept more simulations on the eight cores.

The same pause gives the progress lines of `make loop` (the note on the main job).
