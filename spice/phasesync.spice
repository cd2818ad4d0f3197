* Phase-sync gate of the main ring and the matched reference copy
.subckt phasesync vdd vss ref run p0 en clamp

* start on the reference
* The start flop is cleared by a low run directly; en then stays up through the stop flops.
xa vdd vss ref vdd vdd run qa qab sync_dffsr

* stop flops on falling p0, two against metastability
xpb vdd vss p0 pb sync_inv
xb1 vdd vss pb run vdd vdd qb1 qb1b sync_dffsr
xb2 vdd vss pb qb1 vdd vdd qb2 qb2b sync_dffsr

* enable and clamp
* With both flops low, en falls as soon as p0 rises, while p4 is still low, so stage 0
* holds p0 high and the last phase is whole. The gate then keeps itself low through p0.
* en drives the enable input of all 48 stage-0 legs, hence the two-inverter driver.
xen vdd vss qab qb2b p0 enn sync_nand3
xeb vdd vss enn enb sync_inv
xed vdd vss enb en sync_inv m=4

* clamp is the complement of en. It rises after p0 has risen and falls before p0 falls at the
* restart, which is glitch-free for an output buffer that gates p0 with a NOR (out follows
* not p0), as outbuf does.
xcl vdd vss en clamp sync_inv
* wire load, estimate
cen en vss 3f
.ends

* Reference copy of the restart path: start flop, enable gate, stage 0 with the p0 load,
* p0 tap and divider output flop. Each ref edge gives one ref_m pulse; ref_m clears itself
* through ref_dly about 1.5 ns later. Stage 0 and the stage-1 inputs take the ring's band and
* latched codes, so the copy's restart edge moves with the ring's stage delay.
.subckt refmatch vdd vss ref ref_m band0 band1 band2 c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5

* ring node wire, as in the dco subcircuit
.param wire_fixed = 21.7f
.param wire_leg = 1.94f
.param wire_unit = 0.15f
.param legs = {8 + 2 + 4 + 10}

xa vdd vss ref vdd vdd clrn qa qab sync_dffsr
xen vdd vss qab vdd vdd ennm sync_nand3
xeb vdd vss ennm enbm sync_inv
xed vdd vss enbm enm sync_inv m=4
xcl vdd vss enm clampm sync_inv
* wire load, estimate
cen enm vss 3f

* band switch complements
xbandb0 vdd vss band0 bandb0 dco_inv
xbandb1 vdd vss band1 bandb1 dco_inv
xbandb2 vdd vss band2 bandb2 dco_inv

* stage 0, leg for leg and bank for bank as in the ring
* The p4 input is high while the ring is stopped and stays high past the restart edge.
xbase0 vdd vss vdd enm vdd vss p0m dco_leg m=8
xleg0_0 vdd vss vdd enm band0 bandb0 p0m dco_leg m=2
xleg0_1 vdd vss vdd enm band1 bandb1 p0m dco_leg m=4
xleg0_2 vdd vss vdd enm band2 bandb2 p0m dco_leg m=10
xcoarse0 vdd vss p0m c0 c1 c2 c3 c4 c5 c6 dco_coarse
xfine0 vdd vss p0m f0 f1 f2 f3 f4 f5 dco_fine
cwire0 p0m vss {wire_fixed + wire_leg*legs + wire_unit*(127 + 63)}

* p0 load: stage 1, stop-flop inverter, enable gate, counter and output buffer inputs
* Stage 1's band legs take their band bit on the second input, as in the ring.
xbase1 vdd vss p0m vdd vdd vss nl1 dco_leg m=8
xleg1_0 vdd vss p0m band0 band0 bandb0 nl1 dco_leg m=2
xleg1_1 vdd vss p0m band1 band1 bandb1 nl1 dco_leg m=4
xleg1_2 vdd vss p0m band2 band2 bandb2 nl1 dco_leg m=10
xl2 vdd vss p0m nl2 sync_inv
xl5 vdd vss vdd vdd p0m nl5 sync_nand3
xl3 vdd vss p0m nl3 div_inv m=4

* p0 tap and the divider output flop; six inverters stand for the other clock pins
xtap vdd vss p0m ckm div_tap
* wire load, estimate
cck ckm vss 8f
xl4 vdd vss ckm nl4 div_inv m=6
xfo vdd vss ckm vss clrn vdd fo fob div_dffsr
xo1 vdd vss fob fo1 div_inv m=2
xo2 vdd vss fo1 ref_m div_inv m=4

* self-timed clear
xdly vdd vss ref_m clrn ref_dly
.ends
