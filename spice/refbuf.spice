* Reference input buffer, four inverters tapered 1:3
.subckt refbuf vdd vss ref_in ref
x1 vdd vss ref_in r1 ref_inv m=1
x2 vdd vss r1 r2 ref_inv m=3
x3 vdd vss r2 r3 ref_inv m=9
x4 vdd vss r3 ref ref_inv m=27
* wire load, estimate
cref ref vss 20f
.ends
