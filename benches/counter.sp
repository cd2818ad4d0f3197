* Ring counter: merged count and phase against the ring's own edges
.include $ROOT/spice/counter.spice
.include $ROOT/spice/dco.spice

.param band0v=0 band1v=0 band2v=0 codev=1 preset=123

* supply and ring codes
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.2n {vdd})
vb0 band0 0 {band0v*vdd}
vb1 band1 0 {band1v*vdd}
vb2 band2 0 {band2v*vdd}
vcode code 0 {codev*vdd}
vfine fine 0 0
bcelsius celsius 0 v=temper
xring vdd 0 en band0 band1 band2 code code code code code code code fine fine fine fine fine vdd p0 p1 p2 p3 p4 dco

* reference through 50 ohm and a buffer of kit devices
vref refgen 0 pwl(0 0 1n 0)
rref refgen refpad 50
cpad refpad 0 50f
xbuf0 vdd 0 refpad refbn cnt_inv m=2
xbuf1 vdd 0 refbn ref cnt_inv m=4

* counter and its loads (logic inputs, bank latch clock)
xc vdd 0 ref p0 p1 p2 p3 p4 sdm_clk cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 ph0 ph1 ph2 ph3 ph4 counter
csdm sdm_clk 0 20f
ccnt0 cnt0 0 5f
ccnt1 cnt1 0 5f
ccnt2 cnt2 0 5f
ccnt3 cnt3 0 5f
ccnt4 cnt4 0 5f
ccnt5 cnt5 0 5f
ccnt6 cnt6 0 5f
ccnt7 cnt7 0 5f
ccnt8 cnt8 0 5f
ccnt9 cnt9 0 5f
cph0 ph0 0 5f
cph1 ph1 0 5f
cph2 ph2 0 5f
cph3 ph3 0 5f
cph4 ph4 0 5f

* ripple preset, so that the carries under test come within a few groups of the start
* Every stored node of a flop is set, consistent with the level of its clock, or the flop rewrites
* its output as soon as the initial conditions are released.
.ic v(xc.pre0)=0 v(xc.pre0x)={vdd} v(xc.xpre0.b)=0 v(xc.xpre0.a)={vdd}
.ic v(xc.pre1)=0 v(xc.pre1x)={vdd} v(xc.xpre1.b)=0 v(xc.xpre1.a)={vdd}
.ic v(xc.bit0)={vdd*(floor(preset/1)-2*floor(preset/2))} v(xc.q0)={vdd*(1-(floor(preset/1)-2*floor(preset/2)))}
.ic v(xc.xr0.b)={vdd*(1-1*(floor(preset/1)-2*floor(preset/2)))} v(xc.xr0.a)={vdd*(1*(floor(preset/1)-2*floor(preset/2))+(1-1)*(1-(floor(preset/1)-2*floor(preset/2))))}
.ic v(xc.bit1)={vdd*(floor(preset/2)-2*floor(preset/4))} v(xc.q1)={vdd*(1-(floor(preset/2)-2*floor(preset/4)))}
.ic v(xc.xr1.s1)={vdd*(floor(preset/2)-2*floor(preset/4))} v(xc.xr1.s3)={vdd*(floor(preset/2)-2*floor(preset/4))}
.ic v(xc.xr1.m1)={vdd*((1-(floor(preset/1)-2*floor(preset/2)))*(1-(floor(preset/2)-2*floor(preset/4)))+(1-(1-(floor(preset/1)-2*floor(preset/2))))*(floor(preset/2)-2*floor(preset/4)))} v(xc.xr1.m2)={vdd*(1-((1-(floor(preset/1)-2*floor(preset/2)))*(1-(floor(preset/2)-2*floor(preset/4)))+(1-(1-(floor(preset/1)-2*floor(preset/2))))*(floor(preset/2)-2*floor(preset/4))))} v(xc.xr1.m3)={vdd*((1-(floor(preset/1)-2*floor(preset/2)))*(1-(floor(preset/2)-2*floor(preset/4)))+(1-(1-(floor(preset/1)-2*floor(preset/2))))*(floor(preset/2)-2*floor(preset/4)))}
.ic v(xc.bit2)={vdd*(floor(preset/4)-2*floor(preset/8))} v(xc.q2)={vdd*(1-(floor(preset/4)-2*floor(preset/8)))}
.ic v(xc.xr2.s1)={vdd*(floor(preset/4)-2*floor(preset/8))} v(xc.xr2.s3)={vdd*(floor(preset/4)-2*floor(preset/8))}
.ic v(xc.xr2.m1)={vdd*((1-(floor(preset/2)-2*floor(preset/4)))*(1-(floor(preset/4)-2*floor(preset/8)))+(1-(1-(floor(preset/2)-2*floor(preset/4))))*(floor(preset/4)-2*floor(preset/8)))} v(xc.xr2.m2)={vdd*(1-((1-(floor(preset/2)-2*floor(preset/4)))*(1-(floor(preset/4)-2*floor(preset/8)))+(1-(1-(floor(preset/2)-2*floor(preset/4))))*(floor(preset/4)-2*floor(preset/8))))} v(xc.xr2.m3)={vdd*((1-(floor(preset/2)-2*floor(preset/4)))*(1-(floor(preset/4)-2*floor(preset/8)))+(1-(1-(floor(preset/2)-2*floor(preset/4))))*(floor(preset/4)-2*floor(preset/8)))}
.ic v(xc.bit3)={vdd*(floor(preset/8)-2*floor(preset/16))} v(xc.q3)={vdd*(1-(floor(preset/8)-2*floor(preset/16)))}
.ic v(xc.xr3.s1)={vdd*(floor(preset/8)-2*floor(preset/16))} v(xc.xr3.s3)={vdd*(floor(preset/8)-2*floor(preset/16))}
.ic v(xc.xr3.m1)={vdd*((1-(floor(preset/4)-2*floor(preset/8)))*(1-(floor(preset/8)-2*floor(preset/16)))+(1-(1-(floor(preset/4)-2*floor(preset/8))))*(floor(preset/8)-2*floor(preset/16)))} v(xc.xr3.m2)={vdd*(1-((1-(floor(preset/4)-2*floor(preset/8)))*(1-(floor(preset/8)-2*floor(preset/16)))+(1-(1-(floor(preset/4)-2*floor(preset/8))))*(floor(preset/8)-2*floor(preset/16))))} v(xc.xr3.m3)={vdd*((1-(floor(preset/4)-2*floor(preset/8)))*(1-(floor(preset/8)-2*floor(preset/16)))+(1-(1-(floor(preset/4)-2*floor(preset/8))))*(floor(preset/8)-2*floor(preset/16)))}
.ic v(xc.bit4)={vdd*(floor(preset/16)-2*floor(preset/32))} v(xc.q4)={vdd*(1-(floor(preset/16)-2*floor(preset/32)))}
.ic v(xc.xr4.s1)={vdd*(floor(preset/16)-2*floor(preset/32))} v(xc.xr4.s3)={vdd*(floor(preset/16)-2*floor(preset/32))}
.ic v(xc.xr4.m1)={vdd*((1-(floor(preset/8)-2*floor(preset/16)))*(1-(floor(preset/16)-2*floor(preset/32)))+(1-(1-(floor(preset/8)-2*floor(preset/16))))*(floor(preset/16)-2*floor(preset/32)))} v(xc.xr4.m2)={vdd*(1-((1-(floor(preset/8)-2*floor(preset/16)))*(1-(floor(preset/16)-2*floor(preset/32)))+(1-(1-(floor(preset/8)-2*floor(preset/16))))*(floor(preset/16)-2*floor(preset/32))))} v(xc.xr4.m3)={vdd*((1-(floor(preset/8)-2*floor(preset/16)))*(1-(floor(preset/16)-2*floor(preset/32)))+(1-(1-(floor(preset/8)-2*floor(preset/16))))*(floor(preset/16)-2*floor(preset/32)))}
.ic v(xc.bit5)={vdd*(floor(preset/32)-2*floor(preset/64))} v(xc.q5)={vdd*(1-(floor(preset/32)-2*floor(preset/64)))}
.ic v(xc.xr5.s1)={vdd*(floor(preset/32)-2*floor(preset/64))} v(xc.xr5.s3)={vdd*(floor(preset/32)-2*floor(preset/64))}
.ic v(xc.xr5.m1)={vdd*((1-(floor(preset/16)-2*floor(preset/32)))*(1-(floor(preset/32)-2*floor(preset/64)))+(1-(1-(floor(preset/16)-2*floor(preset/32))))*(floor(preset/32)-2*floor(preset/64)))} v(xc.xr5.m2)={vdd*(1-((1-(floor(preset/16)-2*floor(preset/32)))*(1-(floor(preset/32)-2*floor(preset/64)))+(1-(1-(floor(preset/16)-2*floor(preset/32))))*(floor(preset/32)-2*floor(preset/64))))} v(xc.xr5.m3)={vdd*((1-(floor(preset/16)-2*floor(preset/32)))*(1-(floor(preset/32)-2*floor(preset/64)))+(1-(1-(floor(preset/16)-2*floor(preset/32))))*(floor(preset/32)-2*floor(preset/64)))}
.ic v(xc.bit6)={vdd*(floor(preset/64)-2*floor(preset/128))} v(xc.q6)={vdd*(1-(floor(preset/64)-2*floor(preset/128)))}
.ic v(xc.xr6.s1)={vdd*(floor(preset/64)-2*floor(preset/128))} v(xc.xr6.s3)={vdd*(floor(preset/64)-2*floor(preset/128))}
.ic v(xc.xr6.m1)={vdd*((1-(floor(preset/32)-2*floor(preset/64)))*(1-(floor(preset/64)-2*floor(preset/128)))+(1-(1-(floor(preset/32)-2*floor(preset/64))))*(floor(preset/64)-2*floor(preset/128)))} v(xc.xr6.m2)={vdd*(1-((1-(floor(preset/32)-2*floor(preset/64)))*(1-(floor(preset/64)-2*floor(preset/128)))+(1-(1-(floor(preset/32)-2*floor(preset/64))))*(floor(preset/64)-2*floor(preset/128))))} v(xc.xr6.m3)={vdd*((1-(floor(preset/32)-2*floor(preset/64)))*(1-(floor(preset/64)-2*floor(preset/128)))+(1-(1-(floor(preset/32)-2*floor(preset/64))))*(floor(preset/64)-2*floor(preset/128)))}
.ic v(xc.bit7)={vdd*(floor(preset/128)-2*floor(preset/256))} v(xc.q7)={vdd*(1-(floor(preset/128)-2*floor(preset/256)))}
.ic v(xc.xr7.s1)={vdd*(floor(preset/128)-2*floor(preset/256))} v(xc.xr7.s3)={vdd*(floor(preset/128)-2*floor(preset/256))}
.ic v(xc.xr7.m1)={vdd*((1-(floor(preset/64)-2*floor(preset/128)))*(1-(floor(preset/128)-2*floor(preset/256)))+(1-(1-(floor(preset/64)-2*floor(preset/128))))*(floor(preset/128)-2*floor(preset/256)))} v(xc.xr7.m2)={vdd*(1-((1-(floor(preset/64)-2*floor(preset/128)))*(1-(floor(preset/128)-2*floor(preset/256)))+(1-(1-(floor(preset/64)-2*floor(preset/128))))*(floor(preset/128)-2*floor(preset/256))))} v(xc.xr7.m3)={vdd*((1-(floor(preset/64)-2*floor(preset/128)))*(1-(floor(preset/128)-2*floor(preset/256)))+(1-(1-(floor(preset/64)-2*floor(preset/128))))*(floor(preset/128)-2*floor(preset/256)))}

* KLU: 9% less cpu than the default solver at tt, figures within 2 parts per million
.options method=trap klu

.control
set num_threads=1
set filetype=binary

* The slowest replica runs where leakage is worst (hot corners), the fastest ring everywhere else.
op
let celsius = v(celsius)
set hot = 0
if celsius > 100
  set hot = 1
end
echo runs hot $hot > counter_runs.txt

* runs: the corner's ring with the carries of 1, 2, 3, 4 and 8 stages, then short runs on the same ring
* for the carries of 7, 6 and 5 stages
* The first read of a run comes at the first or second carry after the ripple preset, and a read follows
* every carry until the copy reaches the value in carries. The reads step in tenths through the ring
* period around the carry (from 0.45 before to 0.45 after), where every read still returns the count that
* the carry made, so the ten reads of the first run are the ten-step sweep and each shows its carry length.
foreach index 0 1 2 3
  set pilot = 0
  if $index = 0
    if $hot = 1
      set name = slow
      set rawfile = counter_slow.raw
      alterparam band0v=0
      alterparam band1v=0
      alterparam band2v=0
      alterparam codev=1
      set pilot = 60e-9
    else
      set name = fast
      set rawfile = counter_fast.raw
      alterparam band0v=1
      alterparam band1v=1
      alterparam band2v=1
      alterparam codev=0
      set pilot = 15e-9
    end
    alterparam preset=118
    set carries = 128
    set sweeps = 10
  end
  if $index = 1
    set name = carry7
    set rawfile = counter_carry7.raw
    alterparam preset=63
    set carries = 64
    set sweeps = 0
  end
  if $index = 2
    set name = carry6
    set rawfile = counter_carry6.raw
    alterparam preset=31
    set carries = 32
    set sweeps = 0
  end
  if $index = 3
    set name = carry5
    set rawfile = counter_carry5.raw
    alterparam preset=15
    set carries = 16
    set sweeps = 0
  end

  reset

  * coarse pilot for the ring period, which sets the time step (40 a cycle) and the first pause
  if $pilot > 0
    let pilot_step = $pilot/150
    tran $&pilot_step $pilot
    let half = mean(v(vdd))/2
    meas tran pilot_rise3 when v(p0)=$&half rise=3
    meas tran pilot_rise7 when v(p0)=$&half rise=7
    let estimate = (pilot_rise7 - pilot_rise3)/4
    set estimate = "$&estimate"
    reset
  end

  * one early reference edge gives the reference latency, then the run pauses to read the ring
  op
  let vsup = v(vdd)
  let estimate = $estimate
  let step = estimate/40
  let first = 2e-9 + 5*estimate
  set first = "$&first"
  alter @vref[pwl] = [ 0 0 3e-9 0 3.2e-9 $&vsup 4.5e-9 $&vsup 4.7e-9 0 ]
  delete all
  stop when time > $first
  tran $&step 5e-6
  let half = mean(v(vdd))/2
  let high = 2*half
  meas tran rise2 when v(p0)=$&half rise=2
  meas tran rise4 when v(p0)=$&half rise=4
  meas tran ref_src when v(refgen)=$&half rise=1
  meas tran ref_cap when v(xc.refc)=$&half rise=1
  let period = (rise4 - rise2)/2
  let latency = ref_cap - ref_src
  let copy_stop = $carries
  let sweep_reads = $sweeps
  let slots = 5 + 4*(60 + 1)
  let edges = 0*vector(2*slots)
  let p = 1
  while p < slots
    let edges[2*p] = 1e-4 + p*1e-9
    let p = p + 1
  end
  let edges[2] = 3e-9
  let edges[4] = 3.2e-9
  let edges[5] = high
  let edges[6] = 4.5e-9
  let edges[7] = high
  let edges[8] = 4.7e-9
  let pause = $first
  let capture = 0

  * each reference edge is placed from the last ring rise before a pause, then the run resumes
  * Reads are at least 3.6 ring cycles apart, so that the read logic has re-armed, and the source edge
  * must start after the pause.
  let kind = 0
  let carry_reads = 0
  let k = 0
  let finished = 0
  while finished = 0
    let since = pause - 3.5*period
    meas tran early_rise when v(p0)=$&half rise=1 td=$&since
    let since = pause - 1.5*period
    meas tran last_rise when v(p0)=$&half rise=1 td=$&since
    let period = (last_rise - early_rise)/floor((last_rise - early_rise)/period + 0.5)
    let earliest = pause + latency + 0.2e-9
    let width = 1.6*period
    let after = 2.2*period
    if kind = 0
      let probe = last_rise - period/2
      meas tran pre0_at find v(xc.pre0) at=$&probe
      meas tran pre1_at find v(xc.pre1) at=$&probe
      meas tran copy0 find v(xc.s0) at=$&probe
      meas tran copy1 find v(xc.s1) at=$&probe
      meas tran copy2 find v(xc.s2) at=$&probe
      meas tran copy3 find v(xc.s3) at=$&probe
      meas tran copy4 find v(xc.s4) at=$&probe
      meas tran copy5 find v(xc.s5) at=$&probe
      meas tran copy6 find v(xc.s6) at=$&probe
      meas tran copy7 find v(xc.s7) at=$&probe
      let prescale = (pre0_at gt half) + 2*(pre1_at gt half)
      let copy = (copy0 gt half) + 2*(copy1 gt half) + 4*(copy2 gt half) + 8*(copy3 gt half)
      let copy = copy + 16*(copy4 gt half) + 32*(copy5 gt half) + 64*(copy6 gt half) + 128*(copy7 gt half)
      let phase = -0.45 + 0.1*(carry_reads - 10*floor(carry_reads/10))
      let carry_rise = last_rise + (3 - prescale)*period
      let copy = copy + 1
      while carry_rise + phase*period lt earliest
        let carry_rise = carry_rise + 4*period
        let copy = copy + 1
      end
      while carry_rise + phase*period lt capture + 3.6*period
        let carry_rise = carry_rise + 4*period
        let copy = copy + 1
      end
      let capture = carry_rise + phase*period
      let carry_reads = carry_reads + 1
      if copy ge copy_stop
        if carry_reads ge sweep_reads
          let kind = 2
        end
      end
      if carry_reads ge 60
        let kind = 2
      end
    else
      let phase = 0.25
      let finished = 1
      let after = 0.5*period
      let rise = last_rise + period
      while rise + phase*period lt earliest
        let rise = rise + period
      end
      while rise + phase*period lt capture + 3.6*period
        let rise = rise + period
      end
      let capture = rise + phase*period
    end
    let edge = capture - latency - 1e-10
    let p = 5 + 4*k
    let edges[2*p] = edge
    let edges[2*p+2] = edge + 2e-10
    let edges[2*p+3] = high
    let edges[2*p+4] = edge + width
    let edges[2*p+5] = high
    let edges[2*p+6] = edge + width + 2e-10
    let pause = capture + after
    alter @vref[pwl] = edges
    delete all
    stop when time > $&pause
    resume
    let k = k + 1
  end

  echo $name period "$&period" latency "$&latency" carry "$&carry_reads" sweep "$&sweep_reads" >> counter_runs.txt
  write $rawfile v(vdd) v(refgen) v(xc.refc) v(p0) v(p1) v(p2) v(p3) v(p4) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(cnt5) v(cnt6) v(cnt7) v(cnt8) v(cnt9) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(sdm_clk)
end
shell sh $ROOT/benches/cpu_min.sh
.endc
.end
