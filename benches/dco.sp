DCO tuning range: every band at coarse codes 0, T/4, T/2, 3T/4 and T

.include $ROOT/spice/dco.spice

.param b0=0 b1=0 b2=0 k0=0 k1=0 k2=0 k3=0 k4=0 k5=0 k6=0

* supplies
vdd vdd 0 {vdd}
vload vddl 0 {vdd}

* enable from the phase sync, released after the ring has settled stopped
ven enr 0 pwl(0 0 0.3n 0 0.5n {vdd})
ren enr en 50

* band and code lines, static during a run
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

xdco vdd 0 en band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 p0 p1 p2 p3 p4 dco

* p0 loads: counter prescaler, divider, phase sync and output buffer inputs.
* Gate loads of kit devices sized like those inputs stand in until the cells exist.
xlcn p0 0 lcn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 m=1
xlcp p0 vddl lcn vddl sky130_fd_pr__pfet_01v8 l=0.15 w=2 m=1
xldn p0 0 ldn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 m=1
xldp p0 vddl ldn vddl sky130_fd_pr__pfet_01v8 l=0.15 w=2 m=1
xlsn p0 0 lsn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 m=1
xlsp p0 vddl lsn vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 m=1
xlon p0 0 lon 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 m=1
xlop p0 vddl lon vddl sky130_fd_pr__pfet_01v8 l=0.15 w=2 m=1
xl0n p0 0 l0n 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 m=1
xl0p p0 vddl l0n vddl sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 m=1

* phase capture flop inputs on p1 to p4
xl1n p1 0 l1n 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 m=1
xl1p p1 vddl l1n vddl sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 m=1
xl2n p2 0 l2n 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 m=1
xl2p p2 vddl l2n vddl sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 m=1
xl3n p3 0 l3n 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 m=1
xl3p p3 vddl l3n vddl sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 m=1
xl4n p4 0 l4n 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 m=1
xl4p p4 vddl l4n vddl sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 m=1

.option method=trap

.control
set num_threads=1
let codes = vector(5)
let codes[1] = 32
let codes[2] = 64
let codes[3] = 95
let codes[4] = 127
let freq = vector(40) * 0
let power = vector(40) * 0
let failed = 0

* Each run takes its step and length from the period of the run before, so that
* every run has about 50 steps a cycle and at least 13 cycles. The first guesses
* bound band 0 from above (ff) for the step and from below (ss) for the length.
let period0 = 1/300e6

foreach band 0 1 2 3 4 5 6 7
  let bb = $band
  let q0 = bb - 2*floor(bb/2)
  let q1 = floor(bb/2) - 2*floor(bb/4)
  let q2 = floor(bb/4)
  alterparam b0 = $&q0
  alterparam b1 = $&q1
  alterparam b2 = $&q2
  let period = period0/1.5
  let longest = period0
  if bb eq 0
    let longest = 1/150e6
  end
  foreach index 0 1 2 3 4
    let ii = $index
    let cc = codes[ii]
    let q0 = cc - 2*floor(cc/2)
    let q1 = floor(cc/2) - 2*floor(cc/4)
    let q2 = floor(cc/4) - 2*floor(cc/8)
    let q3 = floor(cc/8) - 2*floor(cc/16)
    let q4 = floor(cc/16) - 2*floor(cc/32)
    let q5 = floor(cc/32) - 2*floor(cc/64)
    let q6 = floor(cc/64)
    alterparam k0 = $&q0
    alterparam k1 = $&q1
    alterparam k2 = $&q2
    alterparam k3 = $&q3
    alterparam k4 = $&q4
    alterparam k5 = $&q5
    alterparam k6 = $&q6
    reset
    let tstep = period/50
    let tstop = 1n + 14*longest
    tran $&tstep $&tstop
    let vhalf = v(vdd)[0]/2

    * a failed measure leaves its vector as it was, so each one is cleared first
    let first = 0
    let last = 0
    let high = 0
    let low = 2*vhalf
    let current = 0
    meas tran first when v(p0)=$&vhalf rise=4
    meas tran last when v(p0)=$&vhalf rise=12
    meas tran high max v(p0) from=$&first to=$&last
    meas tran low min v(p0) from=$&first to=$&last
    meas tran current avg i(vdd) from=$&first to=$&last
    if (last le first) | (high lt 1.6*vhalf) | (low gt 0.4*vhalf)
      echo "error: band $band code $&cc does not oscillate"
      let failed = failed + 1
    else
      let period = (last - first)/8
      let longest = 1.25*period
      let row = 5*bb + ii
      let freq[row] = 1e-6/period
      let power[row] = -1e3*current*2*vhalf
      let fr = freq[row]
      let pw = power[row]
      echo "f_b{$band}_c{$&cc}_mhz = $&fr"
      echo "p_b{$band}_c{$&cc}_mw = $&pw"
      if ii eq 0
        let period0 = period
      end
    end
  end
end

if failed gt 0
  echo "error: $&failed runs did not oscillate, no figures"
  quit 1
end

let fmin = freq[4]
let fmax = freq[35]
let overlap = 1e9
foreach band 0 1 2 3 4 5 6
  let top = freq[5*$band]
  let bottom = freq[5*$band + 9]
  let share = 100*(top - bottom)/bottom
  if share lt overlap
    let overlap = share
  end
end
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&overlap"
quit 0
.endc

.end
