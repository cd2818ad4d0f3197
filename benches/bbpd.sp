bbpd static phase error, threshold search with matched input paths

.include $ROOT/spice/bbpd.spice

* The two edges leave identical sources, 50 ohm and drivers, so their skew at the ports follows the
* source skew. The figure is still taken at the ports to keep driver mismatch out of it.
.subckt edge_driver vdd vss a y
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 m a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 y m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.param skew=0
vsup vdd 0 {vdd}
vgnd vss 0 0

* A first reference edge with fb low leaves early = 0, and the second edge is the decision under test.
* The edges are 2.5 ns apart because at 1.2 ns the first decision still moves the second threshold by 0.9 ps.
vref ref_src 0 PULSE(0 {vdd} 0.2n 200p 200p 1.0n 2.5n)
vfb fb_src 0 PULSE(0 {vdd} {2.7n+skew} 200p 200p 10n 100n)
rref ref_src ref_drv 50
rfb fb_src fb_drv 50
xdref vdd vss ref_drv ref_m edge_driver
xdfb vdd vss fb_drv fb edge_driver

* next stages on the same nets: lock detector input and wire, estimate
xloadr vdd vss ref_m ref_m_load pd_inv
xloadf vdd vss fb fb_load pd_inv
cwr ref_m vss 10f
cwf fb vss 10f

xdut vdd vss ref_m fb early bbpd
cout early vss 5f

.option method=trap
.control

* Each run also takes the port skew less the source skew, which the two drivers set and the
* source skew does not move, so the port skew at the threshold needs no run of its own.
let vhalf = 0
let driver_shift = 0
set lo = -150e-12
set hi = 150e-12
let step = 0
while step < 10
  let mid = ($lo + $hi) / 2
  alterparam skew = $&mid
  reset
  tran 5p 4.5n
  let vhalf = v(vdd)[0] / 2
  meas tran e_end find v(early) at=4.4n
  meas tran t_fb when v(fb)=$&vhalf rise=1
  meas tran t_ref when v(ref_m)=$&vhalf rise=2
  let driver_shift = t_fb - t_ref - mid
  if e_end > vhalf
    set lo = "$&mid"
  else
    set hi = "$&mid"
  end
  let step = step + 1
end

let threshold = ($lo + $hi) / 2
let source_skew_ps = threshold * 1e12
let offset_ps = (threshold + driver_shift) * 1e12
print source_skew_ps
print offset_ps
shell sh $ROOT/benches/cpu_min.sh
.endc
.end
