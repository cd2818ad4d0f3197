v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Window delay unit of the lock detector (tau_buf)} -160 -260 0 0 0.3 0.3 {}
T {minimum L with wide devices, so the fixed wire load is a small share of each node} 40 -200 0 0 0.2 0.2 {}
T {wire load, estimate} 150 100 0 0 0.2 0.2 {}
T {wire load, estimate} 390 100 0 0 0.2 0.2 {}
N -120 -160 400 -160 {lab=vdd}
N -120 160 400 160 {lab=vss}
N 20 -160 20 -110 {lab=vdd}
N 20 110 20 160 {lab=vss}
N 20 -50 20 50 {lab=mid}
N -20 -80 -20 80 {lab=a}
N -100 0 -20 0 {lab=a}
N 20 0 220 0 {lab=mid}
N 140 0 140 30 {lab=mid}
N 140 90 140 160 {lab=vss}
N 260 -160 260 -110 {lab=vdd}
N 260 110 260 160 {lab=vss}
N 260 -50 260 50 {lab=y}
N 220 -80 220 80 {lab=mid}
N 260 0 460 0 {lab=y}
N 380 0 380 30 {lab=y}
N 380 90 380 160 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M1 L=0.15 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M2 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -80 0 0 {name=M3 L=0.15 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 80 0 0 {name=M4 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 140 60 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} 380 60 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 80 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 260 -80 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 260 80 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 180 0 0 0 {name=l5 lab=mid}
C {iopin.sym} -120 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 0 0 0 {name=p3 lab=a}
C {opin.sym} 460 0 0 0 {name=p4 lab=y}
