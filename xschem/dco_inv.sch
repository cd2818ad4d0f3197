v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Code line inverter of the DCO} -160 -260 0 0 0.3 0.3 {}
T {minimum size, drives static code lines only} 40 -150 0 0 0.2 0.2 {}
T {wire to the five stages, estimate} 130 100 0 0 0.2 0.2 {}
N -120 -160 160 -160 {lab=vdd}
N -120 160 160 160 {lab=vss}
N 20 -160 20 -110 {lab=vdd}
N 20 110 20 160 {lab=vss}
N 20 -50 20 50 {lab=y}
N -20 -80 -20 80 {lab=a}
N -100 0 -20 0 {lab=a}
N 20 0 180 0 {lab=y}
N 120 0 120 30 {lab=y}
N 120 90 120 160 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 120 60 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 80 0 1 {name=l2 lab=vss}
C {iopin.sym} -120 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 0 0 0 {name=p3 lab=a}
C {opin.sym} 180 0 0 0 {name=p4 lab=y}
