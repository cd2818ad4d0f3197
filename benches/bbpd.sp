bbpd static phase error, fb from the divider's output stage and ref_m from the matched reference

.include $ROOT/spice/bbpd.spice
.include $ROOT/spice/refbuf.spice
.include $ROOT/spice/phasesync.spice

* The figure is the skew of fb against ref_m at mid-supply on the detector's input nets, where the loop bench
* reads its phase error, at the point where the decision flips. Both nets are driven by the cells that drive
* them in the loop and carry the loads they have there, so their edges are the loop's. The latencies of the two
* paths stay out of the figure, because the matched restart path has a budget of its own.

vsup vdd 0 {vdd}
vgnd vss 0 0

* band 4, coarse 38, fine 32, the loop's preset at N = 24 (tt)
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 {vdd}
vc0 c0 0 0
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 {vdd}
vc6 c6 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 {vdd}

* reference path
vref ref_src 0 pwl(0 0 3.5n 0 3.7n {vdd})
rref ref_src ref_in 50
xrefbuf vdd vss ref_in clk_ref refbuf
cref clk_ref vss 15f
xmatch vdd vss clk_ref ref_m band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 refmatch
cref_m ref_m vss 6f

* divider output stage on a running p0
* The control section places both sources. p0 falls once a ring period before the decision edge, and fi
* falls between the two edges, as the divider's first fb flop leaves it.
vp0 p0_src 0 pulse({vdd} 0 2.6n 300p 300p 533p 1.667n)
rp0 p0_src p0 50
vfin fin_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
xfin vdd vss fin_src fi div_inv
xtap vdd vss p0 ck div_tap
cck ck vss 8f
xclockpins vdd vss ck clockpins div_inv m=6
xfo vdd vss ck fi vdd vdd fo fob div_dffsr
xo1 vdd vss fob fo1 div_inv m=2
xo2 vdd vss fo1 fb div_inv m=4
xfbd vdd vss fb fbd div_inv
cfb fb vss 8f

* lock detector inputs, each with its fanout inside lockdet
xldref vdd vss ref_m ldref ld_buf
xldref_buf vdd vss ldref ldref_buf ld_buf m=2
xldref_nand vdd vss ldref vdd ldref_nand ld_nand2 m=4
xldfb vdd vss fb ldfb ld_buf
xldfb_buf vdd vss ldfb ldfb_buf ld_buf m=2
xldfb_nand vdd vss ldfb vdd ldfb_nand ld_nand2 m=4

xdut vdd vss ref_m fb early bbpd
cout early vss 5f

* start just after a late decision
* ref_m is held high through the operating point with the sense amplifier resolved late, so each run starts
* as ref_m falls after a decision, as in the loop. From a detector left at its operating point the tail node
* sits 0.3 V higher and the threshold reads 1.7 ps later (tt). The copy's own clear takes ref_m down and
* frees the start flop 2.9 ns later at ss, hence the reference edge at 3.5 ns.
.ic v(ref_m)={vdd} v(xmatch.xa.s)={vdd} v(xmatch.qa)=0 v(xmatch.qab)={vdd}
.ic v(xdut.xflop.sb)={vdd} v(xdut.xflop.rb)=0 v(xdut.xflop.q)=0 v(xdut.xflop.qb)={vdd}
.ic v(fo)={vdd}

.option method=trap
.control
set num_threads=1

let supply = @vsup[dc]
let vhalf = supply / 2
let low = supply * 0.1
let high = supply * 0.9
let ring = 40e-9 / 24
let width = ring / 2 - 300e-12
let center = 4.3e-9
let edge = 0
let first = 0
let fi_start = 0
let fi_end = 0
let sample = 0
let finish = 6.5e-9
let mid = 0
let port_shift = 0
set lo = -150e-12
set hi = 150e-12

* Run 0 puts the decision edge of p0 at 4.3 ns and measures where the two paths meet. Runs 1 to 10 search
* 150 ps either side of that point. Each run also takes the port skew less the shift of p0, which the two
* paths set and the shift does not move, so the port skew at the threshold needs no run of its own.
let step = 0
while step < 11
  if step > 0
    let mid = ($lo + $hi) / 2
  end
  let edge = center + mid
  let first = edge - ring
  let fi_start = edge - ring / 2
  let fi_end = fi_start + 100e-12
  alter @vp0[pulse] = [ $&supply 0 $&first 300e-12 300e-12 $&width $&ring ]
  alter @vfin[pwl] = [ 0 0 $&fi_start 0 $&fi_end $&supply ]
  tran 5p $&finish
  meas tran t_fb when v(fb)=$&vhalf rise=1
  meas tran t_ref when v(ref_m)=$&vhalf rise=1
  if step eq 0
    let center = center - (t_fb - t_ref)
    let sample = t_ref + 1e-9
    let finish = t_ref + 1.05e-9
  else
    meas tran e_end find v(early) at=$&sample
    let port_shift = t_fb - t_ref - mid
    if e_end > vhalf
      set lo = "$&mid"
    else
      set hi = "$&mid"
    end
  end
  let step = step + 1
end

meas tran fb_10 when v(fb)=$&low rise=1
meas tran fb_90 when v(fb)=$&high rise=1
meas tran ref_10 when v(ref_m)=$&low rise=1
meas tran ref_90 when v(ref_m)=$&high rise=1
let threshold = ($lo + $hi) / 2
let offset_ps = (threshold + port_shift) * 1e12
let fb_rise_ps = (fb_90 - fb_10) * 1e12
let ref_m_rise_ps = (ref_90 - ref_10) * 1e12
print offset_ps
print fb_rise_ps
print ref_m_rise_ps
shell sh $ROOT/benches/cpu_min.sh
.endc
.end
