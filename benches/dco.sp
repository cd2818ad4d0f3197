DCO tuning range, fine bank and start drift: every band at coarse codes 0, T/2 and T, fine ends at 0 and T

.include $ROOT/spice/dco.spice

* supplies, the loads on their own so that the ring's power reads alone
vdd vdd 0 {vdd}
vload vddl 0 {vdd}

* enable from the phase sync, released after the ring has settled stopped
ven enr 0 pwl(0 0 0.1n 0 0.3n {vdd})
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

* KLU: the extracted range deck at ss took 12% less cpu than on the default solver, figures equal to six digits
.option method=trap klu

.control
set num_threads=1
let vd = @vdd[dc]

* per band: coarse 0, T/2 and T at fine mid-code; in bands 0 and 7 also the fine ends at coarse 0 and T, and
* a start at coarse 0, fine 0 followed to its tenth period
let coarse = vector(8)
let fine = vector(8)*0 + 32
let coarse[0] = 0
let coarse[1] = 64
let coarse[2] = 127
let coarse[3] = 0
let coarse[4] = 0
let coarse[5] = 127
let coarse[6] = 127
let coarse[7] = 0
let fine[3] = 0
let fine[4] = 63
let fine[5] = 0
let fine[6] = 63
let fine[7] = 0
let freq = vector(24)*0
let period = vector(64)*0
let drift = vector(8)*0
let failed = 0

* The range run on the extracted DCO sets this to 0 and leaves out the two start runs, together about a third
* of the deck's time steps, because that configuration judges range and overlap alone.
set start_runs = 1

* The step of each run is a fiftieth of a period guess: for code 0 the band below shortened by a typical band
* step (1.2), then the run before scaled by half the span (1.18 at every corner). Each run lasts until about
* two periods of 1.1 times its guess after the enable. The runs at the two fine ends take the step of their
* mid-code run, so that the integration error of the step cancels in the fine figures. The first guesses bound
* band 0 from above (ff) for the step and from below (ss) for the length.
let guess = 1/450e6
let longest = 1/180e6
let used = vector(8)*0

foreach band 0 1 2 3 4 5 6 7
  let bb = $band
  set points = ( 0 1 2 )
  if (bb eq 0) | (bb eq 7)
    set points = ( 0 1 2 3 4 5 6 7 )
    if $start_runs = 0
      set points = ( 0 1 2 3 4 5 6 )
    end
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

    let cycles = 1.75
    let steps = 50
    if (ii eq 1) | (ii eq 2)
      let guess = 1.18*guess
      let longest = 1.1*guess
    end
    if ii eq 3
      let guess = used[0]
      let longest = 1.1*period[8*bb]
    end
    if ii eq 5
      let guess = used[2]
      let longest = 1.1*period[8*bb + 2]
    end

    * The start run goes on to the eleventh rising edge, so that the tenth period can be held against the
    * first. Single periods scatter by up to 0.05% with the phase of the steps at 50 steps a period and by
    * about 0.01% at 100, so this run takes 100.
    if ii eq 7
      let guess = period[8*bb + 3]
      let longest = guess
      let cycles = 11
      let steps = 100
    end
    let used[ii] = guess
    let tstep = guess/steps
    let tstop = 0.3n + cycles*longest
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
      let period[8*bb + ii] = tau
      let fr = 1e-6/tau
      if ii lt 3
        let guess = tau
        let freq[3*bb + ii] = fr
        let pw = -1e3*current*vd
        echo "f_b{$band}_c{$&cc}_mhz = $&fr"
        echo "p_b{$band}_c{$&cc}_mw = $&pw"
      end
      if (ii gt 2) & (ii lt 7)
        echo "f_b{$band}_c{$&cc}_f{$&ff}_mhz = $&fr"
      end
    end

    if ii eq 7
      let tenth = 0
      let eleventh = 0
      meas tran tenth when v(p0)=$&vhalf rise=10
      meas tran eleventh when v(p0)=$&vhalf rise=11
      if (eleventh le tenth) | (tenth le last)
        echo "error: band $band, coarse 0, fine 0 has no tenth period"
        let failed = failed + 1
      else
        let shift = 100*((eleventh - tenth) - (last - first))/(last - first)
        let drift[bb] = shift
        echo "restart_drift_b{$band}_pct = $&shift"
      end
    end
  end
  let guess = period[8*bb]/1.2
  let longest = 1.1*guess
end

if failed gt 0
  echo "error: $&failed runs did not oscillate, no figures"
  quit 1
end

* range and overlap
let fmin = freq[2]
let fmax = freq[21]
let overlap = 1e9
foreach band 0 1 2 3 4 5 6
  let top = freq[3*$band]
  let bottom = freq[3*$band + 5]
  let share = 100*(top - bottom)/bottom
  if share lt overlap
    let overlap = share
  end
end

* coarse step from code 0 to T/2 and bow at T/2 against the line from 0 to T, in % of the period there
let step = 0
let bow = 0
foreach band 0 1 2 3 4 5 6 7
  let zero = period[8*$band]
  let middle = period[8*$band + 1]
  let full = period[8*$band + 2]
  let lsb = 100*(middle - zero)/(64*zero)
  let off = 100*(middle - zero - (full - zero)*64/127)/middle
  if lsb gt step
    let step = lsb
  end
  if abs(off) gt abs(bow)
    let bow = off
  end
end

* fine step and one-sided reach from mid-code, in % of the mid-code period, at both ends of bands 0 and 7
let fine_step = 0
let reach = 1e9
foreach band 0 7
  foreach side 0 2
    let mid = period[8*$band + $side]
    let fast = period[8*$band + 3 + $side]
    let slow = period[8*$band + 4 + $side]
    let lsb = 100*(slow - fast)/(63*mid)
    let up = 100*(slow - mid)/mid
    let down = 100*(mid - fast)/mid
    let cc = coarse[$side]
    echo "fine_b{$band}_c{$&cc}_lsb_pct = $&lsb"
    echo "fine_b{$band}_c{$&cc}_up_pct = $&up"
    echo "fine_b{$band}_c{$&cc}_down_pct = $&down"
    if lsb gt fine_step
      let fine_step = lsb
    end
    if up lt reach
      let reach = up
    end
    if down lt reach
      let reach = down
    end
  end
end

* start drift, the larger of bands 0 and 7 with its sign
let restart = drift[0]
if abs(drift[7]) gt abs(restart)
  let restart = drift[7]
end

echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&overlap"
echo "coarse_step_pct = $&step"
echo "coarse_bow_pct = $&bow"
echo "fine_step_pct = $&fine_step"
echo "fine_range_pct = $&reach"
if $start_runs = 1
  echo "restart_drift_pct = $&restart"
end
shell sh $ROOT/benches/cpu_min.sh
quit 0
.endc

.end
