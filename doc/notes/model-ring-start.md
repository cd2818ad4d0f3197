# Ring start in the fea bench

## What failed

The first runs of the fea bench tied the main ring's enable to vdd. The operating point then put every stage
at mid-rail, and the ring had not started after 40 ns, so the probe of band 0 found too few edges and the
bench stopped.

## Cause

A five-stage ring with its enable high has an exact DC solution at mid-rail. Transient analysis starts from
that point and only numerical noise moves it away.

## Fix

Every ring in the bench now starts from its stopped state: enable low at the operating point (p0 high), then
raised at 1 ns. The replicas were already started this way behind their headers.
