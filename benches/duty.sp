Output duty cycle at 600 MHz, DCO into outbuf into 500 fF

.include $ROOT/spice/dco.spice
.include $ROOT/spice/outbuf.spice

.param b0=1 b1=1 b2=1 k0=1 k1=1 k2=1 k3=1 k4=1 k5=1 k6=1

vdd vdd 0 {vdd}
vss vss 0 0
vload vddl 0 {vdd}

* ring released after it has settled stopped, buffer not clamped
ven enr 0 pwl(0 0 0.3n 0 0.5n {vdd})
ren enr en 50
vclamp clamp 0 0

vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vc0 c0 0 {k0*vdd}
vc1 c1 0 {k1*vdd}
vc2 c2 0 {k2*vdd}
vc3 c3 0 {k3*vdd}
vc4 c4 0 {k4*vdd}
vc5 c5 0 {k5*vdd}
vc6 c6 0 {k6*vdd}
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 {vdd}

xdco vdd vss en band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 p0 p1 p2 p3 p4 dco
xout vdd vss p0 clamp clk_out outbuf
cload clk_out 0 500f

* other p0 loads (counter prescaler, divider, phase sync) and the capture flops on p1 to p4,
* as kit gates sized like those inputs
xlcn p0 0 lcn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1
xlcp p0 vddl lcn vddl sky130_fd_pr__pfet_01v8 l=0.15 w=2
xldn p0 0 ldn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1
xldp p0 vddl ldn vddl sky130_fd_pr__pfet_01v8 l=0.15 w=2
xlsn p0 0 lsn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
xlsp p0 vddl lsn vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1
xl1n p1 0 l1n 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
xl1p p1 vddl l1n vddl sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
xl2n p2 0 l2n 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
xl2p p2 vddl l2n vddl sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
xl3n p3 0 l3n 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
xl3p p3 vddl l3n vddl sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
xl4n p4 0 l4n 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
xl4p p4 vddl l4n vddl sky130_fd_pr__pfet_01v8 l=0.15 w=0.84

.option method=trap

.control

* Vectors that live across runs are made before the first run, in the constant plot, because a
* vector made later belongs to the plot of one run and is gone after the next.
let target = 600e6
let found = 0
let fslow = 0
let fmid = 0
let step = 0
let mid = 0
let code = 0
let band_used = 0
let high = 0
let low = 0
let bb = 0
let q0 = 0
let q1 = 0
let q2 = 0
let q3 = 0
let q4 = 0
let q5 = 0
let q6 = 0

* Each corner puts 600 MHz in another band, so the bench finds it: the highest band whose slowest
* code is at or below 600 MHz holds it, and a bisection on the coarse code then lands within one step.
foreach band 7 6 5 4 3 2 1 0
  if found eq 0
    let bb = $band
    let q0 = bb - 2*floor(bb/2)
    let q1 = floor(bb/2) - 2*floor(bb/4)
    let q2 = floor(bb/4)
    alterparam b0 = $&q0
    alterparam b1 = $&q1
    alterparam b2 = $&q2
    reset
    tran 40p 25n
    let vhalf = v(vdd)[0]/2
    meas tran first when v(p0)=$&vhalf rise=3
    meas tran last when v(p0)=$&vhalf rise=9
    let fslow = 6/(last - first)
    if fslow le target
      let found = 1
      set chosen_band = $band
    end
  end
end
let band_used = $chosen_band
let step = 0

* coarse code, fast end at 0 and slow end at 127
set lo = 0
set hi = 127
set f_lo = 1e12
set f_hi = "$&fslow"
while step < 7
  let mid = floor(($lo + $hi)/2)
  let q0 = mid - 2*floor(mid/2)
  let q1 = floor(mid/2) - 2*floor(mid/4)
  let q2 = floor(mid/4) - 2*floor(mid/8)
  let q3 = floor(mid/8) - 2*floor(mid/16)
  let q4 = floor(mid/16) - 2*floor(mid/32)
  let q5 = floor(mid/32) - 2*floor(mid/64)
  let q6 = floor(mid/64)
  alterparam k0 = $&q0
  alterparam k1 = $&q1
  alterparam k2 = $&q2
  alterparam k3 = $&q3
  alterparam k4 = $&q4
  alterparam k5 = $&q5
  alterparam k6 = $&q6
  reset
  tran 30p 20n
  let vhalf = v(vdd)[0]/2
  meas tran first when v(p0)=$&vhalf rise=3
  meas tran last when v(p0)=$&vhalf rise=9
  let fmid = 6/(last - first)
  if fmid gt target
    set lo = "$&mid"
    set f_lo = "$&fmid"
  else
    set hi = "$&mid"
    set f_hi = "$&fmid"
  end
  let step = step + 1
end

* nearer of the two codes either side of 600 MHz
let code = $hi
if ($f_lo - target) lt (target - $f_hi)
  let code = $lo
end
let q0 = code - 2*floor(code/2)
let q1 = floor(code/2) - 2*floor(code/4)
let q2 = floor(code/4) - 2*floor(code/8)
let q3 = floor(code/8) - 2*floor(code/16)
let q4 = floor(code/16) - 2*floor(code/32)
let q5 = floor(code/32) - 2*floor(code/64)
let q6 = floor(code/64)
alterparam k0 = $&q0
alterparam k1 = $&q1
alterparam k2 = $&q2
alterparam k3 = $&q3
alterparam k4 = $&q4
alterparam k5 = $&q5
alterparam k6 = $&q6
reset

* duty over ten output cycles after six to settle, crossings at vdd/2
tran 10p 30n
let vhalf = v(vdd)[0]/2
meas tran start when v(clk_out)=$&vhalf rise=6
meas tran stop when v(clk_out)=$&vhalf rise=16
foreach cycle 6 7 8 9 10 11 12 13 14 15
  meas tran up when v(clk_out)=$&vhalf rise=$cycle
  meas tran down when v(clk_out)=$&vhalf fall=1 td=$&up
  let high = high + down - up
end
let duty_pct = 100 * high / (stop - start)

* the ring's own share, as the low time of p0 (clk_out is inverted)
meas tran ring_start when v(p0)=$&vhalf fall=6
meas tran ring_stop when v(p0)=$&vhalf fall=16
let low = 0
foreach cycle 6 7 8 9 10 11 12 13 14 15
  meas tran dn when v(p0)=$&vhalf fall=$cycle
  meas tran rs when v(p0)=$&vhalf rise=1 td=$&dn
  let low = low + rs - dn
end
let ring_duty_pct = 100 * low / (ring_stop - ring_start)
let freq_mhz = 10 / (stop - start) / 1e6
let code_used = code
print band_used
print code_used
print freq_mhz
print ring_duty_pct
print duty_pct
.endc
.end
