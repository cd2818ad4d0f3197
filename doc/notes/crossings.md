# Block benches at the crossings of the corners

The three CI corners tie each process to one end of the supply and temperature ranges and to the passive
corner that goes with it: ss at 1.71 V and 125 °C with high resistors and capacitors, ff at 1.89 V and -40 °C
with low ones. The specification's ranges also allow the crossings, so we ran the shortest bench of each block
once at each of them, outside CI, with `bash benches/crossings.sh`. Every run is `signoff sim` on the
schematic without mismatch samples (`--samples 0`). The loop, step and power benches were not run.

| case | process | supply | temperature | passives | benches | how it is set |
|---|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high | all seven | `--corner ss --at temp=-40` |
| ss_cold_1v89 | ss | 1.89 V | -40 °C | high | dco, counter, lockdet, duty, bbpd | `--corner ss --at temp=-40 --at vdd=1.89` |
| ff_hot_1v71 | ff | 1.71 V | 125 °C | low | all seven | `--corner ff --at temp=125 --at vdd=1.71` |
| ff_res_cap_high | ff | 1.89 V | -40 °C | high | all seven | corner ff_hh of a configuration in build/ |
| ss_res_cap_low | ss | 1.71 V | 125 °C | low | all seven | corner ss_ll of a configuration in build/ |

signoff cannot set the passives apart from the process. `--at res=high` reaches the deck as a plain parameter,
and signoff refuses the run because the deck never uses `{res}`. A corner's res and cap come only from a
[[corner]] entry, and the locked corners pair high passives with ss and low ones with ff. The script therefore
writes a configuration under build/ that includes signoff/rislok.toml and adds the corners ff_hh and ss_ll. It
is never committed, and the two passive cases come from that stand-in.

## Results

The run table ("Block benches at the crossings: run table") lists every row with its figure, cpu_min and wall
time. The last run, on commit 5ce86de (static ripple stages 1 to 3, the detector bench on the loop's drivers),
ran the 33 runs three at a time in 32 minutes of wall time and 91.2 cpu minutes, beside the loop bench at tt.
Every row not listed below was met.

| bench | case | row | figure | limit |
|---|---|---|---|---|
| dco | ss_cold | code_step | 3.43 ps | at most 3 |
| dco | ss_cold | fine_step | 0.122% | at most 0.12 |
| dco | ss_cold_1v89 | fine_step | 0.130% | at most 0.12 |
| dco | ff_hot_1v71 | fine_step | 0.140% | at most 0.12 |
| dco | ff_res_cap_high | fine_step | 0.136% | at most 0.12 |
| dco | ss_res_cap_low | fine_step | 0.136% | at most 0.12 |

The fine step misses at every corner and crossing, and is open already (see the note on the fine range). The
code step at ss and -40 °C is new: a fine code crossing through the bank latch kicks the ring's phase by
3.43 ps at the cold slow crossing, against 0.26 ps at ss and 2.00 ps at ff in the whole sign-off run of commit
cef67c5. It is listed with the crossings
in the open items and has not been looked into yet. The counter now meets its row at every crossing, and the
phase sync, the fea bench with the replica loads and the lock detector's near window ran at every crossing
for the first time on the current ring. The dco range at ss and -40 °C, which missed in the first crossing
run, is met since the bank pull-ups and the new band plan (704.6 MHz, 6.79% overlap, 2.62% reach). The
sections below keep the findings of the first crossing run, on commit 98184bf.

## Counter at ff, 125 °C and 1.71 V

At every hot corner the bench counts the slowest replica, here band 0 at code 127 (213.5 MHz). The sixteen
reads of its long run are off by -3200 to +3201 tenths, while the three short runs of carries through 7, 6 and
5 stages read correctly. At the CI corners the same bench gives 1 tenth.

A copy of the deck that also writes the ripple nodes (slow run only, same corner, under build/) shows the
cause. Stage 2 of the ripple counter is a TSPC toggle flop, and its clock (q1) stays high for eight ring
cycles, 37.5 ns. While the clock is high and node a is low, node a floats, and leakage through its pfet stack
lifts it to 0.52 V. The evaluate nfet then starts to conduct, and the precharged node b falls from 1.78 V to
0.83 V within about 27 ns of the clock edge. q2 flips while its clock is still high, and the stages behind it
count that as a carry, so the count jumps by tens to hundreds. Stage 1, whose clock stays high for 18.8 ns,
gets to 0.43 V on a and 1.61 V on b and still holds. The note on the upper ripple stages sized the TSPC part
from a droop measured at ss and 125 °C, which left about 300 ns. At ff and 125 °C the leakage is far higher,
and a floating node lasts about 30 ns.

Stages 1 to 3 are now static toggle flops (cnt_tffs) like stages 4 to 7, and the counter bench gives 1 tenth
again at tt, ss, ff and at this crossing. They were withdrawn once, because they moved the operating point of
the loop's fit deck at ss, and came back when the loop decks were parked by a held initial condition. The note
on the counter at the hot fast crossing gives the retention, the reruns and that history.

## DCO at ss and -40 °C

At 1.71 V the bench gives the figures of the note on the cold crossing with the real loads again, exactly:
597.3 MHz at the top (2.7 MHz short), 2.04% as the smallest overlap (0.96 points short) and a fine reach of
2.27% (0.23 points short). The cause is given there. At 1.89 V the range comes back (738.9 MHz and 3.76%), but
the reach is 2.39%, still 0.11 points short, because the fine bank's share of the period is smallest at ss and
lower still when cold. The fixes named in that note and in the note on the fine range (a new split of the band
legs and a seventh fine bit) would cover both.

## FEA bench at ss and -40 °C

The bench stopped before its figure with "scan_b7_full: time step 4.5041e-11 s is 46.6 steps a cycle, not 50".
It sets the time step of each band's run at code 127 from the period ratio of the band above, and for band 7
from a fixed guess of 1.35. Band 7 spans only 1.26 at this crossing, so the step was 7% too coarse against the
6% that the bench allows, and it stops instead of measuring on a wrong step. This is the bench, not the
circuit.

A copy of the bench under build/ with the guess at 1.26 went on and stopped at the replicas with "replica_b3:
time step 5.4843e-11 s is 41.2 steps a cycle, not 50". A rerun of that replica deck, which also wrote the
replica supply, shows the replica supply held at 0.57 V until about 8 ns (rep_en rises at 0.5 ns) and at 1.70
V only at 13 ns, because the header's small gate driver is slow at ss and -40 °C. The bench counts the
replicas from 12 ns, so the first edges in its window belong to the start of the ring and the period comes out
13% short. The logic reads the replica counts one reference period (40 ns) after it raises rep_en, so in the
loop the replicas would be running by then. A second copy that also starts the replica window at 20 ns, inside
those 40 ns, ran through and gave fea_error = +0.153% (worst over N = 12 to 24) at this crossing, so the
estimate itself holds there. N = 24 came out in band 7 at coarse 2 and 3, close to the top of the band (603.7
MHz with this bench's ring loads).

We would take band 7's step from a short probe at code 127, as the bench already does for band 7 at code 0,
and start the replica window from the settled replica supply rather than at a fixed 12 ns. The slow header
also belongs to the open item on the replica header, which had not been measured at ss.

The bench now does both (design note "fea bench: band 7 step and replica supply at ss and -40 °C"), and gives
fea_error = +0.173% at this crossing.

## Passives against transistors

High passives at ff and low ones at ss change nothing. The bbpd bench at ff, ff_hh, ss and ss_ll in one call
(`signoff sim build/crossings/passives.toml bbpd --corner ff,ff_hh,ss,ss_ll --samples 0`) printed the same
figures at each pair to every digit. Every other bench gave the figures of the plain corner in the project's
Results table, from the sign-off run of commit 98184bf whose blocks and benches are unchanged here, to the
digits given there (for example 259.6 MHz, 1099.9 MHz and 9.74% from the dco bench at ff_hh, as at ff). The
schematics hold no resistor or capacitor of the kit, because the bank and decoupling capacitors are MOS
devices and the estimated wire loads are plain capacitors. In the kit the res and cap corners move only its
resistors and capacitors and the drain and source resistance of the high-voltage devices, none of which the
design uses. This crossing therefore cannot show anything on the schematic. It will matter once the wire loads
come from an extraction, and then only if they follow the capacitance corner, so we would give the estimated
wire loads one scale parameter that a run can set with `--at`.
