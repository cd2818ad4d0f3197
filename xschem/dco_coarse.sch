v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=y}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=c0}
C {ipin.sym} -400 -220 0 0 {name=p4 lab=c1}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=c2}
C {ipin.sym} -400 -180 0 0 {name=p6 lab=c3}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=c4}
C {ipin.sym} -400 -140 0 0 {name=p8 lab=c5}
C {ipin.sym} -400 -120 0 0 {name=p9 lab=c6}
T {Switched MOS capacitors, binary weighted by mult. A bit at vdd grounds the} -300 -420 0 0 0.25 0.25 {}
T {channel side, so the gate capacitance loads y and the stage slows down.} -300 -395 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.375 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=y}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {lvt, so that less of the swing sits below threshold at ss and cold; one unit is 0.3% of the band 0 period} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=x0}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=c0}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
T {minimum switch, RC far below a stage delay, low off load} 60 130 0 0 0.25 0.25 {}
C {capa.sym} 120 80 0 0 {name=C1 m=1 value=0.05f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 50 0 0 {name=l9 lab=x0}
C {lab_pin.sym} 120 110 0 0 {name=l10 lab=vss}
T {wire, estimate} 150 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M3 L=0.375 W=0.84 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=y}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 280 150 0 0 {name=l16 lab=c1}
C {lab_pin.sym} 320 180 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 320 150 0 0 {name=l18 lab=vss}
C {capa.sym} 420 80 0 0 {name=C2 m=1 value=0.1f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 50 0 0 {name=l19 lab=x1}
C {lab_pin.sym} 420 110 0 0 {name=l20 lab=vss}
T {wire, estimate} 450 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M5 L=0.375 W=0.84 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=x2}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=y}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=x2}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l25 lab=x2}
C {lab_pin.sym} 580 150 0 0 {name=l26 lab=c2}
C {lab_pin.sym} 620 180 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l28 lab=vss}
C {capa.sym} 720 80 0 0 {name=C3 m=1 value=0.2f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 50 0 0 {name=l29 lab=x2}
C {lab_pin.sym} 720 110 0 0 {name=l30 lab=vss}
T {wire, estimate} 750 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M7 L=0.375 W=0.84 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l31 lab=x3}
C {lab_pin.sym} 880 0 0 0 {name=l32 lab=y}
C {lab_pin.sym} 920 30 0 0 {name=l33 lab=x3}
C {lab_pin.sym} 920 0 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l35 lab=x3}
C {lab_pin.sym} 880 150 0 0 {name=l36 lab=c3}
C {lab_pin.sym} 920 180 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 920 150 0 0 {name=l38 lab=vss}
C {capa.sym} 1020 80 0 0 {name=C4 m=1 value=0.4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1020 50 0 0 {name=l39 lab=x3}
C {lab_pin.sym} 1020 110 0 0 {name=l40 lab=vss}
T {wire, estimate} 1050 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M9 L=0.375 W=0.84 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l41 lab=x4}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=y}
C {lab_pin.sym} 1220 30 0 0 {name=l43 lab=x4}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l45 lab=x4}
C {lab_pin.sym} 1180 150 0 0 {name=l46 lab=c4}
C {lab_pin.sym} 1220 180 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 150 0 0 {name=l48 lab=vss}
C {capa.sym} 1320 80 0 0 {name=C5 m=1 value=0.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 50 0 0 {name=l49 lab=x4}
C {lab_pin.sym} 1320 110 0 0 {name=l50 lab=vss}
T {wire, estimate} 1350 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M11 L=0.375 W=0.84 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l51 lab=x5}
C {lab_pin.sym} 1480 0 0 0 {name=l52 lab=y}
C {lab_pin.sym} 1520 30 0 0 {name=l53 lab=x5}
C {lab_pin.sym} 1520 0 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l55 lab=x5}
C {lab_pin.sym} 1480 150 0 0 {name=l56 lab=c5}
C {lab_pin.sym} 1520 180 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1520 150 0 0 {name=l58 lab=vss}
C {capa.sym} 1620 80 0 0 {name=C6 m=1 value=1.6f footprint=1206 device="wire load"}
C {lab_pin.sym} 1620 50 0 0 {name=l59 lab=x5}
C {lab_pin.sym} 1620 110 0 0 {name=l60 lab=vss}
T {wire, estimate} 1650 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M13 L=0.375 W=0.84 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l61 lab=x6}
C {lab_pin.sym} 1780 0 0 0 {name=l62 lab=y}
C {lab_pin.sym} 1820 30 0 0 {name=l63 lab=x6}
C {lab_pin.sym} 1820 0 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 0 {name=l65 lab=x6}
C {lab_pin.sym} 1780 150 0 0 {name=l66 lab=c6}
C {lab_pin.sym} 1820 180 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1820 150 0 0 {name=l68 lab=vss}
C {capa.sym} 1920 80 0 0 {name=C7 m=1 value=3.2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1920 50 0 0 {name=l69 lab=x6}
C {lab_pin.sym} 1920 110 0 0 {name=l70 lab=vss}
T {wire, estimate} 1950 70 0 0 0.25 0.25 {}
