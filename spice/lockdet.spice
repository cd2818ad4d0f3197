* lockdet: in_window = 1 when |t(fb) - t(ref_m)| < M x tau_buf, M = 8 m3 + 4 m2 + 2 m1 + m0, and
* in_near = 1 when |t(fb) - t(ref_m)| < (M / 4) x tau_buf, M / 4 rounded down (2 m3 + m2)

.subckt lockdet vdd vss ref_m fb m0 m1 m2 m3 in_window in_near

* input buffers, one on each net so that ref_m and fb carry equal loads
xinr vdd vss ref_m r0 ld_buf
xinf vdd vss fb f0 ld_buf

* select complements
xsel0 vdd vss m0 m0b ld_inv
xsel1 vdd vss m1 m1b ld_inv
xsel2 vdd vss m2 m2b ld_inv
xsel3 vdd vss m3 m3b ld_inv

* programmable line on ref_m, sections of 1, 2, 4 and 8 buffers each behind a NAND mux
xr0b0 vdd vss r0 r0d ld_buf
xr0s vdd vss r0d m0 r0s ld_nand2
xr0p vdd vss r0 m0b r0p ld_nand2
xr0o vdd vss r0s r0p r1 ld_nand2
xr1b0 vdd vss r1 r1_1 ld_buf
xr1b1 vdd vss r1_1 r1d ld_buf
xr1s vdd vss r1d m1 r1s ld_nand2
xr1p vdd vss r1 m1b r1p ld_nand2
xr1o vdd vss r1s r1p r2 ld_nand2
xr2b0 vdd vss r2 r2_1 ld_buf
xr2b1 vdd vss r2_1 r2_2 ld_buf
xr2b2 vdd vss r2_2 r2_3 ld_buf
xr2b3 vdd vss r2_3 r2d ld_buf
xr2s vdd vss r2d m2 r2s ld_nand2
xr2p vdd vss r2 m2b r2p ld_nand2
xr2o vdd vss r2s r2p r3 ld_nand2
xr3b0 vdd vss r3 r3_1 ld_buf
xr3b1 vdd vss r3_1 r3_2 ld_buf
xr3b2 vdd vss r3_2 r3_3 ld_buf
xr3b3 vdd vss r3_3 r3_4 ld_buf
xr3b4 vdd vss r3_4 r3_5 ld_buf
xr3b5 vdd vss r3_5 r3_6 ld_buf
xr3b6 vdd vss r3_6 r3_7 ld_buf
xr3b7 vdd vss r3_7 r3d ld_buf
xr3s vdd vss r3d m3 r3s ld_nand2
xr3p vdd vss r3 m3b r3p ld_nand2
xr3o vdd vss r3s r3p r4 ld_nand2

* programmable line on fb, sections of 1, 2, 4 and 8 buffers each behind a NAND mux
xf0b0 vdd vss f0 f0d ld_buf
xf0s vdd vss f0d m0 f0s ld_nand2
xf0p vdd vss f0 m0b f0p ld_nand2
xf0o vdd vss f0s f0p f1 ld_nand2
xf1b0 vdd vss f1 f1_1 ld_buf
xf1b1 vdd vss f1_1 f1d ld_buf
xf1s vdd vss f1d m1 f1s ld_nand2
xf1p vdd vss f1 m1b f1p ld_nand2
xf1o vdd vss f1s f1p f2 ld_nand2
xf2b0 vdd vss f2 f2_1 ld_buf
xf2b1 vdd vss f2_1 f2_2 ld_buf
xf2b2 vdd vss f2_2 f2_3 ld_buf
xf2b3 vdd vss f2_3 f2d ld_buf
xf2s vdd vss f2d m2 f2s ld_nand2
xf2p vdd vss f2 m2b f2p ld_nand2
xf2o vdd vss f2s f2p f3 ld_nand2
xf3b0 vdd vss f3 f3_1 ld_buf
xf3b1 vdd vss f3_1 f3_2 ld_buf
xf3b2 vdd vss f3_2 f3_3 ld_buf
xf3b3 vdd vss f3_3 f3_4 ld_buf
xf3b4 vdd vss f3_4 f3_5 ld_buf
xf3b5 vdd vss f3_5 f3_6 ld_buf
xf3b6 vdd vss f3_6 f3_7 ld_buf
xf3b7 vdd vss f3_7 f3d ld_buf
xf3s vdd vss f3d m3 f3s ld_nand2
xf3p vdd vss f3 m3b f3p ld_nand2
xf3o vdd vss f3s f3p f4 ld_nand2

* bypass line on ref_m, the same four muxes held on their bypass input and a dummy buffer
* on every inner node so that each mux sees the load of its programmable twin
xrx0p vdd vss r0 vdd rx0p ld_nand2
xrx0o vdd vss vdd rx0p rx1 ld_nand2
xrx1p vdd vss rx1 vdd rx1p ld_nand2
xrx1o vdd vss vdd rx1p rx2 ld_nand2
xrx1dum vdd vss rx1 rx1dum ld_buf
xrx2p vdd vss rx2 vdd rx2p ld_nand2
xrx2o vdd vss vdd rx2p rx3 ld_nand2
xrx2dum vdd vss rx2 rx2dum ld_buf
xrx3p vdd vss rx3 vdd rx3p ld_nand2
xrx3o vdd vss vdd rx3p rx4 ld_nand2
xrx3dum vdd vss rx3 rx3dum ld_buf

* bypass line on fb, the same four muxes held on their bypass input and a dummy buffer
* on every inner node so that each mux sees the load of its programmable twin
xfx0p vdd vss f0 vdd fx0p ld_nand2
xfx0o vdd vss vdd fx0p fx1 ld_nand2
xfx1p vdd vss fx1 vdd fx1p ld_nand2
xfx1o vdd vss vdd fx1p fx2 ld_nand2
xfx1dum vdd vss fx1 fx1dum ld_buf
xfx2p vdd vss fx2 vdd fx2p ld_nand2
xfx2o vdd vss vdd fx2p fx3 ld_nand2
xfx2dum vdd vss fx2 fx2dum ld_buf
xfx3p vdd vss fx3 vdd fx3p ld_nand2
xfx3o vdd vss vdd fx3p fx4 ld_nand2
xfx3dum vdd vss fx3 fx3dum ld_buf

* upper edge: fb high at ref_m + TLD
xupper vdd vss r4 fx4 upper upper_n ld_dff
* lower edge: fb + TLD already high at ref_m, so fb is too early
xlower vdd vss rx4 f4 lower lower_n ld_dff

xwin vdd vss upper lower_n win_n ld_nand2
xout vdd vss win_n in_window ld_inv

* Near window. Its own short lines, sections of 1 and 2 buffers behind muxes on m2 and m3, give a quarter
* of the programmable delay, because a fixed tap inside the long line would give M / 4 for one M only.
* Below M = 4 the near window closes and in_near stays low.
xrn0b0 vdd vss r0 rn0d ld_buf
xrn0s vdd vss rn0d m2 rn0s ld_nand2
xrn0p vdd vss r0 m2b rn0p ld_nand2
xrn0o vdd vss rn0s rn0p rn1 ld_nand2
xrn1b0 vdd vss rn1 rn1_1 ld_buf
xrn1b1 vdd vss rn1_1 rn1d ld_buf
xrn1s vdd vss rn1d m3 rn1s ld_nand2
xrn1p vdd vss rn1 m3b rn1p ld_nand2
xrn1o vdd vss rn1s rn1p rn2 ld_nand2

xfn0b0 vdd vss f0 fn0d ld_buf
xfn0s vdd vss fn0d m2 fn0s ld_nand2
xfn0p vdd vss f0 m2b fn0p ld_nand2
xfn0o vdd vss fn0s fn0p fn1 ld_nand2
xfn1b0 vdd vss fn1 fn1_1 ld_buf
xfn1b1 vdd vss fn1_1 fn1d ld_buf
xfn1s vdd vss fn1d m3 fn1s ld_nand2
xfn1p vdd vss fn1 m3b fn1p ld_nand2
xfn1o vdd vss fn1s fn1p fn2 ld_nand2

* near bypass lines, loaded like the long bypass lines
xrnx0p vdd vss r0 vdd rnx0p ld_nand2
xrnx0o vdd vss vdd rnx0p rnx1 ld_nand2
xrnx1p vdd vss rnx1 vdd rnx1p ld_nand2
xrnx1o vdd vss vdd rnx1p rnx2 ld_nand2
xrnx1dum vdd vss rnx1 rnx1dum ld_buf

xfnx0p vdd vss f0 vdd fnx0p ld_nand2
xfnx0o vdd vss vdd fnx0p fnx1 ld_nand2
xfnx1p vdd vss fnx1 vdd fnx1p ld_nand2
xfnx1o vdd vss vdd fnx1p fnx2 ld_nand2
xfnx1dum vdd vss fnx1 fnx1dum ld_buf

* Both flops want fb a setup time ahead of their clock, which moves the window early by that time (33 ps
* at tt, 47 at ss, 4 at ff). A step that walks fb early then ran 140 to 190 ps before the gear rose. Two
* dummy loads on the lower flop's clock move its edge back by 57, 70 and 43 ps at tt, ss and ff. A second
* buffer in place of the inverter put the ff edge at -34 ps, within reach of the limit cycle and offset.
xrnxl0 vdd vss rnx2 rnxl0 ld_buf
xrnxl1 vdd vss rnx2 rnxl1 ld_inv

xnupper vdd vss rn2 fnx2 nupper nupper_n ld_dff
xnlower vdd vss rnx2 fn2 nlower nlower_n ld_dff
xnwin vdd vss nupper nlower_n near_n ld_nand2
xnout vdd vss near_n in_near ld_inv

* wire load, estimate
cr4 r4 vss 3f
crx4 rx4 vss 3f
cf4 f4 vss 3f
cfx4 fx4 vss 3f
cwin in_window vss 5f
crn2 rn2 vss 3f
crnx2 rnx2 vss 3f
cfn2 fn2 vss 3f
cfnx2 fnx2 vss 3f
cnear in_near vss 5f
.ends
