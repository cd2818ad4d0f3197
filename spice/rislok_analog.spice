* Rislok analog top: main ring with its latch, counter, divider, detectors and output buffer, two replicas

.subckt rislok_analog vdd vss ref_in clk_out band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 rep_en
+ rep_band0 rep_band1 rep_band2 run n0 n1 n2 n3 n4 m0 m1 m2 m3 early in_window in_near clk_ref sdm_clk fb cnt_main0
+ cnt_main1 cnt_main2 cnt_main3 cnt_main4 cnt_main5 cnt_main6 cnt_main7 cnt_main8 cnt_main9 ph_main0 ph_main1
+ ph_main2 ph_main3 ph_main4 cnt_l0 cnt_l1 cnt_l2 cnt_l3 cnt_l4 cnt_l5 cnt_l6 cnt_l7 cnt_l8 cnt_l9 ph_l0 ph_l1
+ ph_l2 ph_l3 ph_l4 cnt_h0 cnt_h1 cnt_h2 cnt_h3 cnt_h4 cnt_h5 cnt_h6 cnt_h7 cnt_h8 cnt_h9 ph_h0 ph_h1 ph_h2
+ ph_h3 ph_h4

xmain vdd vss ref_in clk_out band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 run n0 n1 n2 n3 n4
+ m0 m1 m2 m3 early in_window in_near clk_ref sdm_clk fb cnt_main0 cnt_main1 cnt_main2 cnt_main3 cnt_main4 cnt_main5
+ cnt_main6 cnt_main7 cnt_main8 cnt_main9 ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 rislok_main
xreplicas vdd vss clk_ref rep_en rep_band0 rep_band1 rep_band2 n0 n1 n2 n3 n4 cnt_l0 cnt_l1 cnt_l2 cnt_l3 cnt_l4
+ cnt_l5 cnt_l6 cnt_l7 cnt_l8 cnt_l9 ph_l0 ph_l1 ph_l2 ph_l3 ph_l4 cnt_h0 cnt_h1 cnt_h2 cnt_h3 cnt_h4 cnt_h5
+ cnt_h6 cnt_h7 cnt_h8 cnt_h9 ph_h0 ph_h1 ph_h2 ph_h3 ph_h4 rislok_replicas

.ends rislok_analog

* Main ring with everything around it
.subckt rislok_main vdd vss ref_in clk_out band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 run n0 n1 n2 n3 n4
+ m0 m1 m2 m3 early in_window in_near clk_ref sdm_clk fb cnt_main0 cnt_main1 cnt_main2 cnt_main3 cnt_main4 cnt_main5
+ cnt_main6 cnt_main7 cnt_main8 cnt_main9 ph_main0 ph_main1 ph_main2 ph_main3 ph_main4

xio vdd vss ref_in clk_ref ref_m run p0 en clamp sdm_clk band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 cq0 cq1 cq2 cq3
+ cq4 cq5 cq6 fq0 fq1 fq2 fq3 fq4 fq5 fb m0 m1 m2 m3 early in_window in_near rislok_periphery

* forwarded clock
xout vdd vss p0 clamp clk_out outbuf

* main ring, counter and divider
xdco vdd vss en band0 band1 band2 cq0 cq1 cq2 cq3 cq4 cq5 cq6 fq0 fq1 fq2 fq3 fq4 fq5 p0 p1 p2 p3 p4 dco_main
xcnt vdd vss clk_ref p0 p1 p2 p3 p4 sdm_clk cnt_main0 cnt_main1 cnt_main2 cnt_main3 cnt_main4 cnt_main5
+ cnt_main6 cnt_main7 cnt_main8 cnt_main9 ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 counter
xdiv vdd vss p0 run n0 n1 n2 n3 n4 fb divider
cp0 p0 vss 5f
* wire load, estimate

.ends rislok_main

* Replicas L and H, powered through their headers only during an estimate
.subckt rislok_replicas vdd vss clk_ref rep_en rep_band0 rep_band1 rep_band2 n0 n1 n2 n3 n4 cnt_l0 cnt_l1 cnt_l2 cnt_l3 cnt_l4
+ cnt_l5 cnt_l6 cnt_l7 cnt_l8 cnt_l9 ph_l0 ph_l1 ph_l2 ph_l3 ph_l4 cnt_h0 cnt_h1 cnt_h2 cnt_h3 cnt_h4 cnt_h5
+ cnt_h6 cnt_h7 cnt_h8 cnt_h9 ph_h0 ph_h1 ph_h2 ph_h3 ph_h4
xlow vdd vss clk_ref rep_en rep_band0 rep_band1 rep_band2 n0 n1 n2 n3 n4 cnt_l0 cnt_l1 cnt_l2 cnt_l3 cnt_l4
+ cnt_l5 cnt_l6 cnt_l7 cnt_l8 cnt_l9 ph_l0 ph_l1 ph_l2 ph_l3 ph_l4 replica_low
xhigh vdd vss clk_ref rep_en rep_band0 rep_band1 rep_band2 n0 n1 n2 n3 n4 cnt_h0 cnt_h1 cnt_h2 cnt_h3 cnt_h4
+ cnt_h5 cnt_h6 cnt_h7 cnt_h8 cnt_h9 ph_h0 ph_h1 ph_h2 ph_h3 ph_h4 replica_high
.ends rislok_replicas

* Replica L: coarse T, fine mid-code 32, the main ring's loads
.subckt replica_low vdd vss clk_ref rep_en band0 band1 band2 n0 n1 n2 n3 n4 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6
+ cnt7 cnt8 cnt9 ph0 ph1 ph2 ph3 ph4
xhead vdd vss rep_en vddr dco_header
xdco vddr vss en band0 band1 band2 vddr vddr vddr vddr vddr vddr vddr vss vss vss vss vss vddr ring0 ring1
+ ring2 ring3 ring4 dco

* counter and divider, the divider counting as in a running ring
xcnt vddr vss clk_ref ring0 ring1 ring2 ring3 ring4 sdm cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
+ ph0 ph1 ph2 ph3 ph4 counter
xdiv vddr vss ring0 vddr n0 n1 n2 n3 n4 fb divider
cp ring0 vss 5f
* wire load, estimate

* phase sync's stop inverter and enable gate, tied as while the main ring runs
xstop vddr vss ring0 stop sync_inv
xgate vddr vss vss vss ring0 gate sync_nand3

* stage 0 enable and output clamp
* The phase sync's enable driver and clamp inverter run from vdd, as in the main ring, so that stage 0's enable
* sits at vdd above the header's drop in every ring.
xen vdd vss vss en sync_inv m=4
xclamp vdd vss en clamp sync_inv
cen en vss 6f
* wire load, estimate (phase sync and its route)

* output buffer front, unclamped
xbuf1 vddr vss ring0 clamp buf1 ob_nor2
xbuf2 vddr vss buf1 buf2 ob_inv m=3
cbuf1 buf1 vss 1f
cbuf2 buf2 vss 2f
* wire load, estimate
.ends replica_low

* Replica H: coarse 0, fine mid-code 32, the main ring's loads
.subckt replica_high vdd vss clk_ref rep_en band0 band1 band2 n0 n1 n2 n3 n4 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6
+ cnt7 cnt8 cnt9 ph0 ph1 ph2 ph3 ph4
xhead vdd vss rep_en vddr dco_header
xdco vddr vss en band0 band1 band2 vss vss vss vss vss vss vss vss vss vss vss vss vddr ring0 ring1
+ ring2 ring3 ring4 dco

* counter and divider, the divider counting as in a running ring
xcnt vddr vss clk_ref ring0 ring1 ring2 ring3 ring4 sdm cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
+ ph0 ph1 ph2 ph3 ph4 counter
xdiv vddr vss ring0 vddr n0 n1 n2 n3 n4 fb divider
cp ring0 vss 5f
* wire load, estimate

* phase sync's stop inverter and enable gate, tied as while the main ring runs
xstop vddr vss ring0 stop sync_inv
xgate vddr vss vss vss ring0 gate sync_nand3

* stage 0 enable and output clamp
* The phase sync's enable driver and clamp inverter run from vdd, as in the main ring, so that stage 0's enable
* sits at vdd above the header's drop in every ring.
xen vdd vss vss en sync_inv m=4
xclamp vdd vss en clamp sync_inv
cen en vss 6f
* wire load, estimate (phase sync and its route)

* output buffer front, unclamped
xbuf1 vddr vss ring0 clamp buf1 ob_nor2
xbuf2 vddr vss buf1 buf2 ob_inv m=3
cbuf1 buf1 vss 1f
cbuf2 buf2 vss 2f
* wire load, estimate
.ends replica_high


* Everything around the main ring that acts at the reference rate: reference path, phase sync, bank latch and
* detectors. The loop bench's settling run places this with a behavioural ring and divider in place of the
* transistor ones.
.subckt rislok_periphery vdd vss ref_in clk_ref ref_m run p0 en clamp sdm_clk band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 fq0 fq1 fq2 fq3 fq4 fq5 fb m0 m1 m2 m3 early in_window in_near

* reference
xrefbuf vdd vss ref_in clk_ref refbuf
xmatch vdd vss clk_ref ref_m band0 band1 band2 cq0 cq1 cq2 cq3 cq4 cq5 cq6 fq0 fq1 fq2 fq3 fq4 fq5 refmatch
cref clk_ref vss 15f
* wire load, estimate
cref_m ref_m vss 6f
* wire load, estimate

* phase sync and bank latch
xsync vdd vss clk_ref run p0 en clamp phasesync
xlatch vdd vss sdm_clk en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 cq0 cq1 cq2 cq3 cq4 cq5 cq6 fq0 fq1 fq2 fq3 fq4 fq5
+ banklatch
cen en vss 3f
* wire load, estimate
csdm sdm_clk vss 5f
* wire load, estimate

* detectors
xbbpd vdd vss ref_m fb early bbpd
xlockdet vdd vss ref_m fb m0 m1 m2 m3 in_window in_near lockdet
cfb fb vss 8f
* wire load, estimate

.ends rislok_periphery
