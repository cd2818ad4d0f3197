# Model bench: replica windows that scatter about a settled period

## What failed

In the first whole sign-off run after the replica loads and the header (commit 3f9829b, clean clone,
stopped after 15 minutes), mismatch samples 2 and 4 at ff stopped the model bench:

    model bench failed: replica period 2.70956e-09, 2.70903e-09, 2.71216e-09 s does not settle one way
    model bench failed: replica period 2.66839e-09, 2.67023e-09, 2.66741e-09 s does not settle one way

The other 16 samples and the nominal runs gave relock_cycles = 11.

## Cause

The bench measures each replica's period in three 8.5 ns windows, 14 ns apart from 12.5 ns after rep_en.
Windows that agree within 0.1% are taken as settled; otherwise the bench fits an exponential, which needs
the three to move one way. The header now settles within 0.05% 4.8 to 9.0 ns after rep_en (fea bench,
replica_settle, whole sign-off run of commit 6dc6fe2), before the first window, so these windows see a settled ring. Their 0.1 to 0.12% is the
scatter of three-period windows at ff, up and down, not a relaxation.

## Fix

Three windows that turn back within 0.2% of their mean are taken as settled at their mean. A turn beyond
that still stops the bench, as does a relaxation that does not slow down. Tests: both failing samples'
windows give their mean, and a turn of 0.27% fails (tests/test_model_bench.py).

In the whole sign-off run of commit 6dc6fe2 all 18 samples and the three nominal runs gave relock_cycles = 11.
