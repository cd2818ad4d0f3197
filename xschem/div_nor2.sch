v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NOR2 of the divider, input a next to the output} -200 -340 0 0 0.3 0.3 {}
T {pfets: 1.5 times the unit pfet for the two-high stack} 60 -230 0 0 0.2 0.2 {}
T {nfets: unit width} 200 100 0 0 0.2 0.2 {}
N -200 -240 260 -240 {lab=vdd}
N -200 140 260 140 {lab=vss}
N 20 -240 20 -190 {lab=vdd}
N 20 -130 20 -90 {lab=x1}
N 20 -30 20 0 {lab=y}
N 20 0 160 0 {lab=y}
N 20 0 20 30 {lab=y}
N 160 0 160 30 {lab=y}
N 160 0 280 0 {lab=y}
N 20 90 20 140 {lab=vss}
N 160 90 160 140 {lab=vss}
N -20 -60 -20 60 {lab=a}
N -200 0 -20 0 {lab=a}
N -200 -160 -20 -160 {lab=b}
N -100 -160 -100 110 {lab=b}
N -100 110 100 110 {lab=b}
N 100 110 100 60 {lab=b}
N 100 60 120 60 {lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 60 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 160 60 0 1 {name=l4 lab=vss}
C {iopin.sym} -200 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 140 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p3 lab=a}
C {ipin.sym} -200 -160 0 0 {name=p4 lab=b}
C {opin.sym} 280 0 0 0 {name=p5 lab=y}
