# Replica supply settling within 0.05% before the first count

## Design

The estimate divides the live replica counts by kL and kH from the cold start, so a replica supply that is
still moving during the count goes straight into F. The logic starts its replica counts one reference period
after rep_en rises (edge 1), and the plan asks that the replica supply has settled within 0.05% by then.

The fea bench now finds the instant at which each replica supply enters and stays within 0.05% of its final
mean, prints the later of the two as `replica_settle_ns` (from rep_en rising), and its own row
`replica_settle` holds it to 40 ns. The replica window opens at that instant, or at 12 ns if that is later,
and the bench stops if the instant comes after the logic's first count. The model bench makes the same
measurement on its replica run and stops on the same condition, because its relock figures assume replicas
counted on a settled supply.

## How the supply is judged

A raw trace never stays within 0.05%. Each ring pulls its current in bursts, and the replica supply carries
a ripple of 0.11 to 0.14% peak to peak at tt in band 5. So each supply is averaged over every cycle of its own
ring (between successive rising edges of ring0), which takes the ripple out exactly, and the final mean is
the mean of those cycles over the first 20 ns of the count (40.5 to 60.5 ns in both benches). That tail must
itself be still: its later half may differ from its earlier half by at most 0.025%, or the bench stops. The fea
bench runs both replicas in the most loaded picked band, where the drop is largest, and the model bench in its
replica band.

The header's gate is what sets the time. In a supply run at tt in band 5, taken to 120 ns, the gate of the
header's pfet stood at 0.78 V at 10 ns, 0.22 V at 20 ns, 47 mV at 30 ns and 9 mV at 40 ns, and the cycle mean
of the supply was 0.21% low at 15 ns, 0.06% at 20 ns, 0.01% at 30 ns and within 0.002% from 40 ns on, so the
first 20 ns of the count are a fair final value.

## Result

| run | replica_settle_ns | band | error_pct |
|---|---|---|---|
| fea bench at tt (`signoff sim signoff/rislok.toml fea --corner tt`) | 21.2 | 5 | +0.1911 |
| fea bench at tt, 125 C, 1.71 V (`... fea --corner tt --at temp=125 --at vdd=1.71 --samples 0`) | 27.17 | 6 | +0.1978 |
| fea bench at tt, -40 C, 1.89 V (`... fea --corner tt --at temp=-40 --at vdd=1.89 --samples 0`) | 17.35 | 4 | -0.1294 |
| model bench at tt (`signoff sim signoff/rislok.toml model --corner tt --samples 0`) | 18.76 | 1 | |

All are on the schematic with the header's gate driver as drawn today (one dco_inv of 0.84 µm and 0.42 µm),
and all are within the 40 ns. The drift table (doc/drift.md) gives the model bench's figure at every process
and condition it ran, up to 29.16 ns at ss, 125 C and 1.71 V in band 4. The fea bench was not run at ss or ff
here. It runs in the most loaded picked band, band 7 at ss, where the drop and so the settling tail are
largest, so the row is tightest at ss.

The DCO's header now holds its own gate inverter (W 3 µm and 1.5 µm, commit 0d7e480 of the DCO, merged). With it
the fea bench at tt gives replica_settle_ns 6.63 in band 4 and error_pct +0.1758, the model bench at tt 6.25
in band 1, and the drift cases 5.5 to 7.0 ns at every process and condition (doc/drift.md). The replica window
then opens at its floor of 12 ns again.

The bench's replica runs before that merge opened at 21.7 ns instead of 12.2 ns at tt, and the supply run goes to 60.5 ns
instead of 40.5 ns, so the fea bench took 10.37 cpu minutes at tt on a shared machine (load average about 3.5),
against 9.16 for the previous bench, and 12.5 to 12.8 at the two crossings with two fea runs side by side.

## What failed

The first run at tt, 125 C and 1.71 V stopped with "replica_b2 ends at 3.9870e-08 s, before 3.9870e-08 s". The
window opened at the settled instant itself (27.67 ns), and the deck writes its stop time with four digits,
which rounded it below the window's end. The window now opens on a 10 ps grid at or after the settled
instant. The run at tt passed only because its stop time happened to round up.
