lock detector window and near window at M = 8, threshold search on every edge

.include $ROOT/spice/lockdet.spice

.subckt edge_driver vdd vss a y
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 m a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 y m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

vsup vdd 0 {vdd}
vgnd vss 0 0

* M = 8
vm0 m0 0 0
vm1 m1 0 0
vm2 m2 0 0
vm3 m3 0 {vdd}

* one reference edge, fb up to 1 ns either side of it
vref ref_src 0 PULSE(0 {vdd} 1.1n 200p 200p 10n 100n)
vfb fb_src 0 PULSE(0 {vdd} 1.1n 200p 200p 10n 100n)
rref ref_src ref_drv 50
rfb fb_src fb_drv 50
xdref vdd vss ref_drv ref_m edge_driver
xdfb vdd vss fb_drv fb edge_driver

* detector input and wire, estimate
xloadr vdd vss ref_m ref_m_load pd_inv
xloadf vdd vss fb fb_load pd_inv
cwr ref_m vss 10f
cwf fb vss 10f

xdut vdd vss ref_m fb m0 m1 m2 m3 in_window in_near lockdet
cout in_window vss 5f
cnear in_near vss 5f

.option method=trap
.control
set num_threads=1

* fb moves by alter on its source, because alterparam needs a reset, which took half of each run
let supply = @vsup[dc]

* Each search records whether it saw both answers, so that an edge outside the searched
* range gives no window rather than the end of the range. The record is a shell variable, because a
* vector made after a tran lives in that run's plot and is gone after the next.
let vhalf = 0
let seen_in = 0
let seen_out = 0
let step = 0

* upper edge: inside at 0, outside at +1 ns
set lo = 0
set hi = 1e-9
let seen_in = 0
let seen_out = 0
let step = 0
while step < 8
  let mid = ($lo + $hi) / 2
  let fb_at = 1.1e-9 + mid
  alter @vfb[pulse] = [ 0 $&supply $&fb_at 200e-12 200e-12 10e-9 100e-9 ]
  tran 5p 3.95n
  let vhalf = v(vdd)[0] / 2
  meas tran w_end find v(in_window) at=3.9n
  if w_end > vhalf
    set lo = "$&mid"
    let seen_in = 1
  else
    set hi = "$&mid"
    let seen_out = 1
  end
  let step = step + 1
end
let seen = seen_in * seen_out
set seen_upper = "$&seen"
let edge = ($lo + $hi) / 2
set upper = "$&edge"

* lower edge: outside at -1 ns, inside at 0
set lo = -1e-9
set hi = 0
let seen_in = 0
let seen_out = 0
let step = 0
while step < 8
  let mid = ($lo + $hi) / 2
  let fb_at = 1.1e-9 + mid
  alter @vfb[pulse] = [ 0 $&supply $&fb_at 200e-12 200e-12 10e-9 100e-9 ]
  tran 5p 3.95n
  let vhalf = v(vdd)[0] / 2
  meas tran w_end find v(in_window) at=3.9n
  if w_end > vhalf
    set hi = "$&mid"
    let seen_in = 1
  else
    set lo = "$&mid"
    let seen_out = 1
  end
  let step = step + 1
end
let seen = seen_in * seen_out
set seen_lower = "$&seen"
let edge = ($lo + $hi) / 2
set lower = "$&edge"

* near window, upper edge: inside at 0, outside at +0.5 ns; its short lines have decided a nanosecond
* earlier than the long ones, so its runs are shorter
set lo = 0
set hi = 0.5e-9
let seen_in = 0
let seen_out = 0
let step = 0
while step < 8
  let mid = ($lo + $hi) / 2
  let fb_at = 1.1e-9 + mid
  alter @vfb[pulse] = [ 0 $&supply $&fb_at 200e-12 200e-12 10e-9 100e-9 ]
  tran 5p 2.95n
  let vhalf = v(vdd)[0] / 2
  meas tran n_end find v(in_near) at=2.9n
  if n_end > vhalf
    set lo = "$&mid"
    let seen_in = 1
  else
    set hi = "$&mid"
    let seen_out = 1
  end
  let step = step + 1
end
let seen = seen_in * seen_out
set seen_near_upper = "$&seen"
let edge = ($lo + $hi) / 2
set near_upper = "$&edge"

* near window, lower edge: outside at -0.5 ns, inside at 0
set lo = -0.5e-9
set hi = 0
let seen_in = 0
let seen_out = 0
let step = 0
while step < 8
  let mid = ($lo + $hi) / 2
  let fb_at = 1.1e-9 + mid
  alter @vfb[pulse] = [ 0 $&supply $&fb_at 200e-12 200e-12 10e-9 100e-9 ]
  tran 5p 2.95n
  let vhalf = v(vdd)[0] / 2
  meas tran n_end find v(in_near) at=2.9n
  if n_end > vhalf
    set hi = "$&mid"
    let seen_in = 1
  else
    set lo = "$&mid"
    let seen_out = 1
  end
  let step = step + 1
end
let seen = seen_in * seen_out
set seen_near_lower = "$&seen"
let edge = ($lo + $hi) / 2
set near_lower = "$&edge"

let upper_edge_ps = $upper * 1e12
let lower_edge_ps = $lower * 1e12
let centre_ps = ($upper + $lower) / 2 * 1e12
let tld_ps = ($upper - $lower) / 2 * 1e12
print upper_edge_ps
print lower_edge_ps
print centre_ps
if $seen_upper * $seen_lower > 0
  print tld_ps
else
  echo "lockdet: a window edge lies outside the searched range, no tld_ps"
end
let near_upper_edge_ps = $near_upper * 1e12
let near_lower_edge_ps = $near_lower * 1e12
let near_ps = ($near_upper - $near_lower) / 2 * 1e12
print near_upper_edge_ps
print near_lower_edge_ps
if $seen_near_upper * $seen_near_lower > 0
  print near_ps
else
  echo "lockdet: a near-window edge lies outside the searched range, no near_ps"
end
shell sh $ROOT/benches/cpu_min.sh
.endc
.end
