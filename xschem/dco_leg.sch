v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=a}
C {ipin.sym} -400 -220 0 0 {name=p4 lab=b}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=s}
C {ipin.sym} -400 -180 0 0 {name=p6 lab=sb}
C {opin.sym} -400 -160 0 0 {name=p7 lab=y}
T {NAND2 drive leg with its band switch on the rail side, so that the output} -300 -420 0 0 0.25 0.25 {}
T {sees the same junctions whether the leg is on or off} -300 -395 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=u}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=sb}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {band switch, on the rail side} 60 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 0 {name=l5 lab=y}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -110 0 0 {name=l7 lab=u}
C {lab_pin.sym} 20 -80 0 0 {name=l8 lab=vdd}
T {minimum L: at 0.3 the top band fell to 550 MHz} 60 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=M3 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -50 0 0 {name=l9 lab=y}
C {lab_pin.sym} 180 -80 0 0 {name=l10 lab=b}
C {lab_pin.sym} 220 -110 0 0 {name=l11 lab=u}
C {lab_pin.sym} 220 -80 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=M4 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l13 lab=y}
C {lab_pin.sym} -20 80 0 0 {name=l14 lab=a}
C {lab_pin.sym} 20 110 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 20 80 0 0 {name=l16 lab=vss}
T {lvt, minimum L: three in series still reach 665 MHz at ss} 60 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M5 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=b}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=M6 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l21 lab=n2}
C {lab_pin.sym} -20 320 0 0 {name=l22 lab=s}
C {lab_pin.sym} 20 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l24 lab=vss}
T {band switch} 60 300 0 0 0.25 0.25 {}
C {capa.sym} 400 -200 0 0 {name=C1 m=1 value=0.1f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 -230 0 0 {name=l25 lab=u}
C {lab_pin.sym} 400 -170 0 0 {name=l26 lab=vss}
T {stack node, estimate} 430 -210 0 0 0.25 0.25 {}
C {capa.sym} 400 100 0 0 {name=C2 m=1 value=0.1f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 70 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 400 130 0 0 {name=l28 lab=vss}
T {stack node, estimate} 430 90 0 0 0.25 0.25 {}
C {capa.sym} 400 250 0 0 {name=C3 m=1 value=0.1f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 220 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 400 280 0 0 {name=l30 lab=vss}
T {stack node, estimate} 430 240 0 0 0.25 0.25 {}
