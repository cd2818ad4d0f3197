v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND2 of the lock detector, a drives the top of the nfet stack} -200 -300 0 0 0.3 0.3 {}
T {pfets: unit width} 40 -190 0 0 0.2 0.2 {}
T {nfets: twice the unit for the two-high stack} 60 180 0 0 0.2 0.2 {}
T {wire load, estimate} 230 60 0 0 0.2 0.2 {}
N -200 -200 260 -200 {lab=vdd}
N -200 220 260 220 {lab=vss}
N 20 -200 20 -130 {lab=vdd}
N 160 -200 160 -130 {lab=vdd}
N 20 -70 20 -30 {lab=y}
N 160 -70 160 -30 {lab=y}
N 20 -30 160 -30 {lab=y}
N 20 -30 20 10 {lab=y}
N 160 -30 300 -30 {lab=y}
N 220 -30 220 0 {lab=y}
N 220 60 220 220 {lab=vss}
N 20 70 20 110 {lab=mid}
N 20 170 20 220 {lab=vss}
N -20 -100 -20 40 {lab=a}
N -160 -20 -20 -20 {lab=a}
N -160 140 -20 140 {lab=b}
N -80 140 -80 -160 {lab=b}
N -80 -160 100 -160 {lab=b}
N 100 -160 100 -100 {lab=b}
N 100 -100 120 -100 {lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -100 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 220 30 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 160 -100 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 40 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 20 90 0 1 {name=l5 lab=mid}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 220 0 1 {name=p2 lab=vss}
C {ipin.sym} -160 -20 0 0 {name=p3 lab=a}
C {ipin.sym} -160 140 0 0 {name=p4 lab=b}
C {opin.sym} 300 -30 0 0 {name=p5 lab=y}
