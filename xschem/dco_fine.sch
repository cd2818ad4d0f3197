v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=y}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=f0}
C {ipin.sym} -400 -220 0 0 {name=p4 lab=f1}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=f2}
C {ipin.sym} -400 -180 0 0 {name=p6 lab=f3}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=f4}
T {Switched MOS capacitors, binary weighted by mult. A bit at vdd grounds the} -300 -420 0 0 0.25 0.25 {}
T {channel side, so the gate capacitance loads y and the stage slows down.} -300 -395 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.395 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=y}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {lvt like the coarse bank; one unit is about 0.6 of a coarse unit, 0.12 to 0.2% of the period} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=x0}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=f0}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
T {minimum switch, RC far below a stage delay, low off load} 60 130 0 0 0.25 0.25 {}
C {capa.sym} 120 80 0 0 {name=C1 m=1 value=0.05f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 50 0 0 {name=l9 lab=x0}
C {lab_pin.sym} 120 110 0 0 {name=l10 lab=vss}
T {wire, estimate} 150 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M3 L=0.395 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=y}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 280 150 0 0 {name=l16 lab=f1}
C {lab_pin.sym} 320 180 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 320 150 0 0 {name=l18 lab=vss}
C {capa.sym} 420 80 0 0 {name=C2 m=1 value=0.1f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 50 0 0 {name=l19 lab=x1}
C {lab_pin.sym} 420 110 0 0 {name=l20 lab=vss}
T {wire, estimate} 450 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M5 L=0.395 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=x2}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=y}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=x2}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l25 lab=x2}
C {lab_pin.sym} 580 150 0 0 {name=l26 lab=f2}
C {lab_pin.sym} 620 180 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l28 lab=vss}
C {capa.sym} 720 80 0 0 {name=C3 m=1 value=0.2f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 50 0 0 {name=l29 lab=x2}
C {lab_pin.sym} 720 110 0 0 {name=l30 lab=vss}
T {wire, estimate} 750 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M7 L=0.395 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l31 lab=x3}
C {lab_pin.sym} 880 0 0 0 {name=l32 lab=y}
C {lab_pin.sym} 920 30 0 0 {name=l33 lab=x3}
C {lab_pin.sym} 920 0 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l35 lab=x3}
C {lab_pin.sym} 880 150 0 0 {name=l36 lab=f3}
C {lab_pin.sym} 920 180 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 920 150 0 0 {name=l38 lab=vss}
C {capa.sym} 1020 80 0 0 {name=C4 m=1 value=0.4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1020 50 0 0 {name=l39 lab=x3}
C {lab_pin.sym} 1020 110 0 0 {name=l40 lab=vss}
T {wire, estimate} 1050 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M9 L=0.395 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l41 lab=x4}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=y}
C {lab_pin.sym} 1220 30 0 0 {name=l43 lab=x4}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l45 lab=x4}
C {lab_pin.sym} 1180 150 0 0 {name=l46 lab=f4}
C {lab_pin.sym} 1220 180 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 150 0 0 {name=l48 lab=vss}
C {capa.sym} 1320 80 0 0 {name=C5 m=1 value=0.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 50 0 0 {name=l49 lab=x4}
C {lab_pin.sym} 1320 110 0 0 {name=l50 lab=vss}
T {wire, estimate} 1350 70 0 0 0.25 0.25 {}
