* outbuf: tapered output buffer from p0 into 500 fF, out = not in, held low while clamp is high

.subckt outbuf vdd vss in clamp out
xs1 vdd vss in clamp n1 ob_nor2
xs2 vdd vss n1 n2 ob_inv m=3
xs3 vdd vss n2 n3 ob_inv m=9
xs4 vdd vss n3 n4 ob_inv m=27
xs5 vdd vss n4 out ob_inv m=81

* wire load, estimate (growing with the stage width)
cn1 n1 vss 1f
cn2 n2 vss 2f
cn3 n3 vss 5f
cn4 n4 vss 15f
.ends
