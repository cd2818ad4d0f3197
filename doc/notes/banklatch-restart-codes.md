# Bank latch: ring restarted on the first half's word

## What failed

In a relock the second half of the division settles between reference edges 7 and 8, after run has risen
at edge 7.5, and the ring restarts at edge 8. The bank latch was transparent only while run was low, so it
closed at edge 7.5 on the first half's word (or the old one) and the ring restarted on that.

The phasesync bench got a restart-code case for it: the word moves to another code once the ring has
stopped, run rises, and the word returns to the run's own code 3 ns before the restart edge. The first
ring periods after that restart are compared with the same periods of a restart on the run's code held
steady. On the latch as it was (commit 0ba54ea, `signoff sim signoff/rislok.toml phasesync --corner tt
--out build/ps_before_tt`, schematic, first version of the case):

| run | code at the restart edge | word held by the latch | restart_code_pct |
|---|---|---|---|
| low | band 2, 127, 63 | 64, 32 | -15.1 |
| mid | band 3, 64, 32 | 63, 31 | -0.59 |
| high | band 7, 0, 0 | 1, 31 | +3.73 |

## Cause

run is the stop request, not the stopped interval: the ring stays stopped for one more reference period
after run rises, and the latch took run for its enable.

## Fix

The latch's clock generator now takes the phase sync's en, the ring's own enable, through one minimum
latch_drv inverter and a second at m = 4. Both latches are open while en is low, so the word that settles
after run rose reaches the banks, and the copy's stage 0, which takes the latched codes, follows alike.
The inverter adds about 2 fF to en against the 48 leg inputs, and the ring's en edge after the restart
edge now comes 1.0 ps after the copy's at tt (510.4 against 509.4 ps at the low code) and 1.6 ps at ss.
At the restart-code case the copy's p0m fell 0.4 ps before the ring's p0 at tt (701.5 against 701.9 ps
after the edge) and 0.3 ps at ss, as at its reference restart (0.8 ps), so the copy took the settled
word as well.

en rises at the restart edge. With sdm_clk high the master closes and the slave stays open; with sdm_clk
low the slave closes and the master stays open. Either way q keeps the word it had, which holds because
the logic keeps its word steady from edge 7 until the next estimate, so nothing reaches the latch on the
restart edge. The first sdm_clk edge after the restart comes at least two ring cycles later and takes the
same word. The bench holds sdm_clk low in the low and high runs and high in the mid run, so en rises on
the latch in both states.

## What failed next: the first period depends on the stop

With the latch on en, the first version of the case still missed (commit 39ec47c, same command, tt):
-0.41% (low), +0.29% (mid), -3.05% (high). The reference was the run's first restart, from the bench's
initial stopped state, and the ring's first period after a restart moves with how long it was stopped. To
see it apart from the floating bank units, the same bench was run on copies of the bank cells with one
pull-up pfet per unit (build files only, nothing committed). There the first period after the initial
stop was 0.25 to 0.4% longer than the steady period (low and mid codes) and the first after an 8 ns stop
0.16 to 0.18% shorter, and the same when the word stayed the same through the stop (mid code: 2192.2 ps
against 2179.5 ps).

The reference is now a second short restart after a stop of the same length on the same word, and the
case runs at the mid code only, whose 63, 31 to 64, 32 move changes every latch bit both ways. Each
period is the mean over the five ring nodes and both edges, which takes the crossing error of a single
node (about 1 ps, 0.09% at the high code) down by about three. On the pull-up copies this bench, with the
case in all three runs, gave restart_code_pct +0.015% (low), +0.073% (mid) and +0.054% (high).

## Still open on today's bank

On the bank as it is, a unit that was on for the first half's word floats at ground once it turns off,
so the first periods after the restart still differ from the reference. The final bench, `signoff sim
signoff/rislok.toml phasesync --corner C --out build/final_ps_C` on the schematic at commit db10b78:

| corner | restart_code_pct (mid) | restart_skew_ps | narrowest_pulse_pct | div_ratio_error |
|---|---|---|---|---|
| tt | +1.13 | -6.3 | 95.9 | 0 |
| ss | +1.18 | -6.1 | 97.1 | 0 |
| ff | +1.25 | -5.6 | 92.9 | 0 |

The skew, runt and divider rows hold. The restart-code row must be read again once the bank has its
pull-ups. The copies above gave +0.07% at tt, and the same deck on a later bank with pull-ups and smaller
units (its cells netlisted under build/dcotry, not part of this design yet) gave +0.064% at tt, +0.016%
at ss and +0.080% at ff, with worst restart skews of +18.9, -16.4 and -12.8 ps. At ff that leaves 0.02%,
from a later period (the first is -0.011%).

## What failed next: the crossings at ff on the bench's time step

On the merged bank with pull-ups the case met its row at tt and ss but read -0.268% at ff (commit af83066,
`signoff sim signoff/rislok.toml phasesync --corner ff`, schematic), against +0.050% at tt and +0.017% at ss.
The periods compared differ by at most about 0.1%, a few ps at ff, and the bench's step of a thirtieth of a
ring period let every node's interpolated crossing wander by up to 5 ps, alike in the case and in its
reference restart but not at the same phase of the step.

Fix: a grid source that loads nothing but its own resistor puts a breakpoint every hundredth of a ring
period over the first six periods after the case's restart and after its reference restart, in the mid
run only. At ff the case then gave -0.0045% (commit 992ea10, same command), with restart skew +12.1 ps,
narrowest pulse 91.6% and no divider error, in 12.4 cpu minutes beside two other runs.
