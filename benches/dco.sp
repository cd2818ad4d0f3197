DCO tuning range and fine bank: every band at coarse codes 0, T/4, T/2, 3T/4 and T, fine ends at 0 and T

.include $ROOT/spice/dco.spice

* supplies, the loads on their own so that the ring's power reads alone
vdd vdd 0 {vdd}
vload vddl 0 {vdd}

* enable from the phase sync, released after the ring has settled stopped
ven enr 0 pwl(0 0 0.3n 0 0.5n {vdd})
ren enr en 50

* band and code lines, static during a run and set by alter between runs
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0

xdco vdd 0 en band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 p0 p1 p2 p3 p4 dco_main

* p0 loads in rislok_main: counter tap and capture, divider tap, phase sync stop inverter and enable gate,
* output buffer first stage, each with the gate it drives where that gate sets its output edge
xcnt_tap0 vddl 0 p0 p0n cnt_inv m=2
xcnt_ck vddl 0 p0n cnt_ck cnt_inv m=8
ccnt_ck cnt_ck 0 12f   $ wire load, estimate
xdiv_tap vddl 0 p0 div_ck div_tap
cdiv_ck div_ck 0 8f   $ wire load, estimate
xsync_stop vddl 0 p0 sync_pb sync_inv
xsync_en vddl 0 0 0 p0 sync_enn sync_nand3   $ running: start flop set and stop flops high, both other inputs low
xout_s1 vddl 0 p0 0 out_n1 ob_nor2   $ clamp low while running
xout_s2 vddl 0 out_n1 out_n2 ob_inv m=3
cout_n1 out_n1 0 1f   $ wire load, estimate
cout_n2 out_n2 0 2f   $ wire load, estimate
cp0 p0 0 5f   $ wire load, estimate

* counter taps and phase capture on every phase
* The capture clock is held low, the transparent state of the master, which is the larger of its two loads.
xcnt_tap1 vddl 0 p1 cnt_dummy1 cnt_inv m=2
xcnt_tap2 vddl 0 p2 cnt_dummy2 cnt_inv m=2
xcnt_tap3 vddl 0 p3 cnt_dummy3 cnt_inv m=2
xcnt_tap4 vddl 0 p4 cnt_dummy4 cnt_inv m=2
xcap0 vddl 0 0 p0 ph0 ph0x cnt_capture
xcap1 vddl 0 0 p1 ph1 ph1x cnt_capture
xcap2 vddl 0 0 p2 ph2 ph2x cnt_capture
xcap3 vddl 0 0 p3 ph3 ph3x cnt_capture
xcap4 vddl 0 0 p4 ph4 ph4x cnt_capture

.option method=trap

.control
set num_threads=1
let vd = @vdd[dc]

* per band: the five coarse codes at fine mid-code; in bands 0 and 7 also the fine ends at coarse 0 and T
let coarse = vector(9)
let fine = vector(9)*0 + 32
let coarse[0] = 0
let coarse[1] = 32
let coarse[2] = 64
let coarse[3] = 95
let coarse[4] = 127
let coarse[5] = 0
let coarse[6] = 0
let coarse[7] = 127
let coarse[8] = 127
let fine[5] = 0
let fine[6] = 63
let fine[7] = 0
let fine[8] = 63
let freq = vector(40)*0
let period = vector(72)*0
let failed = 0

* The step of each run is a fiftieth of a period guess: the band's code 0 from the band below for the first
* point, then the period of the run before. The runs at the two fine ends take the step of their mid-code
* run, so that the integration error of the step cancels in the fine figures. The first guesses bound band 0
* from above (ff) for the step and from below (ss) for the length.
let guess = 1/450e6
let longest = 1/180e6
let used = vector(9)*0

foreach band 0 1 2 3 4 5 6 7
  let bb = $band
  set points = ( 0 1 2 3 4 )
  if (bb eq 0) | (bb eq 7)
    set points = ( 0 1 2 3 4 5 6 7 8 )
  end
  let q = vd*(bb - 2*floor(bb/2))
  alter @vband0[dc] = $&q
  let q = vd*(floor(bb/2) - 2*floor(bb/4))
  alter @vband1[dc] = $&q
  let q = vd*floor(bb/4)
  alter @vband2[dc] = $&q
  foreach index $points
    let ii = $index
    let cc = coarse[ii]
    let ff = fine[ii]
    let q = vd*(cc - 2*floor(cc/2))
    alter @vc0[dc] = $&q
    let q = vd*(floor(cc/2) - 2*floor(cc/4))
    alter @vc1[dc] = $&q
    let q = vd*(floor(cc/4) - 2*floor(cc/8))
    alter @vc2[dc] = $&q
    let q = vd*(floor(cc/8) - 2*floor(cc/16))
    alter @vc3[dc] = $&q
    let q = vd*(floor(cc/16) - 2*floor(cc/32))
    alter @vc4[dc] = $&q
    let q = vd*(floor(cc/32) - 2*floor(cc/64))
    alter @vc5[dc] = $&q
    let q = vd*floor(cc/64)
    alter @vc6[dc] = $&q
    let q = vd*(ff - 2*floor(ff/2))
    alter @vf0[dc] = $&q
    let q = vd*(floor(ff/2) - 2*floor(ff/4))
    alter @vf1[dc] = $&q
    let q = vd*(floor(ff/4) - 2*floor(ff/8))
    alter @vf2[dc] = $&q
    let q = vd*(floor(ff/8) - 2*floor(ff/16))
    alter @vf3[dc] = $&q
    let q = vd*(floor(ff/16) - 2*floor(ff/32))
    alter @vf4[dc] = $&q
    let q = vd*floor(ff/32)
    alter @vf5[dc] = $&q

    if (ii gt 0) & (ii lt 5)
      let longest = 1.15*guess
    end
    if ii eq 5
      let guess = used[0]
      let longest = 1.15*period[9*bb]
    end
    if ii eq 7
      let guess = used[4]
      let longest = 1.15*period[9*bb + 4]
    end
    let used[ii] = guess
    let tstep = guess/50
    let tstop = 0.5n + 1.85*longest
    tran $&tstep $&tstop
    let vhalf = vd/2

    * a failed measure leaves its vector as it was, so each one is cleared first
    let first = 0
    let last = 0
    let high = 0
    let low = vd
    let current = 0
    meas tran first when v(p0)=$&vhalf rise=1
    meas tran last when v(p0)=$&vhalf rise=2
    meas tran high max v(p0) from=$&first to=$&last
    meas tran low min v(p0) from=$&first to=$&last
    meas tran current avg i(vdd) from=$&first to=$&last
    if (last le first) | (high lt 0.8*vd) | (low gt 0.2*vd)
      echo "error: band $band code $&cc fine $&ff does not oscillate"
      let failed = failed + 1
    else
      let tau = last - first
      let period[9*bb + ii] = tau
      let fr = 1e-6/tau
      if ii lt 5
        let guess = tau
        let freq[5*bb + ii] = fr
        let pw = -1e3*current*vd
        echo "f_b{$band}_c{$&cc}_mhz = $&fr"
        echo "p_b{$band}_c{$&cc}_mw = $&pw"
      else
        echo "f_b{$band}_c{$&cc}_f{$&ff}_mhz = $&fr"
      end
    end
  end
  let guess = period[9*bb]
  let longest = 1.15*guess
end

if failed gt 0
  echo "error: $&failed runs did not oscillate, no figures"
  quit 1
end

* range and overlap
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

* fine step and one-sided reach from mid-code, in % of the mid-code period, at both ends of every band
let step = 0
let reach = 1e9
foreach band 0 7
  foreach side 0 4
    let mid = period[9*$band + $side]
    let fast = period[9*$band + 5 + $side/2]
    let slow = period[9*$band + 6 + $side/2]
    let lsb = 100*(slow - fast)/(63*mid)
    let up = 100*(slow - mid)/mid
    let down = 100*(mid - fast)/mid
    let cc = coarse[$side]
    echo "fine_b{$band}_c{$&cc}_lsb_pct = $&lsb"
    echo "fine_b{$band}_c{$&cc}_up_pct = $&up"
    echo "fine_b{$band}_c{$&cc}_down_pct = $&down"
    if lsb gt step
      let step = lsb
    end
    if up lt reach
      let reach = up
    end
    if down lt reach
      let reach = down
    end
  end
end

echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&overlap"
echo "fine_step_pct = $&step"
echo "fine_range_pct = $&reach"
shell sh $ROOT/benches/cpu_min.sh
quit 0
.endc

.end
