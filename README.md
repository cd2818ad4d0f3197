# Rislok

Rislok is the clock source of a chiplet die-to-die transmit lane on SKY130 at 1.8 V. It multiplies a 25 MHz
reference by N = 12 to 24 and forwards the 300 to 600 MHz result at half the bit rate. Because the link parks
often, every wake or ratio change must relock within a few reference cycles, so the loop is built around the
frequency estimation algorithm (FEA): two replica rings measure the ring's period range at the present supply and
temperature, the logic computes the code for the new ratio, a phase-sync gate restarts the ring on a reference
edge, and a bang-bang loop then holds phase. The fine loop runs on the ring's own clock, so a detector decision
reaches the bank within the same reference period.

```
            +------------------------------- rislok_ctrl (SystemVerilog) ------------------------------+
 regs ----> | cold start, band table  | FEA (4-period counts, 2-period divide) | PI filter | sigma-delta |
            |        on clk_ref                                                |   on sdm_clk, strobe    |
            +-----------+----------------------+----------------+--------------+---+---------+-------+---+
                        | band, coarse         | rep_en, rep_band | early, in_window  | fb      | fine  |
                        v                      v                  ^                   ^         v       v
 ref_in -> refbuf -+-> phasesync -> bank latch -> DCO main (5-stage ring, 8 bands, 7-bit coarse, 6-bit fine)
                   |                                 |  p0..p4                   -> outbuf -> clk_out (500 fF)
                   |                                 +-> counter (prescaler, ripple, phase capture) -> counts, sdm_clk
                   |                                 +-> divider /N -> fb --+-> bbpd ----> early
                   +-> refmatch (restart path, stage 0 on the latched codes) +-> lockdet --> in_window, in_near
                   DCO replica L (code 127) + counter    DCO replica H (code 0) + counter   (header on only to estimate)
```

Analog blocks are transistor-level: xschem leaf cells in `xschem/`, one SPICE subcircuit per block above them in
`spice/`. The logic is in `rtl/`, the edge-by-edge model and the measurement code in `model/`, the testbenches in
`benches/`. `doc/datasheet.md` describes the IP, `doc/design_review.rst` keeps the review findings and
`doc/notes/` one note per design failure met on the way.

## Results

Figures from the whole sign-off run of commit 3888a3e in a clean clone with an empty HOME (`CI=true HOME= bash
.ci/run`, which runs pytest and `signoff run` of signoff/rislok.toml and signoff/dco.toml side by side). The
drawn DCO ended in SIGNOFF PASS and the whole IP in SIGNOFF OPEN: every failing row is on `signoff/pending`,
the four planted faults were caught, and pytest passed 555 tests with 7 listed misses. Block figures are on the
schematic (transistors with junction areas and the wire of the drawn stage on the ring nodes); the DCO's range
is also given on its extracted layout (Drawn DCO below). The loop rows name their run: the settling run has a behavioural ring, prescaler and
divider fitted to transistor decks at the corner, with every block that acts at the reference rate on
transistors; the in-lock run is rislok_main on transistors alone; the tracking rows come from the model on the
period lines fitted at the corner. The datasheet (`doc/datasheet.md`) explains each figure.

| figure | bench | tt | ss | ff | limit |
|---|---|---|---|---|---|
| DCO lowest frequency (MHz) | dco | 193.1 | 142.4 | 256.1 | at most 300 |
| DCO highest frequency (MHz) | dco | 885.2 | 669.7 | 1157.9 | at least 600 |
| smallest band overlap (%) | dco | 8.21 | 7.92 | 8.46 | at least 3 |
| fine step, largest (% of the period) | dco | 0.133 | 0.136 | 0.133 | own: at most 0.12 |
| fine reach from mid-code, smallest (% of the period) | dco | 2.68 | 2.69 | 2.78 | own: at least 2.5 |
| tenth period after a start at code 0 against the first (%) | dco | +0.028 | +0.038 | +0.023 | own: within ±0.05 |
| phase kick of a code step while running, fine 31 to 32 and coarse 63 to 64 (ps) | dco | 0.81 | 0.39 | 2.59 | own: at most 3 |
| FEA code alone, worst over N = 12 to 24 (%) | fea | +0.143 | +0.270 | +0.229 | within ±1 |
| replica supply within 0.05% after rep_en (ns) | fea | 6.6 | 8.8 | 5.0 | own: at most 40 |
| merged count error (tenths) | counter | 1 | 1 | 1 | own: at most 1 |
| restart skew, worst over three codes (ps) | phasesync | +20.1 | +8.1 | +18.4 | own: within ±50 |
| narrowest pulse at stop and restart (% of the half period) | phasesync | 92.7 | 95.7 | 89.7 | own: at least 80 |
| first periods after a restart on a word that settled after run rose (%) | phasesync | -0.001 | -0.002 | -0.001 | own: within ±0.1 |
| lock window at M = 8 (ps) | lockdet | 503.9 | 658.2 | 396.5 | own: at least 350 |
| near window at M = 8, half-width (ps) | lockdet | 79.1 | 107.4 | 60.5 | own: 50 to 175 |
| detector offset, inputs from the loop's own drivers (ps) | bbpd | -4.5 | +1.3 | -8.7 | within ±40 |
| output duty cycle at 600 MHz into 500 fF (%) | duty | 50.7 | 50.6 | 51.5 | 46 to 54 |
| supply power at 601.9 MHz, replicas off (mW) | power | 9.52 | | | at most 20 |
| lock flag held from cycle, settling run | loop | 9 | 9 | 9 | at most 25 |
| count error, in-lock run (cycles) | loop | 0 | 0 | 0 | 0 |
| wrong-sign corrections, in-lock run | loop | 0 | 0 | 0 | 0 |
| largest error over the last five in-lock cycles (ps) | loop | 111.0 | 27.4 | 28.1 | own: at most 200 |
| settling, model against the settling run (%) | loop | +27.8 | +23.8 | +18.2 | within ±20 |
| settling, model against the step run (%) | step | -28.6 | 0.0 | +20.0 | within ±20 |
| relock, worst of the six steps over six mismatch samples (cycles) | model | 11 | 11 | 11 | at most 12 |
| cold start, reset release to lock at N = 24 (cycles) | model | 2,239 | 2,239 | 2,239 | recorded |
| tracking limit cycle, worst of N = 12 and 24 (ps, model) | loop | 7.33 | 7.01 | 7.95 | own: at most 10 |
| modulator wander, worst of N = 12 and 24 (ps, model) | loop | 12.71 | 12.23 | 12.05 | own: at most 11 |
| peak error after a step of one fine LSB in lock, worst of N = 12 and 24 (ps, model) | model | 139.1 | 162.6 | 137.4 | own: at most 190 |
| logic bench failures, Icarus and Verilator | logic | 0 of 21 on each | | | 0 |
| unknown output bits after reset (Icarus) | logic | 0 | | | 0 |

### Drawn DCO

The main DCO with its banks is drawn by `layout/dco.tcl` (`doc/plots/dco_layout.png`, 67.95 by 127.15 µm,
8,862.6 µm² as signoff measures it) and signed off by `signoff run signoff/dco.toml`: Magic's and the kit's DRC
find no error, the layout matches `build/lvs/dco.spice`, and the range rows run on the extracted netlist
(capacitance only) at tt, ss and ff. The schematic's legs are the drawn fingers and each of its ring nodes
carries the drawn node's wire as one capacitor (96.8 fF), so their frequencies agree within 0.3% and
their overlaps within 0.4 of a percentage point. Figures of the whole sign-off runs of commits 3e8ec42 and 3888a3e,
which gave the same figures, the schematic from the dco
bench of signoff/rislok.toml and the extracted DCO from the one of signoff/dco.toml, which printed the device
counts:

| figure | tt schematic / extracted | ss schematic / extracted | ff schematic / extracted | limit (extracted) |
|---|---|---|---|---|
| lowest frequency (MHz, band 0, code 127) | 193.1 / 193.1 | 142.4 / 142.3 | 256.1 / 256.2 | at most 300 |
| highest frequency (MHz, band 7, code 0) | 885.2 / 887.3 | 669.7 / 671.2 | 1157.9 / 1161.5 | at least 600 |
| smallest band overlap (%) | 8.21 / 8.47 | 7.92 / 8.29 | 8.46 / 8.77 | at least 3 |
| ring node wire, p0 to p4 (fF) | 96.8 each / 94.0 to 96.8 | | | |
| devices | 321 / 1,991 | | | |

The extracted netlist keeps one device a finger or unit; merged over parallel devices on shared nodes its 1,991
come to the schematic's 321 and the 20 dummy units. The layout slip planted by `tests/faults/dco_layout_unit.patch`
(one coarse unit without its diffusion contact) fails LVS. The plan's targets for the band plan hold on the
schematic at every corner and at ss and -40 °C: band 7 reaches 669.7 MHz at ss and 666.9 MHz at ss and -40 °C,
band 0 stays at 256.1 MHz at ff, and every pair of bands overlaps by 6.68% or more (`doc/notes/dco-band-plan.md`,
`doc/notes/dco-floorplan.md`, `doc/notes/dco-layout.md`).

Mismatch rows, 30 fixed-seed samples at tt, mean plus and minus three sigma: detector offset -28.5 / +17.5 ps
(bbpd, within ±40) and output duty cycle 48.2 / 52.8% (duty, 46 to 54).

The loop locks at every corner. In the settling run the phase sync fires at cycle 5 on the 2 ns start error and
the flag is set at cycle 9 and held to cycle 40. The in-lock run of rislok_main on transistors gives no count
error and no wrong-sign correction at any corner. At ss and ff its error turns back at cycle 2 and stays within
44 and 37 ps from cycle 3, once the flag is set, and within 27.4 and 28.1 ps over the last five cycles
(in_lock_peak). At tt the first correction after the flag overshoots: the error goes from +2.4 ps at cycle 3 to
-166.3 ps at cycle 4, turns back at cycle 5 and is within 111.0 ps over the last five cycles, against 14.9 ps in
the whole run of commit af8cf5a before the DCO was resized for its drawn stage; that change is not analysed yet
(in-lock-tt-swing in `signoff/pending`).

Once the flag is set, the gears rise on the size of the error. A miss of the lock detector's near window (a
quarter of the lock window) sets the second gear, and sign changes lower it back to the tracking gear. In the
model on each corner's measured tables, a step of one fine LSB in lock then peaks at 139.1, 162.6 and 137.4 ps
at tt, ss and ff (hold_excursion, at most 190). The figure moves by about 10 ps with changes of at most 7 parts
in 100,000 in those tables (note "CI: the whole run past its stop on a slower host"). Without the near
window the same step ran to 612 to 644 ps and lost the flag (model on the placeholder tables at tt, a run outside CI; `tests/test_model.py` checks
that it passes 475 ps). On the resized DCO the model agrees with the settling run at ff alone (tt: run 18, model 23; ss: run
21, model 26; ff: run 22, model 26), and with the step run at ss and ff but not at tt (run 14, model 10), so both
agreement rows stay open after five recorded attempts (the design note on the model agreement). Both figures move by several cycles with the prescaler's
phase at the restart, which the held park moved by one ring cycle in the behavioural runs, and with a few tenths
of a ps of fitted restart skew. The model's wander at N = 12 is over its own row, because one fine step at the slow end of the
range is still about 0.12% of the period.

The model bench measures the main ring, both replicas and the detector on transistors at each corner and
mismatch sample, then runs the model through the six ratio steps among N = 12, 18 and 24 from a cold start:
every step relocks at edge 11 at every corner and on all six samples each. `make drift` (outside CI)
cold-starts each of tt, ss and ff at 25 C and 1.8 V and relocks at 125 C and 1.71 V and at -40 C and 1.89 V;
its table, `doc/drift.md` (commit 0efb760, with the model's band stepping as the logic's), shows kL and kH
within 0.2% of the cold start everywhere and 32 of the 36 drifted steps within 12 cycles, 28 at edge 11 and four
at 12, where one band move restarts the ring at edge 9. The other four take 19 and 24 cycles through a band step
whose moved counts miss by 0.58 to 0.86%. Everything that is not met is listed in `signoff/pending` with its reason.

## Run time

The whole `.ci/run` of commit 3e8ec42 took 58 minutes of wall time (3,505 s) on an 8-core machine with
nothing else running: under a minute for the set-up, then the two configurations side by side. The spec check of
signoff/rislok.toml took 43.1 minutes (2,586 s) and its planted faults, which signoff runs after it, 15.2
(909 s); signoff/dco.toml took about 17 minutes beside them (its range deck on the extracted DCO 975 s), and
pytest 69 s. The benches printed 306 CPU minutes (281 for rislok, 25 for the extracted DCO) and the faults'
runs 36 more, 342 in all, against the plan's 75 minutes and 450 CPU minutes with every check in. The jitter
bench and the flow are not in yet, and the benches of signoff/rislok.toml do not run the extracted DCO yet
(dco-in-loop in `signoff/pending`), whose netlist holds six times the schematic's devices. The whole run of
commit af8cf5a, before the drawn DCO, took 65 minutes and 375 CPU minutes and that of commit 5d27b32 68 and 407,
so runs of the same code on that machine differ by about 8%; this run's loop bench printed 41 to 48 CPU minutes
a corner against 50 to 58 there. Every bench prints its own cpu_min, here with every bench and corner sharing
the eight cores:

| bench | tt | ss | ff | budget a corner |
|---|---|---|---|---|
| dco (range and code-step decks) | 1.42 | 1.33 | 2.37 | 3 |
| dco of signoff/dco.toml (range deck on the extracted DCO) | 7.55 | 7.41 | 10.14 | |
| counter | 1.38 | 1.59 | 1.74 | 6 |
| phasesync | 4.39 | 4.39 | 7.21 | 8 |
| lockdet | 1.77 | 1.62 | 1.93 | 3 |
| bbpd, corners (30 samples at tt: 0.53 to 0.67 each, 17.5 in all) | 0.56 | 0.65 | 0.66 | 1 a sample |
| duty, corners (30 samples at tt: 3.2 in all) | 0.10 | 0.08 | 0.19 | 1 a sample |
| power | 2.04 | | | 5 |
| fea | 3.81 | 3.42 | 4.86 | 10 |
| model, nominal (six samples at each corner: 1.42 to 1.92 each) | 1.34 | 1.39 | 1.61 | 2 a sample |
| loop (fit decks 2.5 to 2.8, settling run 20.6 to 24.2, in-lock run 17.7 to 21.3) | 44.5 | 41.0 | 48.4 | 30 |
| step (fit decks 2.2 to 2.8, settling run 11.4 to 12.3) | 14.4 | 14.6 | 14.2 | |
| logic | 1.05 | | | |
| faults: integral_sign, coarse_msb_weight, coarse_bit5_weight | 1.1 | 5.0 | 29.9 | |

On an 8-core host 2.3 to 2.5 times slower a core the whole run of commit 2ec9197 took 140 minutes, past CI's
stop at 120, and two benches ran past their wall time-outs. The cuts of the note "CI: the whole run past its
stop on a slower host" followed, and the whole run of commit 3888a3e on an 8-core host of the same kind took
106 minutes (6,361 s): the spec check of signoff/rislok.toml 83.4 minutes (5,005 s), its faults 22.4 (1,342 s),
and beside them signoff/dco.toml (its spec check 909 s) and pytest (218 s). The benches printed 682 CPU minutes
(602 for rislok, 24 for the extracted DCO, 56 for the faults' runs) against at least 799 before. Per corner at
tt, ss and ff the loop bench printed 92.8, 85.2 and 101.8 (settling run 50.1, 44.6 and 54.8, in-lock run 37.2,
35.3 and 41.0), the step bench 30.6 to 31.4, fea 8.0 to 10.8, phasesync 7.2 to 10.1, lockdet 4.6 to 5.3 and
the extracted range deck 7.2 to 9.7, dco 3.8 to 6.0, counter 3.3 to 3.9, duty 0.2 to 0.4, power 3.8 and
logic 2.4; a model run took 2.8 to 4.1 and a bbpd sample 1.5 to 1.8, and the faults' runs 1.9, 10.0 and 44.0
(integral_sign, coarse_msb_weight, coarse_bit5_weight). On that host
the run is still over the plan's 75 minutes and 450 CPU minutes (bench-budgets in `signoff/pending`), and the
loop bench at ff, 82 minutes of wall time, sets its length.

The layout fault of signoff/dco.toml (dco_layout_unit) redraws the layout and fails LVS in 8 s. The loop bench
is over its budget at every corner and sets the length of the spec check: 30 to 34 minutes of wall time for
the settling run and 27 to 31 for the in-lock run beside it. The design notes "Loop: run rates of the two-run
form" and "Loop: where the cost of the two runs goes" give the measurements and the attempts.

## Getting started

Two commands do all the set-up on a fresh clone. The first runs the main job, the closed loop at the typical corner
with its lock-transient plot (`doc/plots/lock_transient.png`):

```
bash .ci/run --setup-only && make loop CORNER=tt
```

`make loop` prints a line for each fit deck and then one for each reference cycle of the settling and in-lock
runs (cycle, phase error at the detector, lock flag) while they run, then signoff's rows. It draws the plot
from the cycles that the bench saved even when a row misses, and exits with signoff's status, which is
non-zero while tracking_wander and agree_phase_step miss at tt (both on the open list). In a clean clone of
commit 484af19 with an empty HOME the two commands took 34.6 minutes of wall time, with three other
simulations on the eight cores; the loop bench printed 58.6 cpu minutes. The committed plot is from that run.

The second runs the tests: pytest, the whole sign-off of every configuration in `signoff/` (side by side, each
into its own log under `build/`, printed in name order when all have ended), and the list of open items:

```
bash .ci/run
```

Both need these tools on the PATH, which the project uses but does not install: ngspice 45 with XSPICE and
d_cosim, xschem, Icarus Verilog, Verilator, Yosys, Magic, Netgen, KLayout and `signoff`, the project's sign-off
command. The SKY130 PDK
must be under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the open list, `signoff/pending`.

`make all` builds the leaf netlists, the logic for d_cosim, the DCO's schematic for LVS and its layout. The
targets of the drawn DCO are these:

| target | what it does |
|---|---|
| `make lvs` | `build/lvs/dco.spice` from `spice/dco.spice` and the leaf netlists, by `layout/lvs_netlist.py`: dco without its wire estimates (the `cwire` lines), the leaves without their capacitors, and each leg instance with `m` written out as its devices |
| `make layout` | runs `layout/dco.tcl` in Magic in an emptied `build/layout`, where it writes `dco.mag` and `dco.gds`; fails when Magic reports an error or writes no GDS |
| `make layout-plot` | draws `build/layout/dco.gds` into `doc/plots/dco_layout.png` with KLayout (`layout/plot_layout.py`) |

The legs are written out because signoff's LVS, like netgen, takes `m` on a subcircuit call as that many copies
with inner nodes of their own, where ngspice shares the inner nodes and the drawing does too. `signoff/dco.toml`
holds the drawn DCO to its range rows, with the range deck of the dco bench (`benches/dco.py --range`) run on
the extracted netlist. That run leaves out the start runs of bands 0 and 7, whose drift is a row of the
schematic alone.

One bench at one corner, while designing:

```
make bench BENCH=dco CORNER=ss
```
