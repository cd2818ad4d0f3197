* Rislok DCO, five-stage NAND ring with band legs and capacitor banks

.subckt dco vdd vss en band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 p0 p1 p2 p3 p4

* ring node wire of the drawn stage: fixed part, each leg (its output and the next stage's input), each bank unit
.param wire_fixed = 21.7f
.param wire_leg = 1.94f
.param wire_unit = 0.15f
.param legs = {8 + 2 + 4 + 10}

* band switch complements
xbandb0 vdd vss band0 bandb0 dco_inv
xbandb1 vdd vss band1 bandb1 dco_inv
xbandb2 vdd vss band2 bandb2 dco_inv

* stage 0
xbase0 vdd vss p4 en vdd vss p0 dco_leg m=8   $ band 0 drive from the same leg cell, so band ratios track over corners
xleg0_0 vdd vss p4 en band0 bandb0 p0 dco_leg m=2   $ 8+2, +4, +10 legs: every band overlaps the next by 6% or more with the wire
xleg0_1 vdd vss p4 en band1 bandb1 p0 dco_leg m=4
xleg0_2 vdd vss p4 en band2 bandb2 p0 dco_leg m=10
xcoarse0 vdd vss p0 c0 c1 c2 c3 c4 c5 c6 dco_coarse
xfine0 vdd vss p0 f0 f1 f2 f3 f4 f5 dco_fine
cwire0 p0 vss {wire_fixed + wire_leg*legs + wire_unit*(127 + 63)}

* stage 1
* In stages 1 to 4 a band leg takes its band bit on the second input. An off leg then holds its pull-up node
* on the output through that pfet instead of leaving it floating, so the first period after a start is a
* settled one. Stage 0 needs en there, and its off legs start from the output level while en is low.
xbase1 vdd vss p0 vdd vdd vss p1 dco_leg m=8
xleg1_0 vdd vss p0 band0 band0 bandb0 p1 dco_leg m=2
xleg1_1 vdd vss p0 band1 band1 bandb1 p1 dco_leg m=4
xleg1_2 vdd vss p0 band2 band2 bandb2 p1 dco_leg m=10
xcoarse1 vdd vss p1 c0 c1 c2 c3 c4 c5 c6 dco_coarse
xfine1 vdd vss p1 f0 f1 f2 f3 f4 f5 dco_fine
cwire1 p1 vss {wire_fixed + wire_leg*legs + wire_unit*(127 + 63)}

* stage 2
xbase2 vdd vss p1 vdd vdd vss p2 dco_leg m=8
xleg2_0 vdd vss p1 band0 band0 bandb0 p2 dco_leg m=2
xleg2_1 vdd vss p1 band1 band1 bandb1 p2 dco_leg m=4
xleg2_2 vdd vss p1 band2 band2 bandb2 p2 dco_leg m=10
xcoarse2 vdd vss p2 c0 c1 c2 c3 c4 c5 c6 dco_coarse
xfine2 vdd vss p2 f0 f1 f2 f3 f4 f5 dco_fine
cwire2 p2 vss {wire_fixed + wire_leg*legs + wire_unit*(127 + 63)}

* stage 3
xbase3 vdd vss p2 vdd vdd vss p3 dco_leg m=8
xleg3_0 vdd vss p2 band0 band0 bandb0 p3 dco_leg m=2
xleg3_1 vdd vss p2 band1 band1 bandb1 p3 dco_leg m=4
xleg3_2 vdd vss p2 band2 band2 bandb2 p3 dco_leg m=10
xcoarse3 vdd vss p3 c0 c1 c2 c3 c4 c5 c6 dco_coarse
xfine3 vdd vss p3 f0 f1 f2 f3 f4 f5 dco_fine
cwire3 p3 vss {wire_fixed + wire_leg*legs + wire_unit*(127 + 63)}

* stage 4
xbase4 vdd vss p3 vdd vdd vss p4 dco_leg m=8
xleg4_0 vdd vss p3 band0 band0 bandb0 p4 dco_leg m=2
xleg4_1 vdd vss p3 band1 band1 bandb1 p4 dco_leg m=4
xleg4_2 vdd vss p3 band2 band2 bandb2 p4 dco_leg m=10
xcoarse4 vdd vss p4 c0 c1 c2 c3 c4 c5 c6 dco_coarse
xfine4 vdd vss p4 f0 f1 f2 f3 f4 f5 dco_fine
cwire4 p4 vss {wire_fixed + wire_leg*legs + wire_unit*(127 + 63)}

.ends dco

* Main ring behind a replica header held on, so that all three rings see the same drop at a given band and code
.subckt dco_main vdd vss en band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 p0 p1 p2 p3 p4
xhead vdd vss vdd vddm dco_header
xdco vddm vss en band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 p0 p1 p2 p3 p4 dco
.ends dco_main

* replica supply, on while en is high
.subckt dco_header vdd vss en vddr
xswitch vdd vss en vddr dco_hdr
.ends dco_header
