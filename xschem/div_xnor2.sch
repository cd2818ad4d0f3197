v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {XNOR2 of the divider, an OAI21 over a NAND2: y = !((a + b) nd), nd = !(a b)} -200 -440 0 0 0.3 0.3 {}
T {NAND2: twice the unit nfet for the two-high stack, pfets unit} -200 240 0 0 0.2 0.2 {}
T {OAI21: series pfets 1.26, the single nd pfet half that; nfets twice the unit} 400 240 0 0 0.2 0.2 {}
N 20 -170 20 -190 {lab=vdd}
N 260 -170 260 -190 {lab=vdd}
N 20 -110 20 -10 {lab=nd}
N 260 -110 260 -60 {lab=nd}
N 20 -60 260 -60 {lab=nd}
N 20 50 20 90 {lab=x1}
N 20 150 20 170 {lab=vss}
N -20 -140 -50 -140 {lab=a}
N 220 -140 190 -140 {lab=b}
N -20 20 -50 20 {lab=a}
N -20 120 -50 120 {lab=b}
N 260 -60 380 -60 {lab=nd}
N 380 -60 380 20 {lab=nd}
N 380 20 420 20 {lab=nd}
N 460 -270 460 -290 {lab=vdd}
N 460 -210 460 -170 {lab=x2}
N 700 -170 700 -190 {lab=vdd}
N 460 -110 460 -10 {lab=y}
N 700 -110 700 -60 {lab=y}
N 460 -60 700 -60 {lab=y}
N 700 -60 820 -60 {lab=y}
N 460 50 460 110 {lab=x3}
N 460 80 700 80 {lab=x3}
N 700 80 700 110 {lab=x3}
N 460 170 460 190 {lab=vss}
N 700 170 700 190 {lab=vss}
N 420 -240 390 -240 {lab=a}
N 420 -140 390 -140 {lab=b}
N 660 -140 630 -140 {lab=nd}
N 420 140 390 140 {lab=a}
N 660 140 630 140 {lab=b}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -140 0 0 {name=MP1 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 240 -140 0 0 {name=MP2 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 20 0 0 {name=MN1 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 120 0 0 {name=MN2 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 440 -240 0 0 {name=MP3 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 440 -140 0 0 {name=MP4 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 680 -140 0 0 {name=MP5 L=0.15 W=0.63 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 440 20 0 0 {name=MN3 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 440 140 0 0 {name=MN4 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 680 140 0 0 {name=MN5 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 260 -190 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -50 -140 0 0 {name=l4 lab=a}
C {lab_pin.sym} 190 -140 0 0 {name=l5 lab=b}
C {lab_pin.sym} -50 20 0 0 {name=l6 lab=a}
C {lab_pin.sym} -50 120 0 0 {name=l7 lab=b}
C {lab_pin.sym} 460 -290 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 700 -190 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 460 190 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 700 190 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 390 -240 0 0 {name=l12 lab=a}
C {lab_pin.sym} 390 -140 0 0 {name=l13 lab=b}
C {lab_pin.sym} 630 -140 0 0 {name=l14 lab=nd}
C {lab_pin.sym} 390 140 0 0 {name=l15 lab=a}
C {lab_pin.sym} 630 140 0 0 {name=l16 lab=b}
C {lab_wire.sym} 140 -60 0 0 {name=l17 lab=nd}
C {iopin.sym} -200 -380 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -350 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=a}
C {ipin.sym} -200 -290 0 0 {name=p4 lab=b}
C {opin.sym} 820 -60 0 0 {name=p5 lab=y}
