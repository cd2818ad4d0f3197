Output duty cycle at 600 MHz, DCO into outbuf into 500 fF

.include $ROOT/spice/dco.spice
.include $ROOT/spice/outbuf.spice

vdd vdd 0 {vdd}
vss vss 0 0
vload vddl 0 {vdd}

* ring released after it has settled stopped, buffer not clamped
ven enr 0 pwl(0 0 0.3n 0 0.5n {vdd})
ren enr en 50
vclamp clamp 0 0

* band and coarse code, set by the search below; the first run is band 7 at code 127
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 {vdd}
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}
vc5 c5 0 {vdd}
vc6 c6 0 {vdd}

* fine code at mid-range
vfine_low fine_low 0 0
vfine_high fine_high 0 {vdd}

xdco vdd vss en band0 band1 band2 c0 c1 c2 c3 c4 c5 c6
+ fine_low fine_low fine_low fine_low fine_low fine_high
+ p0 p1 p2 p3 p4 dco_main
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
set num_threads=1

* Codes change by alter on the sources, with no reset in between. Vectors that live across runs are
* made before the first run, in the constant plot, because a vector made later belongs to the plot of
* one run and is gone after the next.
let target = 600e6
let supply = 0
let vhalf = 0
let found = 0
let band_used = 0
let code = 0
let level = 0
let rest = 0
let period = 0
let t_target = 1 / target
let t_zero = 0
let t_full = 0
let t_mid = 0
let c_mid = 0
let high = 0

* Each corner puts 600 MHz in another band: the highest band whose slowest code is at or below
* 600 MHz holds it. A probe takes the second ring period after the release, which is within 0.2%
* of the settled one.
foreach band 7 6 5 4 3 2 1 0
  if found eq 0
    let rest = $band
    foreach bit 0 1 2
      let level = supply * (rest - 2 * floor(rest / 2))
      if supply gt 0
        alter vband$bit dc = $&level
      end
      let rest = floor(rest / 2)
    end
    tran 30p 6.5n
    let supply = v(vdd)[0]
    let vhalf = supply / 2
    meas tran first when v(p0)=$&vhalf rise=2
    meas tran second when v(p0)=$&vhalf rise=3
    let period = second - first
    if period ge t_target
      let found = 1
      let band_used = $band
      let t_full = period
    end
  end
end

* Period against coarse code is close to a straight line, so two secant steps from the ends of the
* band land within a code or two of 600 MHz.
let code = 0
foreach pass 1 2 3
  let rest = code
  foreach bit 0 1 2 3 4 5 6
    let level = supply * (rest - 2 * floor(rest / 2))
    alter vc$bit dc = $&level
    let rest = floor(rest / 2)
  end
  if $pass lt 3
    tran 30p 6.5n
    meas tran first when v(p0)=$&vhalf rise=2
    meas tran second when v(p0)=$&vhalf rise=3
    let period = second - first
    if $pass eq 1
      let t_zero = period
      let c_mid = 0
      let t_mid = period
      let code = floor(127 * (t_target - t_zero) / (t_full - t_zero) + 0.5)
    else
      let c_mid = code
      let t_mid = period
      if t_mid lt t_target
        let code = c_mid + floor((127 - c_mid) * (t_target - t_mid) / (t_full - t_mid) + 0.5)
      else
        let code = floor(c_mid * (t_target - t_zero) / (t_mid - t_zero) + 0.5)
      end
    end
    if code lt 0
      let code = 0
    end
    if code gt 127
      let code = 127
    end
  end
end

* duty over the second and third output cycles, crossings at vdd/2
tran 20p 9n
meas tran up2 when v(clk_out)=$&vhalf rise=2
meas tran down2 when v(clk_out)=$&vhalf fall=1 td=$&up2
meas tran up3 when v(clk_out)=$&vhalf rise=3
meas tran down3 when v(clk_out)=$&vhalf fall=1 td=$&up3
meas tran up4 when v(clk_out)=$&vhalf rise=4
let duty_pct = 100 * (down2 - up2 + down3 - up3) / (up4 - up2)

* the ring's own share, as the low time of p0 (clk_out is inverted), and its frequency
meas tran dn2 when v(p0)=$&vhalf fall=2
meas tran rs2 when v(p0)=$&vhalf rise=1 td=$&dn2
meas tran dn4 when v(p0)=$&vhalf fall=4
let ring_duty_pct = 100 * (rs2 - dn2) / ((dn4 - dn2) / 2)
meas tran ring2 when v(p0)=$&vhalf rise=2
meas tran ring5 when v(p0)=$&vhalf rise=5
let freq_mhz = 3 / (ring5 - ring2) / 1e6
let code_used = code
print band_used
print code_used
print freq_mhz
print ring_duty_pct

* A search that ended away from 600 MHz gives no duty figure.
if abs(freq_mhz - 600) le 6
  print duty_pct
else
  echo "duty: ring at $&freq_mhz MHz after the search, no duty_pct"
end
shell sh $ROOT/benches/cpu_min.sh
.endc
.end
