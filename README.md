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
 n_ratio -> | sequencer + band search | FEA (4-period counts, 2-period divide) | PI filter | sigma-delta |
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

Figures from the whole sign-off run of commit 59d3e4a in a clean clone with an empty HOME (`bash .ci/run`, which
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
| lock flag held from cycle, settling run | loop | 10 | 10 | 10 | at most 25 |
| count error, in-lock run (cycles) | loop | 0 | not measured | 0 | 0 |
| wrong-sign corrections, in-lock run | loop | 0 | not measured | 0 | 0 |
| settling, model against the settling run (%) | loop | -20.8 | -52.5 | -45.5 | within ±20 |
| settling, model against the step run (%) | step | +3.8 | not measured | -45.5 | within ±20 |
| tracking limit cycle, worst of N = 12 and 24 (ps, model) | loop | 7.47 | 8.02 | 8.68 | own: at most 10 |
| modulator wander, worst of N = 12 and 24 (ps, model) | loop | 12.68 | 13.04 | 13.57 | own: at most 11 |
| logic bench failures, Icarus and Verilator | logic | 0 of 18 | | | 0 |
| unknown output bits after reset (Icarus) | logic | 0 | | | 0 |

Mismatch rows, 30 fixed-seed samples at tt, mean plus and minus three sigma: detector offset -22.1 / +11.8 ps
(bbpd, within ±40) and output duty cycle 47.8 / 51.7% (duty, 46 to 54).

The loop locks at every corner. In the settling run the phase sync fires at cycle 5 on the 2 ns start error, the
flag is set at cycle 10 and held to cycle 40, and each decision reaches the bank 5.0 to 6.2 ring cycles after its
feedback edge (strobe at 3.0 to 4.2), apart from the first edge after a restart, whose status is ignored. The model on the same start settles earlier than the runs at every corner, so
agree_phase_step is not met, and at ss the settling run sits near +30 ps and never settles within ±25 ps.
The in-lock run at ss started 1.4 ns early and about 0.6% fast against the code fitted on the N = 24 band's line,
so the loop re-synced and held the flag only from cycle 9, and its count and correction figures were not taken.
The model's wander at N = 12 is over its own row, because one fine step at the slow end of the range is still
0.11% of the period. Everything that is not met is listed in `signoff/pending` with its reason.

## Run time

The whole `.ci/run` of that check took 75.8 minutes of wall time and 495 CPU minutes on this 8-core
machine, against an aim of 45 and 240, and ended in SIGNOFF FAIL only because two rows of `signoff/pending` (lock_typical and
lock_corners) had nothing failing under them. Both rows are met, and they were taken off the list after that run. Every bench prints its own cpu_min:

| bench | tt | ss | ff | budget a corner |
|---|---|---|---|---|
| dco | 1.72 | 1.67 | 2.78 | 3 |
| counter | 3.44 | 4.25 | 4.16 | 6 |
| phasesync | 4.66 | 4.61 | 9.90 | 8 |
| lockdet | 1.64 | 1.53 | 1.79 | 3 |
| bbpd, corners (30 samples at tt: mean 0.13, at most 0.15) | 0.13 | 0.13 | 0.13 | 1 |
| duty, corners (30 samples at tt: mean 0.20, at most 0.27) | 0.19 | 0.17 | 0.29 | 1 |
| power | 3.39 | | | 5 |
| fea | 7.84 | 6.55 | 8.39 | 10 |
| loop | 94.1 | 85.1 | 106.0 | 30 |
| step | 36.7 | 41.0 | 43.0 | |
| logic | 0.50 | | | |

The loop bench is three times its budget. Its in-lock run of rislok_main on transistors alone takes 36 to 55 CPU
minutes for ten reference cycles, and the settling run 35 to 45, because the transistor periphery (with the
reference copy's whole stage 0) is evaluated at every step. The design note "Loop: run rates of the two-run form" gives the rates.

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
