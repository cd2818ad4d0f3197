v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=u}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=y}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=u}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=b}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=u}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MN3 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=s}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {capa.sym} 0 200 0 0 {name=C1 m=1 value=0.1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 170 0 0 {name=l25 lab=u}
C {lab_pin.sym} 0 230 0 0 {name=l26 lab=vss}
T {wire load, estimate} -40 250 0 0 0.2 0.2 {}
C {capa.sym} 200 200 0 0 {name=C2 m=1 value=0.1f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 170 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 200 230 0 0 {name=l28 lab=vss}
T {wire load, estimate} 160 250 0 0 0.2 0.2 {}
C {capa.sym} 400 200 0 0 {name=C3 m=1 value=0.1f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 170 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 400 230 0 0 {name=l30 lab=vss}
T {wire load, estimate} 360 250 0 0 0.2 0.2 {}
T {copy of one dco stage leg (nand2 with its band switches), same sizes; must follow dco_leg} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} 1800 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 1800 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} 1800 -160 0 0 {name=p3 lab=a}
C {ipin.sym} 1800 -140 0 0 {name=p4 lab=b}
C {ipin.sym} 1800 -120 0 0 {name=p5 lab=s}
C {ipin.sym} 1800 -100 0 0 {name=p6 lab=sb}
C {opin.sym} 1800 -80 0 0 {name=p7 lab=y}
