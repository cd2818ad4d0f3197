Rislok phase-sync bench: stop and restart of the ring at three DCO codes, two stop phases each
* Each code gets a short pilot run for the ring period, then one run of two restarts whose stops
* fall half a ring period apart (three a quarter apart at the mid code); the codes shift them by a sixth. benches/phasesync.py reads
* phasesync_runs.txt and the phasesync_CODE.dat files and prints the figures.

vdd vdd 0 {vdd}
vss vss 0 0

* reference, 50 ohm, 200 ps edges; one pulse for each restart
vref src 0 pwl(0 0 2n 0 2.2n {vdd} 4.2n {vdd} 4.4n 0)
rref src ref_in 50
xrb vdd vss ref_in ref refbuf

* run from the logic, through a gate
vrunb runb_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xrun vdd vss runb_src run sync_inv

* time grid for the restart-code periods, a breakpoint every hundredth of a ring period; the source loads
* nothing but its own resistor
vgrid grid 0 pwl(0 0 1n 0)
rgrid grid 0 1meg

* ratio, changed while run is low
vn0b n0b_src 0 pwl(0 {vdd})
vn1b n1b_src 0 pwl(0 {vdd})
vn2b n2b_src 0 pwl(0 {vdd})
vn3b n3b_src 0 pwl(0 0)
vn4b n4b_src 0 pwl(0 0)
xn0 vdd vss n0b_src n0 div_inv
xn1 vdd vss n1b_src n1 div_inv
xn2 vdd vss n2b_src n2 div_inv
xn3 vdd vss n3b_src n3 div_inv
xn4 vdd vss n4b_src n4 div_inv

* band, shared by the ring and the reference copy as the band pins feed them
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* coarse and fine words from the logic, through gates, into the bank latch
vc0b c0b_src 0 pwl(0 0)
vc1b c1b_src 0 pwl(0 0)
vc2b c2b_src 0 pwl(0 0)
vc3b c3b_src 0 pwl(0 0)
vc4b c4b_src 0 pwl(0 0)
vc5b c5b_src 0 pwl(0 0)
vc6b c6b_src 0 pwl(0 0)
vf0b f0b_src 0 pwl(0 0)
vf1b f1b_src 0 pwl(0 0)
vf2b f2b_src 0 pwl(0 0)
vf3b f3b_src 0 pwl(0 0)
vf4b f4b_src 0 pwl(0 0)
vf5b f5b_src 0 pwl(0 0)
xc0 vdd vss c0b_src c0 div_inv
xc1 vdd vss c1b_src c1 div_inv
xc2 vdd vss c2b_src c2 div_inv
xc3 vdd vss c3b_src c3 div_inv
xc4 vdd vss c4b_src c4 div_inv
xc5 vdd vss c5b_src c5 div_inv
xc6 vdd vss c6b_src c6 div_inv
xf0 vdd vss f0b_src f0 div_inv
xf1 vdd vss f1b_src f1 div_inv
xf2 vdd vss f2b_src f2 div_inv
xf3 vdd vss f3b_src f3 div_inv
xf4 vdd vss f4b_src f4 div_inv
xf5 vdd vss f5b_src f5 div_inv

* sdm_clk as the counter's output stage leaves it while the ring is stopped, high or low by run
vsdmb sdm_src 0 0
xsdm vdd vss sdm_src sdm_clk cnt_inv m=6
csdm sdm_clk vss 5f
* wire load, estimate

* bank latch between the words and the ring and copy, as in rislok_periphery
xlatch vdd vss sdm_clk en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 cq0 cq1 cq2 cq3 cq4 cq5 cq6 fq0 fq1 fq2
+ fq3 fq4 fq5 banklatch

* ring, phase sync, divider and reference copy
xdco vdd vss en band0 band1 band2 cq0 cq1 cq2 cq3 cq4 cq5 cq6 fq0 fq1 fq2 fq3 fq4 fq5 p0 p1 p2 p3 p4 dco_main
xps vdd vss ref run p0 en clamp phasesync
xrm vdd vss ref ref_m band0 band1 band2 cq0 cq1 cq2 cq3 cq4 cq5 cq6 fq0 fq1 fq2 fq3 fq4 fq5 refmatch
xdiv vdd vss p0 run n0 n1 n2 n3 n4 fb divider

* next stages: output buffer front (nor with the clamp), counter input, detector inputs
xob vdd vss p0 clamp drv div_nor2
xobl vdd vss drv drvl div_inv m=3
xcnt vdd vss p0 cntl div_inv m=2
xfbl vdd vss fb fbl div_inv m=3
xrml vdd vss ref_m rml div_inv m=3

* stopped ring at time zero
* The stop flops and the copy's start flop may take either state at the operating point, and a ring
* left running there sits at its metastable point, so each run starts from the state that a finished
* stop leaves.
.ic v(en)=0 v(p0)={vdd}
.ic v(xps.xb1.s)={vdd} v(xps.qb1)=0 v(xps.qb1b)={vdd}
.ic v(xps.xb2.s)={vdd} v(xps.qb2)=0 v(xps.qb2b)={vdd}
.ic v(xrm.xa.s)={vdd} v(xrm.qa)=0 v(xrm.qab)={vdd}

.include $ROOT/spice/dco.spice
.include $ROOT/spice/refbuf.spice
.include $ROOT/spice/phasesync.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/banklatch.spice

* KLU: 15% less cpu than the default solver at tt, figures equal to four digits (restart_code, -0.0007%, to three)
.options method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

let supply = @vdd[dc]
set vsup = "$&supply"
let middle = supply/2
set half = "$&middle"
echo runs > phasesync_runs.txt

* codes: band 2 at full code, a middle band at mid code, the top band at code 0
* slowest is the longest ring period that the code gives at any corner; it sizes the pilot.
* The mid-code run adds the restart-code case: its word moves to 63, 31 (the first half's) after a stop
* and back to 64, 32 after run has risen, a few ns before the restart edge, so that every latch bit
* changes both ways while the ring is stopped. sdm_clk sits low in two runs and high in one, so that en
* rises on the latch in both clock states.
foreach index 0 1 2
  if $index = 0
    set name = low
    set datfile = phasesync_low.dat
    set band = 2
    set coarse = 127
    set fine = 63
    set coarse_first = 127
    set fine_first = 63
    set restarts = 2
    set sdm = 0
    set slowest = 4.6e-9
    set ratio = 12
  end
  if $index = 1
    set name = mid
    set datfile = phasesync_mid.dat
    set band = 3
    set coarse = 64
    set fine = 32
    set coarse_first = 63
    set fine_first = 31
    set restarts = 3
    set sdm = 1
    set slowest = 3.4e-9
    set ratio = 13
  end
  if $index = 2
    set name = high
    set datfile = phasesync_high.dat
    set band = 7
    set coarse = 0
    set fine = 0
    set coarse_first = 0
    set fine_first = 0
    set restarts = 2
    set sdm = 0
    set slowest = 1.7e-9
    set ratio = 12
  end

  alter vband0 dc = $vsup*(floor($band/1) % 2)
  alter vband1 dc = $vsup*(floor($band/2) % 2)
  alter vband2 dc = $vsup*(floor($band/4) % 2)
  alter vsdmb dc = $vsup*(1 - $sdm)

  * pilot: one restart at N = 24, ring period over two cycles, the word steady at the code
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let level = vector(2)
    let level[1] = $vsup*(1 - (floor($coarse/weight) % 2))
    set source = @vc{$bit}b[pwl]
    alter $source = level
    if $bit < 6
      let level[1] = $vsup*(1 - (floor($fine/weight) % 2))
      set source = @vf{$bit}b[pwl]
      alter $source = level
    end
    let weight = 2*weight
  end
  alter @vref[pwl] = [ 0 0 2e-9 0 2.2e-9 $vsup 3.2e-9 $vsup 3.4e-9 0 ]
  alter @vrunb[pwl] = [ 0 $vsup 1e-9 $vsup 1.1e-9 0 ]
  alter @vn0b[pwl] = [ 0 $vsup ]
  alter @vn1b[pwl] = [ 0 $vsup ]
  alter @vn2b[pwl] = [ 0 $vsup ]
  alter @vn3b[pwl] = [ 0 0 ]
  alter @vn4b[pwl] = [ 0 0 ]
  let pilot = 3e-9 + 4*$slowest
  let pilot_step = $slowest/15
  tran $&pilot_step $&pilot 0 $&pilot_step
  meas tran pilot_fall2 when v(p0)=$half fall=2 td=2e-9
  meas tran pilot_fall4 when v(p0)=$half fall=4 td=2e-9
  let period = (pilot_fall4 - pilot_fall2)/2
  set period = "$&period"
  destroy all

  * schedule: one or two short restarts at N = 24, then one at the code's own ratio that runs past its
  * first feedback edge
  * run rises 1 ns ahead of the first restart edge. It falls two cycles after a lone short restart and
  * 1.5 cycles after the first feedback edge of the last, so the two stops fall half a period apart. The
  * ratio changes while run is low. A stop takes up to two and a half ring cycles (two stop flops on
  * falling p0, then the p0 rise), so run stays low for three.
  * With three restarts the last is the restart-code case and the second its reference, and the stops
  * fall a quarter period apart. Both follow a stop of the same length on the same word, because the first
  * period after a restart moves with the time the ring was stopped. The logic's second half of the
  * division runs combinationally from the reference edge before the restart and may take most of that
  * period at the slow corner, so the bench lets the word settle as late as the restart path allows: 3 ns
  * ahead of the edge leaves the latch, the line drivers and the banks of the ring and the copy about 2 ns.
  * run rises 4 ns ahead of the last two edges instead of half a reference period, and the first-half word
  * arrives once the ring has stopped.
  let restarts = $restarts
  let ref_pwl = vector(2 + 8*restarts)
  let run_pwl = vector(2 + 8*restarts)
  let n0_pwl = vector(6)
  let n1_pwl = vector(6)
  let n2_pwl = vector(6)
  let n3_pwl = vector(6)
  let n4_pwl = vector(6)
  let ref_pwl[0] = 0
  let ref_pwl[1] = 0
  let run_pwl[0] = 0
  let run_pwl[1] = $vsup
  let edge = 2e-9
  let lead = 1e-9
  let stop = 0
  let r = 0
  while r < restarts
    let cycles = 2 + $index/6
    if restarts = 3
      let cycles = 1.75 + $index/6
      if r = 1
        let cycles = 3.25 + $index/6
      end
    end
    if r = restarts - 1
      let cycles = 1.5 + $index/6 + $ratio
    end
    let stop = edge + 0.8e-9 + cycles*$period
    if r = restarts - 2
      let grid_first = edge
    end
    if r = restarts - 1
      let grid_last = edge
    end
    let p = 2 + 8*r
    let ref_pwl[p] = edge
    let ref_pwl[p + 1] = 0
    let ref_pwl[p + 2] = edge + 0.2e-9
    let ref_pwl[p + 3] = $vsup
    let ref_pwl[p + 4] = edge + 1.2e-9
    let ref_pwl[p + 5] = $vsup
    let ref_pwl[p + 6] = edge + 1.4e-9
    let ref_pwl[p + 7] = 0
    let run_pwl[p] = edge - lead
    let run_pwl[p + 1] = $vsup
    let run_pwl[p + 2] = edge - lead + 0.1e-9
    let run_pwl[p + 3] = 0
    let run_pwl[p + 4] = stop
    let run_pwl[p + 5] = 0
    let run_pwl[p + 6] = stop + 0.1e-9
    let run_pwl[p + 7] = $vsup
    if r = restarts - 2
      let change = stop + 0.5e-9
      let first_half = stop + 3*$period
    end
    let edge = stop + 3*$period + 1.3e-9
    if restarts = 3
      let lead = 4e-9
      let edge = edge + lead
    end
    if r = restarts - 2
      let settled = edge - 3e-9
    end
    let r = r + 1
  end
  let finish = stop + 3*$period + 0.3e-9

  * The restart-code periods differ by about 0.1% at most, a few ps at ff, so the first six periods after
  * the case and its reference restart take a step of a hundredth of a period; at the bench's thirtieth the
  * crossings of every node wandered by up to 5 ps alike.
  let grid = vector(4)*0
  let grid[2] = 1e-9
  if restarts = 3
    let grid = vector(2400)
    let k = 0
    while k < 1200
      let at = grid_first + k*$period/100
      if k >= 600
        let at = grid_last + (k - 600)*$period/100
      end
      let grid[2*k] = at
      let grid[2*k + 1] = 1e-3*(k - 2*floor(k/2))
      let k = k + 1
    end
  end
  alter @vgrid[pwl] = grid

  * words, inverted at the sources: the code, the first half's from first_half, the code again from settled
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let word = vector(10)
    let word[2] = first_half
    let word[4] = first_half + 0.1e-9
    let word[6] = settled
    let word[8] = settled + 0.1e-9
    let word[1] = $vsup*(1 - (floor($coarse/weight) % 2))
    let word[3] = word[1]
    let word[5] = $vsup*(1 - (floor($coarse_first/weight) % 2))
    let word[7] = word[5]
    let word[9] = word[1]
    set source = @vc{$bit}b[pwl]
    alter $source = word
    if $bit < 6
      let word[1] = $vsup*(1 - (floor($fine/weight) % 2))
      let word[3] = word[1]
      let word[5] = $vsup*(1 - (floor($fine_first/weight) % 2))
      let word[7] = word[5]
      let word[9] = word[1]
      set source = @vf{$bit}b[pwl]
      alter $source = word
    end
    let weight = 2*weight
  end

  * ratio bits, inverted at the sources: 24 for the short restart, then the code's own
  let n0_pwl[0] = 0
  let n0_pwl[1] = $vsup
  let n0_pwl[2] = change
  let n0_pwl[3] = $vsup
  let n0_pwl[4] = change + 0.1e-9
  let n0_pwl[5] = $vsup*(1 - (floor($ratio/1) % 2))
  let n1_pwl[0] = 0
  let n1_pwl[1] = $vsup
  let n1_pwl[2] = change
  let n1_pwl[3] = $vsup
  let n1_pwl[4] = change + 0.1e-9
  let n1_pwl[5] = $vsup*(1 - (floor($ratio/2) % 2))
  let n2_pwl[0] = 0
  let n2_pwl[1] = $vsup
  let n2_pwl[2] = change
  let n2_pwl[3] = $vsup
  let n2_pwl[4] = change + 0.1e-9
  let n2_pwl[5] = $vsup*(1 - (floor($ratio/4) % 2))
  let n3_pwl[0] = 0
  let n3_pwl[1] = 0
  let n3_pwl[2] = change
  let n3_pwl[3] = 0
  let n3_pwl[4] = change + 0.1e-9
  let n3_pwl[5] = $vsup*(1 - (floor($ratio/8) % 2))
  let n4_pwl[0] = 0
  let n4_pwl[1] = 0
  let n4_pwl[2] = change
  let n4_pwl[3] = 0
  let n4_pwl[4] = change + 0.1e-9
  let n4_pwl[5] = $vsup*(1 - (floor($ratio/16) % 2))
  alter @vref[pwl] = ref_pwl
  alter @vrunb[pwl] = run_pwl
  alter @vn0b[pwl] = n0_pwl
  alter @vn1b[pwl] = n1_pwl
  alter @vn2b[pwl] = n2_pwl
  alter @vn3b[pwl] = n3_pwl
  alter @vn4b[pwl] = n4_pwl

  * A thirtieth of the ring period, but at most 60 ps: flop output edges take about two steps of
  * 100 ps at a slow code, which puts their crossings 15 ps out.
  let step = $period/30
  if step > 60e-12
    let step = 60e-12
  end
  tran $&step $&finish 0 $&step
  wrdata $datfile v(vdd) v(ref) v(run) v(en) v(p0) v(p1) v(p2) v(p3) v(p4) xdiv.ck v(drv) v(fb) v(ref_m) xps.qa xrm.enm xrm.p0m xrm.ckm v(n0) v(n1) v(n2) v(n3) v(n4) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5)
  echo $name band $band coarse $coarse fine $fine period $period >> phasesync_runs.txt
  destroy all
end
shell sh $ROOT/benches/cpu_min.sh
.endc
.end
