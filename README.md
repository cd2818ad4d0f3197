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

RESULTS_TABLE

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
