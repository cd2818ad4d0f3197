# Counter: copy register takes the new ripple bit

## What failed

In the counter bench on the fastest ring at ff (-40 C, 1.89 V, ring at 1209 MHz, schematic with wire
loads), one read of the ten-step sweep came out 39 tenths high while every other read was within one
tenth. The count was 556 where 552 was due: bit 0 of the ripple copy already held the value that the ripple
counter took on at that same carry.

## Cause

The copy register and ripple stage 0 were clocked by the same net (ckq). A TSPC flop keeps following a
rising input through its first-stage nfet until its second stage has evaluated, and on ckq, which drives
nine flops, that takes most of the edge. Ripple stage 0 moved bit 0 about 110 ps after ckq crossed
mid-supply, which at ff was inside that window, so a rising bit 0 was sometimes copied as its new value.

Putting stage 0 two inverters behind ckq was not enough: the rerun of the same bench failed on the same
read with the same count.

## Fix

Stage 0 of the ripple counter is now clocked through four inverters (ckr), and the prescaler bits reach
the count register through two inverters each, because that register samples them on the same ck edge
that moves them. The ripple still has nearly four ring cycles to settle before the next copy.

With this change the counter bench read every sweep, boundary and carry read within one tenth
(count_error_tenths = 1) at ff (fastest ring 1198 MHz) and at ss (155 and 661 MHz rings). The capture flop
changes (see "Counter: phase capture skips a state") went into the same runs, so these runs alone do not
tell which change removed the failing read.
