Rislok divider bench: restart count at every N from 12 to 24 at 800 MHz, and the highest clock it divides
* The clock stands for p0: an ideal pulse through a kit inverter, high while stopped, so the
* restart is a falling edge. A ratio passes when the first fb rise follows the N-th tap edge
* after the restart (within one clock period) and the next fb period is N clocks. A missed
* measure keeps its zero and counts as a failure.

vdd vdd 0 {vdd}
vss vss 0 0
vclk clks 0 pulse(0 {vdd} 4.5n 30p 30p 0.595n 1.25n)
xclk vdd vss clks clk sync_inv m=2
vrunb runbs 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xrun vdd vss runbs run sync_inv
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 {vdd}
vn3 n3 0 {vdd}
vn4 n4 0 0
xdiv vdd vss clk run n0 n1 n2 n3 n4 fb divider
xfbl vdd vss fb fbl div_inv m=3
xcnt vdd vss clk cntl div_inv m=4

.include $ROOT/spice/divider.spice
.options method=trap

.control
op
let supply = v(vdd)
set vsup = "$&supply"
destroy all
let ratio_fail = 0

* every ratio at 800 MHz
let n = 12
while n le 24
  alter vn0 dc = $vsup * (n % 2)
  alter vn1 dc = $vsup * (floor(n / 2) % 2)
  alter vn2 dc = $vsup * (floor(n / 4) % 2)
  alter vn3 dc = $vsup * (floor(n / 8) % 2)
  alter vn4 dc = $vsup * (floor(n / 16) % 2)
  let tstop = 5n + (2 * n + 2) * 1.25n
  tran 4p $&tstop 0 50p
  let k = n + 1
  let tck = 0
  let tf1 = 0
  let tf2 = 0
  meas tran tck when v(xdiv.ck)=0.9 rise=$&k
  meas tran tf1 when v(fb)=0.9 rise=1
  meas tran tf2 when v(fb)=0.9 rise=2
  let lat = (tf1 - tck) / 1.25n
  let p2 = (tf2 - tf1) / 1.25n - n
  let fail = (lat lt 0) or (lat gt 1) or (abs(p2) gt 0.25)
  echo ratio $&n fb_after_tap_cycles $&lat period_error_cycles $&p2 fail $&fail
  set failed = "$&fail"
  destroy all
  let ratio_fail = ratio_fail + $failed
  let n = n + 1
end
echo div_ratio_fail = $&ratio_fail

* highest clock at N = 24 and 13, slow to fast, stopping at the first failure
alter vn0 dc = 0
alter vn1 dc = 0
alter vn2 dc = 0
alter vn3 dc = $vsup
alter vn4 dc = $vsup
let fmax = 0
set going = 1
foreach per 1.538e-9 1.25e-9 1.111e-9 1e-9 0.87e-9 0.769e-9 0.667e-9 0.571e-9 0.5e-9
  if $going eq 1
    let pv = $per
    let pw = pv / 2 - 30p
    alter @vclk[pulse] = [ 0 $vsup 4.5n 30p 30p $&pw $&pv ]
    let worst = 0
    foreach nn 24 13
      alter vn0 dc = $vsup * ($nn % 2)
      alter vn2 dc = $vsup * (floor($nn / 4) % 2)
      alter vn4 dc = $vsup * (floor($nn / 16) % 2)
      let tstop = 5n + (2 * $nn + 2) * pv
      let tmax = pv / 20
      tran 2p $&tstop 0 $&tmax
      let k = $nn + 1
      let tck = 0
      let tf1 = 0
      let tf2 = 0
      meas tran tck when v(xdiv.ck)=0.9 rise=$&k
      meas tran tf1 when v(fb)=0.9 rise=1
      meas tran tf2 when v(fb)=0.9 rise=2
      let lat = (tf1 - tck) / pv
      let p2 = (tf2 - tf1) / pv - $nn
      let fail = (lat lt 0) or (lat gt 1) or (abs(p2) gt 0.25)
      echo clock_ps $&pv ratio $nn fb_after_tap_cycles $&lat period_error_cycles $&p2 fail $&fail
      set failed = "$&fail"
      destroy all
      let worst = worst + $failed
    end
    if worst eq 0
      let fmax = 1e-6 / pv
    else
      set going = 0
    end
  end
end
echo div_fmax_mhz = $&fmax
.endc
.end
