# Rislok

Rislok is the clock source of a chiplet die-to-die transmit lane on SKY130 at 1.8 V. It multiplies a 25 MHz
reference by N = 12 to 24 and forwards the 300 to 600 MHz result at half the bit rate. Because the link parks
often, every wake or ratio change must relock within a few reference cycles, so the loop is built around the
frequency estimation algorithm (FEA): two replica rings measure the ring's period range at the present supply and
temperature, the logic computes the code for the new ratio, a phase-sync gate restarts the ring on a reference
edge, and a bang-bang loop then holds phase.

```
            +------------------------------- rislok_ctrl (SystemVerilog) ------------------------------+
 n_ratio -> | sequencer + band search | FEA (4-period counts, 2-period divide) | PI filter | sigma-delta |
            +-----------+----------------------+---------------------+--------------+-------+---------+
                        | band, coarse         | rep_en, rep_band    | early        | in_window | fine
                        v                      v                     ^              ^            v
 ref_in -> refbuf -+-> phasesync -> DCO main (5-stage ring, 8 bands, 7-bit coarse, 5-bit fine) -> outbuf -> clk_out
                   |                 |  p0..p4                                               (500 fF)
                   |                 +-> counter (prescaler, ripple, phase capture) -> cnt_main, ph_main, sdm_clk
                   |                 +-> divider /N -> fb --+-> bbpd ----> early
                   +-> refmatch (copy of the restart path) -+-> lockdet --> in_window
                   DCO replica L (code 127) + counter    DCO replica H (code 0) + counter   (header on only to estimate)
```

Analog blocks are transistor-level: xschem leaf cells in `xschem/`, one SPICE subcircuit per block above them in
`spice/`. The logic is in `rtl/`, the edge-by-edge model and the measurement code in `model/`, the testbenches in
`benches/`. `doc/datasheet.md` describes the IP, `doc/design_review.rst` keeps the review findings and
`doc/notes/` one note per design failure met on the way.

## Results

Figures on the schematic (transistors with junction areas and estimated wire loads) from `signoff sim
signoff/rislok.toml BENCH --corner C`; nothing has been drawn and extracted yet. The datasheet
(`doc/datasheet.md`) holds the full table and the open items.

| figure | bench | tt | ss | ff | limit |
|---|---|---|---|---|---|
| DCO lowest frequency (MHz) | dco | 214.8 | 157.0 | 278.6 | at most 300 |
| DCO highest frequency (MHz) | dco | 910.7 | 664.9 | 1211.6 | at least 600 |
| smallest band overlap (%) | dco | 10.4 | 8.7 | 13.9 | at least 3 |
| FEA code alone, N = 12 to 24 (%) | fea | -0.24 to +0.36 | -0.06 to +0.57 | not yet measured | within ±1 |
| merged count error (tenths) | counter | 1 | 1 | 1 | at most 1 |
| detector offset, 30 samples at ±3σ (ps) | bbpd | -22.0 / +11.9 | | | within ±40 |
| duty cycle at 600 MHz, 30 samples at ±3σ (%) | duty | 47.8 / 52.3 | | | 46 to 54 |
| power at 597 MHz, replicas off (mW) | power | 7.63 | | | at most 20 |
| restart skew against the matched reference (ps) | phasesync | -7.4 | +9.3 | +4.6 | own: within ±50 |
| logic bench failures, Icarus and Verilator | logic | 0 of 16 | | | 0 |

The closed loop is not signed off yet. Its bench (`benches/loop.py`) takes the FEA preset from the transistor
replicas and counters through the logic's arithmetic, then runs the settling run and ten in-lock cycles on
transistors, but at every corner it does not finish within its time limit, so the lock rows stay open in
`signoff/pending`. The lock-transient plot (`doc/plots/lock_transient.png`) is still the one of the behavioural
loop (behavioural ring, divider and detectors with the logic through d_cosim, before the loop filter's integral
was started at the first sample). There the loop at N = 24 flags lock at cycle 7 from a 2 ns error and holds it
to cycle 40, but it does not settle within 25 ps in the run (`doc/notes/loop-tracking-settle.md`).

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
