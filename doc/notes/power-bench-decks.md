# power: main macro and idle replicas on separate decks

## What failed

The power bench placed rislok_analog, the main macro with both replicas, in one deck and ran it 55 ns from zero.
Alone at tt (schematic) it took about 19 minutes, and 40 minutes beside the other benches, against the 5 minutes
of CPU that the bench may take.

## Cause

Parse time and memory grow faster than the device count, and the two replicas (ring, counter, divider and buffer
each) hold more devices than the rest of the macro. The transient itself was the larger part: rislok_main alone
still took 7.5 minutes for 46 ns with the default sparse solver and a 20 ps step.

A first small deck for the replicas solved their operating point with the headers off. Every stepping method
failed on the unpowered rings and the transient fallback took 7 minutes. A node set on the replica supplies and a
direct transient operating point each converged in 2 minutes, but to 3.5 µA and 404 µA, so neither can be trusted.

## Fix

The bench is now a command bench (`benches/power.py`) because two decks can't share one ngspice run. It runs, one
after the other:

| deck | holds | run | figure |
|---|---|---|---|
| replicas | rislok_replicas with rep_en low, clk_ref from a reference buffer through a sense source | 43 ns from zero, KLU, 50 ps step | replicas_mw, and the clk_ref charge of one rising edge as a capacitance |
| main | rislok_main at band 5, coarse 82, fine mid-range, N = 24, M = 8, clk_out into 500 fF, that capacitance on clk_ref | 46 ns from zero, KLU, 40 ps step, supply averaged over one reference period from 6 ns | main_mw, ring_mhz |

total_mw is the sum. The replica deck also starts from zero, so its supply nodes are still charging through the
headers during the window and replicas_mw is an upper bound of the settled leakage. It is four orders below the
main macro. KLU halved the main run, and a 40 ps step moved the main power by less than 0.1% against 10 ps over
the same window.

The decks connect to the blocks by port name, read from the .subckt lines. A code port gets its bit of the
setting, fine ports get mid-range for however many fine bits there are, and a port the bench does not know stops
the run. The bench fails when the ring is more than 2% off 600 MHz.

At tt (schematic) the power bench gives total_mw = 7.69 (main 7.69, replicas at most 0.0016, replica clock load
5.8 fF) in 3.7 minutes of CPU. The ring reads 595.4 MHz at the 40 ps step, where the same deck at 20 ps gave
597.2 MHz, so part of the offset from 600 MHz is the step.
