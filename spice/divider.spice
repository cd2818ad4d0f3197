* Programmable divider, N = 12 to 24, counting falling edges of p0
.subckt divider vdd vss clk run n0 n1 n2 n3 n4 fb

* p0 tap, inverting, so every flop below is clocked on a falling p0
xtap vdd vss clk ck div_tap
* wire load, estimate
cck ck vss 8f

* hold decode
* While run is low every counter bit is forced to N and both fb flops to fb = 1, so the
* restart edge of the ring is counted as the first of N.
xrunb vdd vss run runb div_inv m=4
xnb0 vdd vss n0 nb0 div_inv
xnb1 vdd vss n1 nb1 div_inv
xnb2 vdd vss n2 nb2 div_inv
xnb3 vdd vss n3 nb3 div_inv
xnb4 vdd vss n4 nb4 div_inv
xs0 vdd vss runb n0 sn0 div_nand2
xs1 vdd vss runb n1 sn1 div_nand2
xs2 vdd vss runb n2 sn2 div_nand2
xs3 vdd vss runb n3 sn3 div_nand2
xs4 vdd vss runb n4 sn4 div_nand2
xr0 vdd vss runb nb0 rn0 div_nand2
xr1 vdd vss runb nb1 rn1 div_nand2
xr2 vdd vss runb nb2 rn2 div_nand2
xr3 vdd vss runb nb3 rn3 div_nand2
xr4 vdd vss runb nb4 rn4 div_nand2

* down counter
xq0 vdd vss ck d0 sn0 rn0 q0 qb0 div_dffsr
xq1 vdd vss ck d1 sn1 rn1 q1 qb1 div_dffsr
xq2 vdd vss ck d2 sn2 rn2 q2 qb2 div_dffsr
xq3 vdd vss ck d3 sn3 rn3 q3 qb3 div_dffsr
xq4 vdd vss ck d4 sn4 rn4 q4 qb4 div_dffsr

* decrement
xx1 vdd vss q1 q0 x1 div_xnor2
xt2 vdd vss q0 q1 t2 div_nor2
xx2 vdd vss q2 t2 x2 div_xor2
xt3 vdd vss t2 qb2 t3n div_nand2
xx3 vdd vss q3 t3n x3 div_xnor2
xb4 vdd vss q2 q3 b4 div_nor2
xt4 vdd vss t2 b4 t4n div_nand2
xx4 vdd vss q4 t4n x4 div_xnor2

* terminal count at q = 1
xc1 vdd vss q1 q2 c1 div_nor2
xc2 vdd vss q3 q4 c2 div_nor2
xtcb vdd vss q0 c1 c2 tcb div_nand3 m=2
xtc vdd vss tcb tc div_inv m=3
* wire load, estimate
ctc tc vss 3f

* reload mux
xm0 vdd vss tc n0 tcb qb0 d0n div_aoi22
xm1 vdd vss tc n1 tcb x1 d1n div_aoi22
xm2 vdd vss tc n2 tcb x2 d2n div_aoi22
xm3 vdd vss tc n3 tcb x3 d3n div_aoi22
xm4 vdd vss tc n4 tcb x4 d4n div_aoi22
xd0 vdd vss d0n d0 div_inv
xd1 vdd vss d1n d1 div_inv
xd2 vdd vss d2n d2 div_inv
xd3 vdd vss d3n d3 div_inv
xd4 vdd vss d4n d4 div_inv

* fall point H = N/2 + 1 (static, N only)
xa12 vdd vss n1 n2 a12 div_nand2
xa123 vdd vss n1 n2 n3 a123 div_nand3
xh1 vdd vss n2 n1 h1 div_xor2
xh2 vdd vss n3 a12 h2 div_xnor2
xh3 vdd vss n4 a123 h3 div_xnor2

* q = H
xe0 vdd vss q0 nb1 e0 div_xnor2
xe1 vdd vss q1 h1 e1 div_xnor2
xe2 vdd vss q2 h2 e2 div_xnor2
xe3 vdd vss q3 h3 e3 div_xnor2
xeqa vdd vss e0 e1 e2 eqa div_nand3
xeqb vdd vss e3 qb4 eqb div_nand2
xeq vdd vss eqa eqb eq div_nor2

* fb: rises at the terminal count, falls after q = H
* Both fb flops store the complement so that a low run resets them to fb = 1.
xg vdd vss eq fi g div_nor2
xfn vdd vss tc g fin div_nor2
xfi vdd vss ck fin vdd run fi fib div_dffsr

* output flop, a plain retiming stage; refmatch holds a copy of it and of the buffer
xfo vdd vss ck fi vdd run fo fob div_dffsr
xo1 vdd vss fob fo1 div_inv m=2
xo2 vdd vss fo1 fb div_inv m=4

* dummy input that matches the self-timed clear hanging on ref_m
xfbd vdd vss fb fbd div_inv
.ends
