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
                   +-> refmatch (restart path, stage 0 on the latched codes) +-> lockdet --> in_window
                   DCO replica L (code 127) + counter    DCO replica H (code 0) + counter   (header on only to estimate)
```

Analog blocks are transistor-level: xschem leaf cells in `xschem/`, one SPICE subcircuit per block above them in
`spice/`. The logic is in `rtl/`, the edge-by-edge model and the measurement code in `model/`, the testbenches in
`benches/`. `doc/datasheet.md` describes the IP, `doc/design_review.rst` keeps the review findings and
`doc/notes/` one note per design failure met on the way.

## Results

Figures from the whole sign-off run of commit 337077e in a clean clone with an empty HOME (`bash .ci/run`, which
runs `signoff run signoff/rislok.toml`). Block figures are on the schematic (transistors with junction areas
and estimated wire loads); nothing has been drawn and extracted yet. The loop rows name their run: the settling
run has a behavioural ring, prescaler and divider fitted to transistor decks at the corner, with every block
that acts at the reference rate on transistors; the in-lock run is rislok_main on transistors alone; the
tracking rows come from the model on the period lines fitted at the corner. The datasheet (`doc/datasheet.md`)
explains each figure.

| figure | bench | tt | ss | ff | limit |
|---|---|---|---|---|---|
| DCO lowest frequency (MHz) | dco | 200.2 | 146.5 | 259.6 | at most 300 |
| DCO highest frequency (MHz) | dco | 827.9 | 604.1 | 1099.9 | at least 600 |
| smallest band overlap (%) | dco | 6.48 | 4.83 | 9.74 | at least 3 |
| fine step, largest (% of the period) | dco | 0.127 | 0.119 | 0.143 | own: at most 0.12 |
| fine reach from mid-code, smallest (% of the period) | dco | 2.70 | 2.57 | 2.96 | own: at least 2.5 |
| FEA code alone, worst over N = 12 to 24 (%) | fea | +0.19 | +0.21 | +0.19 | within ±1 |
| merged count error (tenths) | counter | 1 | 1 | 1 | own: at most 1 |
| restart skew, worst over three codes (ps) | phasesync | +26.5 | -9.0 | -4.2 | own: within ±50 |
| narrowest pulse at stop and restart (% of the half period) | phasesync | 96.0 | 97.0 | 93.1 | own: at least 80 |
| lock window at M = 8 (ps) | lockdet | 502.0 | 658.2 | 396.5 | own: at least 350 |
| detector offset (ps) | bbpd | -2.8 | +2.8 | -7.8 | within ±40 |
| output duty cycle at 600 MHz into 500 fF (%) | duty | 49.9 | 49.8 | 50.6 | 46 to 54 |
| supply power at 603.7 MHz, replicas off (mW) | power | 7.69 | | | at most 20 |
| lock flag held from cycle, settling run | loop | 9 | 9 | 9 | at most 25 |
| count error, in-lock run (cycles) | loop | 0 | 0 | 0 | 0 |
| wrong-sign corrections, in-lock run | loop | 0 | 0 | 0 | 0 |
| settling, model against the settling run (%) | loop | +16.7 | -47.5 | +7.7 | within ±20 |
| settling, model against the step run (%) | step | -50.0 | -28.6 | -45.0 | within ±20 |
| relock, worst of the six steps over nominal and six mismatch samples (cycles) | model | 11 | 11 | 11 | at most 12 |
| cold start, reset release to lock at N = 24 (cycles) | model | 2,239 | 2,239 | 2,239 | recorded |
| tracking limit cycle, worst of N = 12 and 24 (ps, model) | loop | 7.47 | 8.02 | 8.68 | own: at most 10 |
| modulator wander, worst of N = 12 and 24 (ps, model) | loop | 12.68 | 13.04 | 13.57 | own: at most 11 |
| logic bench failures, Icarus and Verilator | logic | 0 of 19 on each | | | 0 |
| unknown output bits after reset (Icarus) | logic | 0 | | | 0 |

Mismatch rows, 30 fixed-seed samples at tt, mean plus and minus three sigma: detector offset -22.1 / +11.8 ps
(bbpd, within ±40) and output duty cycle 47.8 / 51.7% (duty, 46 to 54).

The loop locks at every corner. In the settling run the phase sync fires at cycle 5 on the 2 ns start error, the
flag is set at cycle 9 and held to cycle 40, and each decision reaches the bank 5.0 to 6.2 ring cycles after its
feedback edge (strobe at 3.0 to 4.2), apart from the first edge after a restart, whose status is ignored. The
in-lock run of rislok_main on transistors gives no count error and no wrong-sign correction at any corner, now
that the logic raises run on the falling reference edge (the design note on the in-lock run at ss). The model on
the same start agrees with the settling run at tt and ff but not at ss, and with the step run at no corner, so
both agreement rows stay open after three recorded attempts (the design note on the model agreement). The
model's wander at N = 12 is over its own row, because one fine step at the slow end of the range is still 0.11%
of the period.

The model bench measures the main ring, both replicas and the detector on transistors at each corner and
mismatch sample, then runs the model through the six ratio steps among N = 12, 18 and 24 from a cold start:
every step relocks at edge 11 at every corner, nominal and on six samples each. `make drift` (outside CI)
cold-starts each of tt, ss and ff at 25 C and 1.8 V and relocks at 125 C and 1.71 V and at -40 C and 1.89 V;
its table, `doc/drift.md`, shows kL and kH within 0.2% of the cold start everywhere and 32 of the 36 drifted
steps at edge 11. The other four take 18 to 22 cycles through a band step whose carried counts miss by 0.58
to 0.86%. Everything that is not met is listed in `signoff/pending` with its reason.

## Run time

The whole `.ci/run` of that check took 80 minutes of wall time on this 8-core machine and 547 CPU minutes,
against an aim of 60 and 360 with the model bench. It ended in SIGNOFF FAIL. The spec check was open, with
every failing row on `signoff/pending`, but the planted slip coarse_bit5_weight was not counted as caught: the
patched DCO spans less, and the model bench stopped at ss on the step check of its full-code run, whose step
came from a guessed span. The bench now takes that step from a short probe at full code. That change was
checked by single bench runs at ss after the whole run, not by a second whole run. Every bench prints its own cpu_min, here with every bench and corner sharing the eight cores:

| bench | tt | ss | ff | budget a corner |
|---|---|---|---|---|
| dco | 2.46 | 2.42 | 3.08 | 3 |
| counter | 4.15 | 4.49 | 4.45 | 6 |
| phasesync | 4.73 | 4.59 | 7.79 | 8 |
| lockdet | 1.76 | 1.74 | 1.92 | 3 |
| bbpd, corners (30 samples at tt: mean 0.10, at most 0.14) | 0.11 | 0.09 | 0.11 | 1 |
| duty, corners (30 samples at tt: mean 0.21, at most 0.24) | 0.22 | 0.17 | 0.39 | 1 |
| power | 3.84 | | | 5 |
| fea | 9.72 | 8.94 | 11.14 | 10 |
| model, nominal (six samples: mean) | 1.51 (1.61) | 1.44 (1.79) | 1.92 (1.97, at most 2.21) | 2 a sample |
| loop | 85.6 | 84.8 | 94.2 | 30 |
| step | 39.2 | 43.4 | 44.3 | |
| logic | 2.23 | | | |

The loop bench is three times its budget. Its in-lock run of rislok_main on transistors alone took 37 to 44 CPU
minutes for ten reference cycles and the settling run 43 to 53, because every transistor is evaluated at every
time step, and parsing grows with the square of the transistor count. The in-lock run now keeps the fit decks'
truncation-error control, which saved about a quarter of its transient on the first 120 ns at tt. The design notes "Loop: run rates of
the two-run form" and "Loop: where the cost of the two runs goes" give the measurements and the attempts.

## Getting started

Two commands do all the set-up on a fresh clone. The first runs the main job, the closed loop at the typical corner
with its lock-transient plot (`doc/plots/lock_transient.png`):

```
bash .ci/run --setup-only && make loop CORNER=tt
```

The second runs the tests: pytest, the whole sign-off of every configuration in `signoff/`, and the list of open
items:

```
bash .ci/run
```

Both need these tools on the PATH, which the project uses but does not install: ngspice 45 with XSPICE and
d_cosim, xschem, Icarus Verilog, Verilator, Yosys and `signoff`, the project's sign-off command. The SKY130 PDK
must be under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the open list, `signoff/pending`.

One bench at one corner, while designing:

```
make bench BENCH=dco CORNER=ss
```
