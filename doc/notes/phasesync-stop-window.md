# Phase sync: stop edge too late for a fast ring

## What failed

The first phase-sync gate retimed run with two flops on the rising edge of p0 and built en from
their outputs through a NOR2 and an inverter. When stage 0 loses its enable it must do so while
p0 is high and p4 is still low, which leaves four stage delays after the rising p0. In the first
run of the phasesync bench (tt, a five-stage stand-in ring at 555 MHz, schematic) en fell 427 ps
after the rising p0. That fits the 720 ps window at 555 MHz but not the 400 ps window of a ring
at its 1 GHz top, where the stage would have cut the low phase of p0 short and sent a runt to the
counter, the divider and the output buffer.

## Cause

The whole flop delay (clock inverters, slave gate) and two gates sat between the rising p0 and en.

## Fix

The stop flops now sample run on the falling p0, half a period ahead, and en is a NAND3 of the
start flop, the stop flop and p0 itself. With both flops low, en falls one gate after p0 rises and
then holds itself low through p0, so the stop path no longer depends on the flop delay. The
phasesync bench (schematic, band 4, coarse 64, fine 16) now gives the delay from the rising p0 to
the falling en (`stop_en_after_p0_ps`) against the four-stage window:

| corner | ring | en after p0 | window |
|---|---|---|---|
| tt | 570 MHz | 235 ps | 700 ps |
| ss | 418 MHz | 316 ps | 960 ps |
| ff | 734 MHz | 181 ps | 545 ps |
| tt, band 7, coarse 0 (two restarts) | 898 MHz | 228 ps | 445 ps |
