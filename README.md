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

Figures from the whole sign-off run of commit 98184bf in a clean clone with an empty HOME (`bash .ci/run`, which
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
| FEA code alone, worst over N = 12 to 24 (%) | fea | +0.19 | +0.20 | +0.19 | within ±1 |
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
| settling, model against the settling run (%) | loop | +23.5 | -47.5 | +7.7 | within ±20 |
| settling, model against the step run (%) | step | -15.4 | -35.7 | -45.0 | within ±20 |
| tracking limit cycle, worst of N = 12 and 24 (ps, model) | loop | 7.47 | 8.02 | 8.68 | own: at most 10 |
| modulator wander, worst of N = 12 and 24 (ps, model) | loop | 12.68 | 13.04 | 13.57 | own: at most 11 |
| logic bench failures, Icarus and Verilator | logic | 0 of 18 | | | 0 |
| unknown output bits after reset (Icarus) | logic | 0 | | | 0 |

Mismatch rows, 30 fixed-seed samples at tt, mean plus and minus three sigma: detector offset -22.1 / +11.8 ps
(bbpd, within ±40) and output duty cycle 47.8 / 51.7% (duty, 46 to 54).

The loop locks at every corner. In the settling run the phase sync fires at cycle 5 on the 2 ns start error, the
flag is set at cycle 9 and held to cycle 40, and each decision reaches the bank 5.0 to 6.2 ring cycles after its
feedback edge (strobe at 3.0 to 4.2), apart from the first edge after a restart, whose status is ignored. The
in-lock run of rislok_main on transistors gives no count error and no wrong-sign correction at any corner, now
that the logic raises run on the falling reference edge (the design note on the in-lock run at ss). The model on
the same start agrees with the settling run at ff but not at tt and ss, and with the step run at tt but not at
ss and ff, so both agreement rows stay open (the design note on the model agreement). The model's wander at
N = 12 is over its own row, because one fine step at the slow end of the range is still 0.11% of the period.
Everything that is not met is listed in `signoff/pending` with its reason.

## Run time

The whole `.ci/run` of that check took 76 minutes of wall time on this 8-core machine and 525 CPU minutes (the
benches' own cpu_min, 516.5, and the faults' reruns, 8.1), against an aim of 45 and 240. It ended in SIGNOFF OPEN:
everything that failed is on `signoff/pending`. Every bench prints its own cpu_min, here with every bench and
corner sharing the eight cores:

| bench | tt | ss | ff | budget a corner |
|---|---|---|---|---|
| dco | 1.67 | 2.11 | 3.25 | 3 |
| counter | 4.16 | 5.38 | 5.36 | 6 |
| phasesync | 6.99 | 7.15 | 14.57 | 8 |
| lockdet | 2.06 | 2.05 | 2.34 | 3 |
| bbpd, corners (30 samples at tt: mean 0.13, at most 0.15) | 0.13 | 0.14 | 0.16 | 1 |
| duty, corners (30 samples at tt: mean 0.23, at most 0.29) | 0.27 | 0.22 | 0.52 | 1 |
| power | 3.69 | | | 5 |
| fea | 5.93 | 5.30 | 8.97 | 10 |
| loop | 92.0 | 93.5 | 102.4 | 30 |
| step | 40.8 | 46.1 | 48.0 | |
| logic | 0.64 | | | |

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
