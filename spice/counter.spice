* Ring counter with phase capture, one per ring

.subckt counter vdd vss ref p0 p1 p2 p3 p4 sdm_clk
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 ph0 ph1 ph2 ph3 ph4

* ring clock from the p0 tap
xtap0 vdd vss p0 p0n cnt_inv m=2
xck vdd vss p0n ck cnt_inv m=8   $ 13 clocked flops
xckf vdd vss ck ckf cnt_inv m=2
cck ck vss 12f   $ wire load, estimate

* equal loads on the other taps, so the ring stages stay alike
xtap1 vdd vss p1 dummy1 cnt_inv m=2
xtap2 vdd vss p2 dummy2 cnt_inv m=2
xtap3 vdd vss p3 dummy3 cnt_inv m=2
xtap4 vdd vss p4 dummy4 cnt_inv m=2

* prescaler, 2 bits synchronous
xpre0 vdd vss ck pre0 pre0x cnt_tff
xsel vdd vss pre0 pre0b cnt_inv
xpre1n vdd vss pre1 pre1b cnt_inv
xnext vdd vss pre0 pre0b pre1 pre1b next1 cnt_mux2
xpre1 vdd vss ck next1 pre1 pre1x cnt_dff

* ring / 4, rising when the prescaler wraps from 3 to 0
xquarter vdd vss pre1 ckq cnt_inv m=4   $ eight copy flops and the ripple clock delay
cckq ckq vss 6f   $ wire load, estimate
xsdm0 vdd vss pre1 sdmn cnt_inv m=2
xsdm1 vdd vss sdmn sdm_clk cnt_inv m=6   $ bank latch and modulator clock, about 20 fF

* ripple counter
* Each stage is clocked by the previous q, so the complements (bit0..bit7) count up. Stages 1 to 7 are static.
* At ff, 125 C and 1.71 V a TSPC stage flips by itself about 28 ns into a long clock-high phase, and the clock
* of stage 1 stays high for 4 ring cycles (18.8 ns behind the slowest replica). Stage 0 stays TSPC: its
* 2-cycle phase (9.4 ns) is a third of that, and its timing against the copy register is set.
* Stage 0 runs four inverters behind ckq. A TSPC flop keeps taking a rising input until its second stage has
* evaluated, which on the slow ckq edge at ff is later than bit0 would move with a shared clock.
xrd0 vdd vss ckq ckd0 cnt_inv
xrd1 vdd vss ckd0 ckd1 cnt_inv
xrd2 vdd vss ckd1 ckd2 cnt_inv
xrd3 vdd vss ckd2 ckr cnt_inv
xr0 vdd vss ckr q0 bit0 cnt_tff
xr1 vdd vss q0 q1 bit1 cnt_tffs
xr2 vdd vss q1 q2 bit2 cnt_tffs
xr3 vdd vss q2 q3 bit3 cnt_tffs
xr4 vdd vss q3 q4 bit4 cnt_tffs
xr5 vdd vss q4 q5 bit5 cnt_tffs
xr6 vdd vss q5 q6 bit6 cnt_tffs
xr7 vdd vss q6 q7 bit7 cnt_tffs

* settled copy of the ripple bits
* Loaded on the same ckq edge that starts the next carry, so every bit has had four ring cycles to settle.
* The copy lags the ripple by one step, which makes the whole count 4 ahead of (4 * copy + prescaler).
* A constant offset is harmless because the counter is never cleared and only differences are used.
xs0 vdd vss ckq bit0 s0 s0x cnt_dff
xs1 vdd vss ckq bit1 s1 s1x cnt_dff
xs2 vdd vss ckq bit2 s2 s2x cnt_dff
xs3 vdd vss ckq bit3 s3 s3x cnt_dff
xs4 vdd vss ckq bit4 s4 s4x cnt_dff
xs5 vdd vss ckq bit5 s5 s5x cnt_dff
xs6 vdd vss ckq bit6 s6 s6x cnt_dff
xs7 vdd vss ckq bit7 s7 s7x cnt_dff

* reference buffer and phase capture
xref0 vdd vss ref refn cnt_inv m=2
xref1 vdd vss refn refc cnt_inv m=6   $ five capture flops and the delay line
crefc refc vss 6f   $ wire load, estimate
xcap0 vdd vss refc p0 ph0 ph0x cnt_capture
xcap1 vdd vss refc p1 ph1 ph1x cnt_capture
xcap2 vdd vss refc p2 ph2 ph2x cnt_capture
xcap3 vdd vss refc p3 ph3 ph3x cnt_capture
xcap4 vdd vss refc p4 ph4 ph4x cnt_capture

* delayed reference
* The delay must exceed the capture flop's clock to output, so that the arming gates never see the previous
* ph0, and the p0 to ck buffer, so that a reference edge just before a ck rise is never resampled by that
* same rise. It must stay well below half the fastest ring period.
xdel0 vdd vss refc del0 cnt_inv
xdel1 vdd vss del0 del1 cnt_inv
xdel2 vdd vss del1 del2 cnt_inv
xdel3 vdd vss del2 del3 cnt_inv
xdel4 vdd vss del3 del4 cnt_inv
xdel5 vdd vss del4 refd cnt_inv

* read edge choice
* ph0 high: armed at once and read on the next ck rise. ph0 low: resampled on the next p0 fall first,
* then read on the ck rise after it. Either read comes at least half a ring period after the reference.
xarmr vdd vss refd ph0 armrn cnt_nand2
xarmf vdd vss refd ph0x armfn cnt_nand2
xarmfb vdd vss armfn armf cnt_inv
xfall vdd vss ckf armf fell fellb cnt_dff
xarmed vdd vss armrn fellb armed cnt_nand2
xread vdd vss ck armed done doneb cnt_dff
xenb vdd vss armed doneb enb cnt_nand2 m=2   $ ten mux gates
xen vdd vss enb en cnt_inv m=3
cen en vss 5f   $ wire load, estimate
cenb enb vss 5f   $ wire load, estimate

* count register, loaded once on the chosen ck rise and recirculated otherwise
* The prescaler bits reach it through two inverters for the same hold reason as the ripple clock.
xpd0 vdd vss pre0 pre0n cnt_inv
xpd1 vdd vss pre0n pre0d cnt_inv
xpd2 vdd vss pre1 pre1n cnt_inv
xpd3 vdd vss pre1n pre1d cnt_inv
xc0 vdd vss ck en enb pre0d cnt0 cnt_dffe
xc1 vdd vss ck en enb pre1d cnt1 cnt_dffe
xc2 vdd vss ck en enb s0 cnt2 cnt_dffe
xc3 vdd vss ck en enb s1 cnt3 cnt_dffe
xc4 vdd vss ck en enb s2 cnt4 cnt_dffe
xc5 vdd vss ck en enb s3 cnt5 cnt_dffe
xc6 vdd vss ck en enb s4 cnt6 cnt_dffe
xc7 vdd vss ck en enb s5 cnt7 cnt_dffe
xc8 vdd vss ck en enb s6 cnt8 cnt_dffe
xc9 vdd vss ck en enb s7 cnt9 cnt_dffe

.ends counter
