v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AOI22 of the divider, y = !(a b + c d)} -200 -440 0 0 0.3 0.3 {}
T {pfets: 1.5 times the unit pfet for the two-high stack} 420 -200 0 0 0.2 0.2 {}
T {nfets: twice the unit for the two-high stacks} 420 60 0 0 0.2 0.2 {}
N 20 -290 20 -310 {lab=vdd}
N 260 -290 260 -310 {lab=vdd}
N 20 -230 20 -170 {lab=x1}
N 260 -230 260 -170 {lab=x1}
N 20 -200 260 -200 {lab=x1}
N 20 -110 20 -30 {lab=y}
N 260 -110 260 -60 {lab=y}
N 260 -60 260 -30 {lab=y}
N 20 -60 400 -60 {lab=y}
N 20 30 20 70 {lab=x2}
N 20 130 20 150 {lab=vss}
N 260 30 260 70 {lab=x3}
N 260 130 260 150 {lab=vss}
N -20 -260 -50 -260 {lab=a}
N 220 -260 190 -260 {lab=b}
N -20 -140 -50 -140 {lab=c}
N 220 -140 190 -140 {lab=d}
N -20 0 -50 0 {lab=a}
N -20 100 -50 100 {lab=b}
N 220 0 190 0 {lab=c}
N 220 100 190 100 {lab=d}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -260 0 0 {name=MP1 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 240 -260 0 0 {name=MP2 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -140 0 0 {name=MP3 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 240 -140 0 0 {name=MP4 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 100 0 0 {name=MN2 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 0 0 0 {name=MN3 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 100 0 0 {name=MN4 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 260 -310 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 260 150 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -50 -260 0 0 {name=l5 lab=a}
C {lab_pin.sym} 190 -260 0 0 {name=l6 lab=b}
C {lab_pin.sym} -50 -140 0 0 {name=l7 lab=c}
C {lab_pin.sym} 190 -140 0 0 {name=l8 lab=d}
C {lab_pin.sym} -50 0 0 0 {name=l9 lab=a}
C {lab_pin.sym} -50 100 0 0 {name=l10 lab=b}
C {lab_pin.sym} 190 0 0 0 {name=l11 lab=c}
C {lab_pin.sym} 190 100 0 0 {name=l12 lab=d}
C {iopin.sym} -200 -380 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -350 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -300 0 0 {name=p3 lab=a}
C {ipin.sym} -200 -270 0 0 {name=p4 lab=b}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=c}
C {ipin.sym} -200 -210 0 0 {name=p6 lab=d}
C {opin.sym} 400 -60 0 0 {name=p7 lab=y}
