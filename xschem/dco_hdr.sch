v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply header of a DCO, with its gate inverter} -360 -260 0 0 0.3 0.3 {}
T {M3, M4: gate inverter, W 3 / 1.5: the header gate falls in about 8 ns at ss, so vddr settles within 0.05% about 9 ns} -360 220 0 0 0.2 0.2 {}
T {after en rises, while the inrush into the decoupling stays near 20 mA at ss (a minimum inverter took 30 ns)} -360 250 0 0 0.2 0.2 {}
T {header gate wire across 1,600 um, estimate} -160 100 0 0 0.2 0.2 {}
T {about 10 mV drop at 3.2 mA (band 7, code 0), so replica ratios barely drift} 40 -150 0 0 0.2 0.2 {}
T {decoupling, about 17 pF, holds the rail through the ring current pulses} 100 190 0 0 0.2 0.2 {}
T {replica supply rail, estimate} 310 100 0 0 0.2 0.2 {}
N -120 -160 340 -160 {lab=vdd}
N -120 160 340 160 {lab=vss}
N 20 -160 20 -110 {lab=vdd}
N -100 -80 -20 -80 {lab=enb}
N -360 -160 -120 -160 {lab=vdd}
N -360 160 -120 160 {lab=vss}
N -220 -160 -220 -110 {lab=vdd}
N -220 110 -220 160 {lab=vss}
N -220 -50 -220 0 {lab=enb}
N -220 0 -220 50 {lab=enb}
N -260 -80 -260 0 {lab=en}
N -260 0 -260 80 {lab=en}
N -340 0 -260 0 {lab=en}
N -220 0 -140 0 {lab=enb}
N -140 0 -100 0 {lab=enb}
N -100 0 -100 -80 {lab=enb}
N 20 -50 20 0 {lab=vddr}
N 20 0 380 0 {lab=vddr}
N 140 0 140 80 {lab=vddr}
N 180 110 180 160 {lab=vss}
N 180 50 220 50 {lab=vss}
N 220 50 220 160 {lab=vss}
N 300 0 300 30 {lab=vddr}
N 300 90 300 160 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M1 L=0.15 W=5 nf=1 mult=320 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 80 0 0 {name=M2 L=10 W=5 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 300 60 0 0 {name=C1 m=1 value=20f footprint=1206 device="wire load"}
C {sky130_fd_pr/pfet_01v8.sym} -240 -80 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 80 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} -140 30 0 0 {name=C2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} -220 -80 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -220 80 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -140 60 0 1 {name=l5 lab=vss}
C {lab_wire.sym} -180 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 80 0 1 {name=l2 lab=vss}
C {iopin.sym} -120 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -340 0 0 0 {name=p3 lab=en}
C {opin.sym} 380 0 0 0 {name=p4 lab=vddr}
