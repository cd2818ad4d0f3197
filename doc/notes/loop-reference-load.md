# Loop: ring period follows the level of clk_ref

## What failed

The main ring's period measured on a short stand-alone deck did not match the average period over a reference
cycle in rislok_main. Looking at the ring edge by edge in the restart run of the loop bench (rislok_main,
band 4, coarse 35, fine 17, transistors, tt), the period steps at every clk_ref edge:

| clk_ref | period |
|---|---|
| high | 1598.6 ps |
| low | 1616.8 ps |

The same step shows on the DCO with its loads and a running reference (1645 ps high, 1661 ps low). Without the
counter the ring runs at 1613 ps, and with the counter alone and clk_ref held low at 1650 ps, so the counter
adds 2.3% of load and about half of that changes with the level of clk_ref.

## Cause

The counter's five capture flops take p0 to p4 as data and are clocked by the buffered reference. Their input
capacitance depends on the clock phase, so the ring sees a heavier load for the half period in which clk_ref is
low.

## Fix

The loop bench measures every loaded ring over one whole reference period (40 ns after a 4 ns start), which
gives the average that the counts and the divider see. The FEA is unaffected because its windows are whole
reference periods.

The step itself stays in the design for now and is open for the counter. It is an 18 ps period change at every clk_ref edge.
Each half of the reference cycle holds about 12 ring cycles that are 9 ps off the average, so clk_out carries a
25 MHz phase modulation of about 110 ps peak to peak. A buffer between p0 to p4 and the capture flops, or capture
flops whose data load does not depend on the clock, would remove it.
