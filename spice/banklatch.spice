* Bank latch, coarse d0..d6 and fine d7..d12 taken together on a rising sdm_clk, transparent while en is low
.subckt banklatch vdd vss clk en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12

* enable buffer
* en is the ring's own enable, with all 48 stage-0 legs on it and the copy's enable matched to that load,
* so the latch puts one minimum inverter on it.
xe0 vdd vss en enb latch_drv m=1
xe1 vdd vss enb ent latch_drv m=4

xg vdd vss clk ent em emb es esb latch_clkgen
* wire loads, estimate
cg1 em vss 10f
cg2 emb vss 10f
cg3 es vss 10f
cg4 esb vss 10f

xb0 vdd vss d0 em emb es esb l0 latch_bit
xb1 vdd vss d1 em emb es esb l1 latch_bit
xb2 vdd vss d2 em emb es esb l2 latch_bit
xb3 vdd vss d3 em emb es esb l3 latch_bit
xb4 vdd vss d4 em emb es esb l4 latch_bit
xb5 vdd vss d5 em emb es esb l5 latch_bit
xb6 vdd vss d6 em emb es esb l6 latch_bit
xb7 vdd vss d7 em emb es esb l7 latch_bit
xb8 vdd vss d8 em emb es esb l8 latch_bit
xb9 vdd vss d9 em emb es esb l9 latch_bit
xb10 vdd vss d10 em emb es esb l10 latch_bit
xb11 vdd vss d11 em emb es esb l11 latch_bit
xb12 vdd vss d12 em emb es esb l12 latch_bit

* code-line drivers
* Bit k of either bank switches 6 * 2^k units (five ring stages and the copy's stage 0), each a switch and
* a pull-up gate of about 1.1 fF, on a line of about 130 fF. The last stage is sized for a fanout near 5
* and the first for the same ratio, then both were trimmed so that every line rises and falls within
* about 13 ps of the others at tt, ss and ff (see the note on the line drivers). Fine bit k matches
* coarse bit k.
xp0 vdd vss l0 n0 latch_drv m=3
xd0 vdd vss n0 q0 latch_drv m=11
xp1 vdd vss l1 n1 latch_drv m=3
xd1 vdd vss n1 q1 latch_drv m=12
xp2 vdd vss l2 n2 latch_drv m=3
xd2 vdd vss n2 q2 latch_drv m=13
xp3 vdd vss l3 n3 latch_drv m=4
xd3 vdd vss n3 q3 latch_drv m=15
xp4 vdd vss l4 n4 latch_drv m=5
xd4 vdd vss n4 q4 latch_drv m=20
xp5 vdd vss l5 n5 latch_drv m=7
xd5 vdd vss n5 q5 latch_drv m=29
xp6 vdd vss l6 n6 latch_drv m=14
xd6 vdd vss n6 q6 latch_drv m=53
xp7 vdd vss l7 n7 latch_drv m=3
xd7 vdd vss n7 q7 latch_drv m=11
xp8 vdd vss l8 n8 latch_drv m=3
xd8 vdd vss n8 q8 latch_drv m=12
xp9 vdd vss l9 n9 latch_drv m=3
xd9 vdd vss n9 q9 latch_drv m=13
xp10 vdd vss l10 n10 latch_drv m=4
xd10 vdd vss n10 q10 latch_drv m=15
xp11 vdd vss l11 n11 latch_drv m=5
xd11 vdd vss n11 q11 latch_drv m=20
xp12 vdd vss l12 n12 latch_drv m=7
xd12 vdd vss n12 q12 latch_drv m=29

* code lines, wire load estimate
* Each line runs along the bank row of six stages (about 180 um each) and about 250 um to the latch and
* between the rows, about 1.3 mm at 0.1 fF/um.
cq0 q0 vss 130f
cq1 q1 vss 130f
cq2 q2 vss 130f
cq3 q3 vss 130f
cq4 q4 vss 130f
cq5 q5 vss 130f
cq6 q6 vss 130f
cq7 q7 vss 130f
cq8 q8 vss 130f
cq9 q9 vss 130f
cq10 q10 vss 130f
cq11 q11 vss 130f
cq12 q12 vss 130f
.ends
