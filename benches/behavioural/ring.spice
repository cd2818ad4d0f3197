* Behavioural ring oscillator, prescaler and divider for the loop settling run

* The ring is a phase integrator: node phase counts ring cycles (1 V a cycle). The period follows the code
* table tau = tmin(band) + coarse*dcoarse(band) + fine*dfine(band), fitted to the dco bench at the corner.
* With en low the ring runs on to the stopped state of the transistor ring (p0 and p4 high, p0 about to fall,
* phase fraction 0.47) and waits there, so a stop always keeps a whole phase. en is read through a steep
* threshold at mid-rail because a transistor enable sits a few tens of mV off the rail, and any slowing from
* that would also let the divider's start node creep.
.subckt beh_dco vdd vss en band0 band1 band2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 p0 p1 p2 p3 p4 phase
+ tmin0=3.79n tmin1=3.05n tmin2=2.46n tmin3=1.98n tmin4=1.60n tmin5=1.29n tmin6=1.04n tmin7=0.84n
+ dcoarse0=10.0p dcoarse1=8.1p dcoarse2=6.5p dcoarse3=5.2p dcoarse4=4.2p dcoarse5=3.4p dcoarse6=2.7p dcoarse7=2.2p
+ dfine0=7.6p dfine1=6.1p dfine2=4.9p dfine3=4.0p dfine4=3.2p dfine5=2.6p dfine6=2.1p dfine7=1.7p
+ sharp=10 phase0=0

* codes
bband bidx vss v='(v(band0) + 2*v(band1) + 4*v(band2))/v(vdd)'
bcoarse cidx vss v='(v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6))/v(vdd)'
bfine fidx vss v='(v(f0) + 2*v(f1) + 4*v(f2) + 8*v(f3) + 16*v(f4) + 32*v(f5))/v(vdd)'
bperiod period vss v='pwl(v(bidx), 0,tmin0, 1,tmin1, 2,tmin2, 3,tmin3, 4,tmin4, 5,tmin5, 6,tmin6, 7,tmin7)
+ + v(cidx)*pwl(v(bidx), 0,dcoarse0, 1,dcoarse1, 2,dcoarse2, 3,dcoarse3, 4,dcoarse4, 5,dcoarse5, 6,dcoarse6, 7,dcoarse7)
+ + v(fidx)*pwl(v(bidx), 0,dfine0, 1,dfine1, 2,dfine2, 3,dfine3, 4,dfine4, 5,dfine5, 6,dfine6, 7,dfine7)'

* phase integrator
bgo go vss v='0.5 + 0.5*tanh(50*(v(en)/v(vdd) - 0.5))'
bpast past vss v='v(phase) - 0.47 - floor(v(phase) - 0.47)'
bhold hold vss v='v(past) < 0.5 ? 1 : max(0, min(1, (1 - v(past))/0.05))'
* The charge starts after the operating point, which the leak sets to phase0.
bcharge vss phase i='time > 0 ? 1e-9/v(period)*(v(go) + (1 - v(go))*v(hold)) : 0'
cphase phase vss 1n
vstart origin vss {phase0}
rleak phase origin 1e12

* ring phases, order after a p0 rise: p1 falls, p2 rises, p3 falls, p4 rises, p0 falls
bp0 p0 vss v='v(vdd)*(0.5 + 0.5*tanh(sharp*sin(2*pi*v(phase))))'
bp1 p1 vss v='v(vdd)*(0.5 - 0.5*tanh(sharp*sin(2*pi*(v(phase) - 0.1))))'
bp2 p2 vss v='v(vdd)*(0.5 + 0.5*tanh(sharp*sin(2*pi*(v(phase) - 0.2))))'
bp3 p3 vss v='v(vdd)*(0.5 - 0.5*tanh(sharp*sin(2*pi*(v(phase) - 0.3))))'
bp4 p4 vss v='v(vdd)*(0.5 + 0.5*tanh(sharp*sin(2*pi*(v(phase) - 0.4))))'
.ends beh_dco

* Prescaler MSB: ring / 4, rising on every fourth p0 rise
.subckt beh_prescale vdd vss phase sdm_clk sharp=10
bsdm sdm_clk vss v='v(vdd)*(0.5 + 0.5*tanh(sharp*sin(2*pi*v(phase)/4)))'
.ends beh_prescale

* Divider by N. Node start samples the ring phase while en is low, so the first fb rise comes N ring cycles
* after the restart, plus latency (in ring cycles) for the stage, tap and output flop of the transistor path.
* As in the transistor divider, fb is held high while the ring is stopped and until N/2 cycles after the
* restart, then high for the first half of every N cycles; the logic drops the strobe of that held level.
* rise is the 10 to 90% edge of the transistor divider's output into the detectors, over N ring cycles of
* about tref.
.subckt beh_divider vdd vss phase en n0 n1 n2 n3 n4 fb latency=0 tref=40n rise=30p
bratio ratio vss v='(v(n0) + 2*v(n1) + 4*v(n2) + 8*v(n3) + 16*v(n4))/v(vdd)'
bgo go vss v='0.5 + 0.5*tanh(50*(v(en)/v(vdd) - 0.5))'
* While en is low, start follows the phase in about 1 ns and fb is held high, so the count back to zero does
* not toggle fb.
btrack vss start i='1e-9*(1 - v(go))*1e9*(v(phase) - v(start))'
cstart start vss 1n
rleak start vss 1e12
bcycles cycles vss v='v(phase) - v(start) - latency'
* The fb edge takes the transistor divider's rise time at the corner, fitted like the period, because the
* detector's decision point moves with the slope of its data. The held level falls on the same slope as the
* square wave. With the ring's own sharpness the edge took over 1 ns, and the detector's threshold then read
* as a phase offset of over 100 ps.
bfb fb vss v='v(vdd)*max(1 - v(go), max(0.5 + 0.5*tanh(0.35*tref/rise*sin(2*pi*v(cycles)/v(ratio))),
+ 0.5 + 0.5*tanh(2*pi*0.35*tref/rise*(0.5 - v(cycles)/v(ratio)))))'
.ends beh_divider
