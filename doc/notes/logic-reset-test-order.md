# Logic: reset test that could not see unknowns

## What failed

The reset test first ran last in the bench module. By then the earlier tests had driven every register, so it counted zero unknown output bits whatever the reset did.

## Cause

cocotb runs every test of a module in one simulator process, so only the first test starts from the power-up state.

## Fix

The reset test is the first test of the module, and on Icarus it asserts that some output bits are unknown before the first clock edge, which shows that the count can see them. With the band reset removed from a copy of the RTL it reports 3 unknown bits and fails.
