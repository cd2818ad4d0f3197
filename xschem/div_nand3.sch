v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND3 of the divider, input a next to the output} -240 -320 0 0 0.3 0.3 {}
T {pfets: unit width} 320 -140 0 0 0.2 0.2 {}
T {nfets: three times the unit for the three-high stack} 60 280 0 0 0.2 0.2 {}
N -240 -220 340 -220 {lab=vdd}
N -240 320 340 320 {lab=vss}
N 20 -220 20 -130 {lab=vdd}
N 160 -220 160 -130 {lab=vdd}
N 300 -220 300 -130 {lab=vdd}
N 20 -70 20 -30 {lab=y}
N 160 -70 160 -30 {lab=y}
N 300 -70 300 -30 {lab=y}
N 20 -30 300 -30 {lab=y}
N 20 -30 20 10 {lab=y}
N 300 -30 400 -30 {lab=y}
N 20 70 20 110 {lab=x1}
N 20 170 20 210 {lab=x2}
N 20 270 20 320 {lab=vss}
N -20 -100 -20 40 {lab=a}
N -200 -20 -20 -20 {lab=a}
N -200 140 -20 140 {lab=b}
N -80 140 -80 -160 {lab=b}
N -80 -160 100 -160 {lab=b}
N 100 -160 100 -100 {lab=b}
N 100 -100 120 -100 {lab=b}
N -200 240 -20 240 {lab=c}
N -120 240 -120 -180 {lab=c}
N -120 -180 240 -180 {lab=c}
N 240 -180 240 -100 {lab=c}
N 240 -100 260 -100 {lab=c}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -100 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 -100 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MN1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN3 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 160 -100 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 300 -100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 40 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l6 lab=vss}
C {iopin.sym} -240 -220 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 320 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=a}
C {ipin.sym} -200 140 0 0 {name=p4 lab=b}
C {ipin.sym} -200 240 0 0 {name=p5 lab=c}
C {opin.sym} 400 -30 0 0 {name=p6 lab=y}
