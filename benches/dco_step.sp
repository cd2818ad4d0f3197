Rislok code step through the bank latch: coarse 63 to 64 and fine 31 to 32 in band 0 while the ring runs
* Ring a takes its codes from the bank latch and line drivers, clocked by its own sdm_clk. Ring b is the same
* ring with the same loads, whose code lines all follow ring a's most significant switching line, so that every
* bit of b's word switches at once, at the instant and with the edge of that line. benches/dco.py reads
* dco_step.dat and compares the two rings' edges.

.include $ROOT/spice/dco.spice
.include $ROOT/spice/banklatch.spice

vdd vdd 0 {vdd}
vss vss 0 0

* enables from the phase sync, released after the rings have settled stopped; ring b is held stopped in the
* pilot
vena enar 0 pwl(0 0 0.3n 0 0.5n {vdd})
rena enar ena 50
venb enbr 0 pwl(0 0 0.3n 0 0.5n {vdd})
renb enbr enb 50

* reset of the sdm_clk dividers, released while the rings are stopped
vrst rst 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
xrst vdd vss rst rstn div_inv

* band 0 for both rings; the coarse unit is the largest share of the period there
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* ring with the loads it has in rislok_main: counter taps, divider tap, phase sync stop inverter and enable
* gate, output buffer first stage
.subckt step_ring vdd vss en rstn band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 p0 sdm_clk
xdco vdd vss en band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 p0 p1 p2 p3 p4 dco_main
xtap0 vdd vss p0 p0n cnt_inv m=2
xck vdd vss p0n ck cnt_inv m=8
cck ck vss 12f
* wire load, estimate
xtap1 vdd vss p1 dummy1 cnt_inv m=2
xtap2 vdd vss p2 dummy2 cnt_inv m=2
xtap3 vdd vss p3 dummy3 cnt_inv m=2
xtap4 vdd vss p4 dummy4 cnt_inv m=2
* ring / 4 from two reset flops in place of the counter's prescaler, whose dynamic TSPC stage floats while
* the ring is stopped and leaves the operating point to gmin stepping, at ten times the cost of the run's start
xq0 vdd vss ck q1b vdd rstn q0 q0b div_dffsr
xq1 vdd vss ck q0 vdd rstn q1 q1b div_dffsr
xsdm0 vdd vss q1 sdmn cnt_inv m=2
xsdm1 vdd vss sdmn sdm_clk cnt_inv m=6
csdm sdm_clk vss 5f
* wire load, estimate
xdiv_tap vdd vss p0 div_ck div_tap
cdiv_ck div_ck vss 8f
* wire load, estimate
xsync_stop vdd vss p0 sync_pb sync_inv
xsync_en vdd vss vss vss p0 sync_enn sync_nand3
xout_s1 vdd vss p0 vss out_n1 ob_nor2
xout_s2 vdd vss out_n1 out_n2 ob_inv m=3
cout_n1 out_n1 vss 1f
cout_n2 out_n2 vss 2f
cp0 p0 vss 5f
* wire loads, estimate
.ends

* words from the logic, through gates: the coarse step source falls first, the fine one later
vcoarse coarse_src 0 pwl(0 {vdd})
vfine fine_src 0 pwl(0 {vdd})
xc6 vdd vss coarse_src c6 div_inv
xc05 vdd vss c6 c05 div_inv
xf5 vdd vss fine_src f5 div_inv
xf04 vdd vss f5 f04 div_inv

* ring a behind the bank latch, whose lines also carry the copy's stage-0 banks (its node sits high between
* reference edges)
xa vdd vss ena rstn band0 band1 band2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 pa sdma step_ring
xlatch vdd vss sdma ena c05 c05 c05 c05 c05 c05 c6 f04 f04 f04 f04 f04 f5 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12
+ banklatch
xcopyc vdd vss vdd q0 q1 q2 q3 q4 q5 q6 dco_coarse
xcopyf vdd vss vdd q7 q8 q9 q10 q11 q12 dco_fine

* ring b, every line a copy of ring a's line q6 (coarse step) or q12 (fine step), or of its complement
xb vdd vss enb rstn band0 band1 band2 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 pb sdmb step_ring
xclockb vdd vss sdmb vdd emb0 embb0 esb0 esbb0 latch_clkgen
eb0 b0 0 vdd q6 1
eb1 b1 0 vdd q6 1
eb2 b2 0 vdd q6 1
eb3 b3 0 vdd q6 1
eb4 b4 0 vdd q6 1
eb5 b5 0 vdd q6 1
eb6 b6 0 q6 0 1
eb7 b7 0 vdd q12 1
eb8 b8 0 vdd q12 1
eb9 b9 0 vdd q12 1
eb10 b10 0 vdd q12 1
eb11 b11 0 vdd q12 1
eb12 b12 0 q12 0 1

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let vd = @vdd[dc]
let half = vd/2

* pilot: ring period and the first sdm_clk rise, on both steps' first word, ring b stopped
* The slowest band-0 ring at mid code is about 7 ns (ss), so 24 ns holds three cycles at every corner.
alter @venb[pwl] = [ 0 0 ]
tran 0.4n 24n
meas tran pilot_r2 when v(pa)=$&half rise=2
meas tran pilot_r3 when v(pa)=$&half rise=3
let ring = pilot_r3 - pilot_r2
meas tran pilot_sdm when v(sdma)=$&half rise=1 td=$&pilot_r2
set period = "$&ring"
set first = "$&pilot_sdm"
destroy all
alter @venb[pwl] = [ 0 0 0.3e-9 0 0.5e-9 $&vd ]

* words: coarse moves half an sdm_clk before its capture on the next sdm_clk rise, fine one sdm_clk later;
* the run ends four cycles after the fine capture. Each capture is followed by three ring edges that start a
* period after it.
let period = $period
let coarse_at = $first + 2*period
let fine_at = $first + 6*period
let stop = $first + 12.3*period
let word = vector(6)*0
let word[1] = vd
let word[2] = coarse_at
let word[3] = vd
let word[4] = coarse_at + 0.1e-9
alter @vcoarse[pwl] = word
let word[2] = fine_at
let word[4] = fine_at + 0.1e-9
alter @vfine[pwl] = word
* A fiftieth of the period: a thirtieth put the kicks 2 ps out at ss and left the twin 1 ps apart from
* edge to edge at ff, once the rings differ after the first step.
let step = period/50
tran $&step $&stop 0 $&step
wrdata dco_step.dat v(vdd) v(pa) v(pb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
let period_ns = period*1e9
echo "step_period_ns = $&period_ns"
shell sh $ROOT/benches/cpu_min.sh
quit 0
.endc

.end
