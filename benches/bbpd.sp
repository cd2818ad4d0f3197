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

* a first reference edge with fb low leaves early = 0, the second edge is the decision under test
vref ref_src 0 PULSE(0 {vdd} 1n 200p 200p 1.8n 4n)
vfb fb_src 0 PULSE(0 {vdd} {5n+skew} 200p 200p 1.5n 100n)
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
set lo = -150e-12
set hi = 150e-12
let step = 0
while step < 16
  let mid = ($lo + $hi) / 2
  alterparam skew = $&mid
  reset
  tran 2p 7n
  meas tran e_end find v(early) at=6.9n
  meas tran v_end find v(vdd) at=6.9n
  if e_end > v_end / 2
    set lo = "$&mid"
  else
    set hi = "$&mid"
  end
  let step = step + 1
end

* port skew at the last decision point
let mid = ($lo + $hi) / 2
alterparam skew = $&mid
reset
tran 2p 7n
meas tran v_sup find v(vdd) at=4.5n
meas tran t_fb when v(fb)=v_sup/2 rise=1
meas tran t_ref when v(ref_m)=v_sup/2 rise=2
let offset_ps = (t_fb - t_ref) * 1e12
let source_skew_ps = mid * 1e12
print source_skew_ps
print offset_ps
.endc
.end
