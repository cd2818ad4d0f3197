v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unit inverter of the bank latch's code-line drivers and enable buffer} -160 -300 0 0 0.3 0.3 {}
T {unit: minimum nfet, p/n 2 for near-equal edges; a minimum unit keeps the steps of m fine enough
to match the line delays within a few ps} 40 -190 0 0 0.2 0.2 {}
N -120 -160 80 -160 {lab=vdd}
N -120 160 80 160 {lab=vss}
N 20 -160 20 -110 {lab=vdd}
N 20 110 20 160 {lab=vss}
N 20 -50 20 50 {lab=y}
N -20 -80 -20 80 {lab=a}
N -100 0 -20 0 {lab=a}
N 20 0 100 0 {lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 80 0 1 {name=l2 lab=vss}
C {iopin.sym} -120 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 0 0 0 {name=p3 lab=a}
C {opin.sym} 100 0 0 0 {name=p4 lab=y}
