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
xb0 vdd vss d0 em emb es esb q0 latch_bit
xb1 vdd vss d1 em emb es esb q1 latch_bit
xb2 vdd vss d2 em emb es esb q2 latch_bit
xb3 vdd vss d3 em emb es esb q3 latch_bit
xb4 vdd vss d4 em emb es esb q4 latch_bit
xb5 vdd vss d5 em emb es esb q5 latch_bit
xb6 vdd vss d6 em emb es esb q6 latch_bit
xb7 vdd vss d7 em emb es esb q7 latch_bit
xb8 vdd vss d8 em emb es esb q8 latch_bit
xb9 vdd vss d9 em emb es esb q9 latch_bit
xb10 vdd vss d10 em emb es esb q10 latch_bit
xb11 vdd vss d11 em emb es esb q11 latch_bit
xb12 vdd vss d12 em emb es esb q12 latch_bit
.ends
