Supply power at 600 MHz, every analog block, replicas off, clk_out into 500 fF

.include $ROOT/spice/dco.spice
.include $ROOT/spice/counter.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/phasesync.spice
.include $ROOT/spice/refbuf.spice
.include $ROOT/spice/banklatch.spice
.include $ROOT/spice/bbpd.spice
.include $ROOT/spice/lockdet.spice
.include $ROOT/spice/outbuf.spice
.include $ROOT/spice/rislok_analog.spice

* The operating point of the whole macro fails source stepping and then takes many minutes, so the
* run starts from zero with the supply and every high input ramped over 1 ns (uic).
vsup vdd 0 PWL(0 0 1n {vdd})
vgnd vss 0 0

* 25 MHz reference through 50 ohm with 200 ps edges
vref ref_src 0 PULSE(0 {vdd} 5n 200p 200p 19.8n 40n)
rref ref_src ref_in 50

* Static codes from the logic: band 5, coarse 82, fine 16. The duty bench finds 601 MHz at coarse 90 with lighter
* stand-in loads; the real loads here gave 587 MHz at 90, so the code is lowered by the measured coarse step.
* N = 24, M = 8, replicas off, run high so the ring starts on the first reference edge.
vband0 band0 0 PWL(0 0 1n {vdd})
vband1 band1 0 0
vband2 band2 0 PWL(0 0 1n {vdd})
vc0 c0 0 0
vc1 c1 0 PWL(0 0 1n {vdd})
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 PWL(0 0 1n {vdd})
vc5 c5 0 0
vc6 c6 0 PWL(0 0 1n {vdd})
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 PWL(0 0 1n {vdd})
vrep_en rep_en 0 0
vrep_band0 rep_band0 0 0
vrep_band1 rep_band1 0 0
vrep_band2 rep_band2 0 0
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 0
vn3 n3 0 PWL(0 0 1n {vdd})
vn4 n4 0 PWL(0 0 1n {vdd})
vm0 m0 0 0
vm1 m1 0 0
vm2 m2 0 0
vm3 m3 0 PWL(0 0 1n {vdd})
vrun run 0 PWL(0 0 1n {vdd})

xtop vdd vss ref_in clk_out band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 rep_en rep_band0 rep_band1
+ rep_band2 run n0 n1 n2 n3 n4 m0 m1 m2 m3 early in_window clk_ref sdm_clk cnt_main0 cnt_main1 cnt_main2
+ cnt_main3 cnt_main4 cnt_main5 cnt_main6 cnt_main7 cnt_main8 cnt_main9 ph_main0 ph_main1 ph_main2 ph_main3
+ ph_main4 cnt_l0 cnt_l1 cnt_l2 cnt_l3 cnt_l4 cnt_l5 cnt_l6 cnt_l7 cnt_l8 cnt_l9 ph_l0 ph_l1 ph_l2 ph_l3 ph_l4
+ cnt_h0 cnt_h1 cnt_h2 cnt_h3 cnt_h4 cnt_h5 cnt_h6 cnt_h7 cnt_h8 cnt_h9 ph_h0 ph_h1 ph_h2 ph_h3 ph_h4
+ rislok_analog

cout clk_out 0 500f

* logic inputs on the outputs, estimate
cl_early early 0 5f
cl_in_window in_window 0 5f
cl_clk_ref clk_ref 0 5f
cl_sdm_clk sdm_clk 0 5f
cl_cnt_main0 cnt_main0 0 5f
cl_cnt_main1 cnt_main1 0 5f
cl_cnt_main2 cnt_main2 0 5f
cl_cnt_main3 cnt_main3 0 5f
cl_cnt_main4 cnt_main4 0 5f
cl_cnt_main5 cnt_main5 0 5f
cl_cnt_main6 cnt_main6 0 5f
cl_cnt_main7 cnt_main7 0 5f
cl_cnt_main8 cnt_main8 0 5f
cl_cnt_main9 cnt_main9 0 5f
cl_ph_main0 ph_main0 0 5f
cl_ph_main1 ph_main1 0 5f
cl_ph_main2 ph_main2 0 5f
cl_ph_main3 ph_main3 0 5f
cl_ph_main4 ph_main4 0 5f
cl_cnt_l0 cnt_l0 0 5f
cl_cnt_l1 cnt_l1 0 5f
cl_cnt_l2 cnt_l2 0 5f
cl_cnt_l3 cnt_l3 0 5f
cl_cnt_l4 cnt_l4 0 5f
cl_cnt_l5 cnt_l5 0 5f
cl_cnt_l6 cnt_l6 0 5f
cl_cnt_l7 cnt_l7 0 5f
cl_cnt_l8 cnt_l8 0 5f
cl_cnt_l9 cnt_l9 0 5f
cl_ph_l0 ph_l0 0 5f
cl_ph_l1 ph_l1 0 5f
cl_ph_l2 ph_l2 0 5f
cl_ph_l3 ph_l3 0 5f
cl_ph_l4 ph_l4 0 5f
cl_cnt_h0 cnt_h0 0 5f
cl_cnt_h1 cnt_h1 0 5f
cl_cnt_h2 cnt_h2 0 5f
cl_cnt_h3 cnt_h3 0 5f
cl_cnt_h4 cnt_h4 0 5f
cl_cnt_h5 cnt_h5 0 5f
cl_cnt_h6 cnt_h6 0 5f
cl_cnt_h7 cnt_h7 0 5f
cl_cnt_h8 cnt_h8 0 5f
cl_cnt_h9 cnt_h9 0 5f
cl_ph_h0 ph_h0 0 5f
cl_ph_h1 ph_h1 0 5f
cl_ph_h2 ph_h2 0 5f
cl_ph_h3 ph_h3 0 5f
cl_ph_h4 ph_h4 0 5f

.option method=trap
.control

* one whole reference period, 10 ns after the ring has started
tran 20p 55n uic
meas tran supply_current avg i(vsup) from=15n to=55n
meas tran supply_volts avg v(vdd) from=15n to=55n
meas tran ring_first when v(xtop.xmain.p0)=0.9 rise=5
meas tran ring_last when v(xtop.xmain.p0)=0.9 rise=25
let ring_mhz = 20 / (ring_last - ring_first) / 1e6
let total_mw = -supply_current * supply_volts * 1e3
print ring_mhz
print total_mw
.endc
.end
