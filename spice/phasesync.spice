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
* through ref_dly about 1.5 ns later.
.subckt refmatch vdd vss ref ref_m
xa vdd vss ref vdd vdd clrn qa qab sync_dffsr
xen vdd vss qab vdd vdd ennm sync_nand3
xeb vdd vss ennm enbm sync_inv
xed vdd vss enbm enm sync_inv m=4
xcl vdd vss enm clampm sync_inv
* wire load, estimate
cen enm vss 3f

* stage 0 and its p0 load (stage 1, stop-flop inverter, enable gate, counter and output
* buffer inputs), copied at band 4 (35 of the 48 legs on) with coarse 64 and fine 16
* The copy holds the ring's legs, both banks and the stage-1 inputs, so it tracks the
* dco cells, but only at this one code: away from it the restart edge of the ring moves
* by the change of one stage delay.
xst vdd vss vdd enm vdd vss p0m ref_nand2 m=35
xstoff vdd vss vdd enm vss vdd p0m ref_nand2 m=13
xcoarse vss p0m vss vss vss vss vss vss vdd dco_coarse
xfine vss p0m vss vss vss vss vss vdd dco_fine
* wire load, estimate
cp0 p0m vss 8f
xl1 vdd vss p0m vdd vdd vss nl1 ref_nand2 m=48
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
