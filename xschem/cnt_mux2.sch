v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission-gate mux of the counter, y = b when s is high} -200 -280 0 0 0.3 0.3 {}
T {nfets minimum, pfets twice as wide for a near-equal on resistance} 60 -220 0 0 0.2 0.2 {}
N -200 -60 -30 -60 {lab=a}
N -30 -80 -30 -40 {lab=a}
N 30 -80 30 -40 {lab=y}
N 30 -60 120 -60 {lab=y}
N -200 170 -30 170 {lab=b}
N -30 160 -30 180 {lab=b}
N 30 160 30 180 {lab=y}
N 30 170 120 170 {lab=y}
N 120 -60 120 170 {lab=y}
N 120 50 220 50 {lab=y}
N -200 -160 0 -160 {lab=s}
N 0 -160 0 -120 {lab=s}
N 0 220 0 280 {lab=s}
N -200 60 0 60 {lab=sb}
N 0 0 0 120 {lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 3 1 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 1 1 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 3 1 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 1 1 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -40 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 0 160 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 0 180 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 0 280 0 0 {name=l5 lab=s}
C {iopin.sym} -200 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -210 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=s}
C {ipin.sym} -200 60 0 0 {name=p4 lab=sb}
C {ipin.sym} -200 -60 0 0 {name=p5 lab=a}
C {ipin.sym} -200 170 0 0 {name=p6 lab=b}
C {opin.sym} 220 50 0 0 {name=p7 lab=y}
