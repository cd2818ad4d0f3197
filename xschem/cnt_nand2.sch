v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=y}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=a}
C {ipin.sym} -400 60 0 0 {name=p4 lab=b}
C {opin.sym} -400 80 0 0 {name=p5 lab=y}
T {NAND2, input a next to the output} -400 -300 0 0 0.3 0.3 {}
