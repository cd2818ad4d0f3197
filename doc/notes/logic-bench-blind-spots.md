# Logic bench: cases that the tests could not see

## What failed

Three tests of the logic bench did not check what they claimed when the fine loop moved to sdm_clk.

The gain test let the lock flag rise on a strobe that was followed at once by a sign change of early. A copy of
the logic in which the flag itself halves the gains (one extra gear on the first strobe after the flag) passed
every test, because the sign change took the gear down by the same step.

The tests after the first started their ring at an absolute time of 180 ns, which had passed long before, so the
ring ran from the test's start and the first counted status was not the one the test drove.

The lock filter test drove a hit right after the miss that asks for a sync. Two hits set the flag before the sync
took effect, the synchronised flag cleared the memory of the sync, and the next loss started a second sync
instead of an estimate.

## Cause

cocotb runs every test of a module in one simulator process, so simulated time does not restart at zero. The
sequencer acts on a miss three reference edges later (two synchroniser flops and the state register), and the
ring side keeps taking statuses until then.

## Fix

After the flag rises, the gain test gives one more hit with no sign change, and that strobe must keep its gear.
The copy with the extra halving now fails the gain test. The ring of every test starts at a time taken from the
test's own start. The lock filter test keeps reporting misses until run falls. A flag regained between a miss and
its sync still clears the memory of the sync. This is intended, since the loop was locked again.

The planted integral sign fault (tests/faults) and two further changes tried on copies are caught as well: a
strobe that is not dropped after a restart fails five tests, and a lock filter cleared only on sdm_clk fails six.
