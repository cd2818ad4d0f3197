v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {XOR2 of the divider, an AOI21 over a NOR2: y = !(a b + nr), nr = !(a + b)} -200 -400 0 0 0.3 0.3 {}
T {NOR2: pfets 1.5 times the unit pfet for the two-high stack, nfets unit} -200 220 0 0 0.2 0.2 {}
T {AOI21: pfets 1.26 for two in series, a-b nfet stack at twice the unit, the single nr nfet at the unit} 400 220 0 0 0.2 0.2 {}
N 20 -230 20 -250 {lab=vdd}
N 20 -170 20 -130 {lab=x1}
N 20 -70 20 -10 {lab=nr}
N 20 -40 260 -40 {lab=nr}
N 260 -40 260 -10 {lab=nr}
N 20 50 20 70 {lab=vss}
N 260 50 260 70 {lab=vss}
N -20 -200 -50 -200 {lab=b}
N -20 -100 -50 -100 {lab=a}
N -20 20 -50 20 {lab=a}
N 220 20 190 20 {lab=b}
N 260 -40 360 -40 {lab=nr}
N 360 -40 360 -100 {lab=nr}
N 360 -100 420 -100 {lab=nr}
N 460 -230 460 -250 {lab=vdd}
N 700 -230 700 -250 {lab=vdd}
N 460 -170 460 -130 {lab=x2}
N 700 -170 700 -150 {lab=x2}
N 460 -150 700 -150 {lab=x2}
N 460 -70 460 -10 {lab=y}
N 460 -40 700 -40 {lab=y}
N 700 -40 700 -10 {lab=y}
N 700 -40 820 -40 {lab=y}
N 460 50 460 90 {lab=x3}
N 460 150 460 170 {lab=vss}
N 700 50 700 70 {lab=vss}
N 420 -200 390 -200 {lab=a}
N 660 -200 630 -200 {lab=b}
N 420 20 390 20 {lab=a}
N 420 120 390 120 {lab=b}
N 660 20 630 20 {lab=nr}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -100 0 0 {name=MP2 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 20 0 0 {name=MN1 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 20 0 0 {name=MN2 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 440 -200 0 0 {name=MP3 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 680 -200 0 0 {name=MP4 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 440 -100 0 0 {name=MP5 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 440 20 0 0 {name=MN3 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 440 120 0 0 {name=MN4 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 680 20 0 0 {name=MN5 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 260 70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -50 -200 0 0 {name=l4 lab=b}
C {lab_pin.sym} -50 -100 0 0 {name=l5 lab=a}
C {lab_pin.sym} -50 20 0 0 {name=l6 lab=a}
C {lab_pin.sym} 190 20 0 0 {name=l7 lab=b}
C {lab_pin.sym} 460 -250 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 700 -250 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 460 170 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 700 70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 390 -200 0 0 {name=l12 lab=a}
C {lab_pin.sym} 630 -200 0 0 {name=l13 lab=b}
C {lab_pin.sym} 390 20 0 0 {name=l14 lab=a}
C {lab_pin.sym} 390 120 0 0 {name=l15 lab=b}
C {lab_pin.sym} 630 20 0 0 {name=l16 lab=nr}
C {lab_wire.sym} 140 -40 0 0 {name=l17 lab=nr}
C {iopin.sym} -200 -340 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -310 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=a}
C {ipin.sym} -200 -250 0 0 {name=p4 lab=b}
C {opin.sym} 820 -40 0 0 {name=p5 lab=y}
