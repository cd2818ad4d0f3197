Rislok phase-sync bench: stop and restart of the ring at eight ring phases, N = 12 and 24
* Run falls 0.35 ns later in each segment, so the stops walk over more than one ring
* period. Even segments run at N = 12, odd ones at N = 24. benches/phasesync.py reads
* phasesync.dat and prints the figures.

vdd vdd 0 {vdd}
vss vss 0 0

* reference, 50 ohm, 200 ps edges
vref src 0 pulse(0 {vdd} 5n 200p 200p 19.8n 40n)
rref src ref_in 50
xrb vdd vss ref_in ref refbuf

* run from the logic, through a gate
vrunb runb_src 0 pwl(0 {vdd} 25.10n {vdd} 25.20n 0 120.10n 0 120.20n {vdd} 145.10n {vdd} 145.20n 0
+ 240.45n 0 240.55n {vdd} 265.10n {vdd} 265.20n 0 360.80n 0 360.90n {vdd} 385.10n {vdd} 385.20n 0
+ 481.15n 0 481.25n {vdd} 505.10n {vdd} 505.20n 0 601.50n 0 601.60n {vdd} 625.10n {vdd} 625.20n 0
+ 721.85n 0 721.95n {vdd} 745.10n {vdd} 745.20n 0 842.20n 0 842.30n {vdd} 865.10n {vdd} 865.20n 0
+ 962.55n 0 962.65n {vdd})
xrun vdd vss runb_src run sync_inv

* ratio, changed while run is low
vn2b n2b_src 0 pulse({vdd} 0 10.1n 100p 100p 120n 240n)
vn4b n4b_src 0 pulse(0 {vdd} 10.1n 100p 100p 120n 240n)
xn2 vdd vss n2b_src n2 div_inv
xn4 vdd vss n4b_src n4 div_inv
vn0 n0 0 0
vn1 n1 0 0
vn3 n3 0 {vdd}

* ring, phase sync, divider and reference copy
* band 4, coarse 64, fine 16: the code at which refmatch copies stage 0
xdco vdd vss en vss vss vdd vss vss vss vss vss vss vdd vss vss vss vss vdd p0 p1 p2 p3 p4 dco
xps vdd vss ref run p0 en clamp phasesync
xrm vdd vss ref ref_m refmatch
xdiv vdd vss p0 run n0 n1 n2 n3 n4 fb divider

* next stages: output buffer front (nor with the clamp), counter input, detector inputs
xob vdd vss p0 clamp drv div_nor2
xobl vdd vss drv drvl div_inv m=3
xcnt vdd vss p0 cntl div_inv m=2
xfbl vdd vss fb fbl div_inv m=3
xrml vdd vss ref_m rml div_inv m=3

.include $ROOT/spice/dco.spice
.include $ROOT/spice/refbuf.spice
.include $ROOT/spice/phasesync.spice
.include $ROOT/spice/divider.spice

.options method=trap
.tran 5p 985n 0 25p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata phasesync.dat v(vdd) v(ref) v(run) v(en) v(p0) xdiv.ck v(drv) v(fb) v(ref_m) xps.qa xrm.enm xrm.p0m xrm.ckm v(n0) v(n1) v(n2) v(n3) v(n4)
.endc
.end
