v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=s1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l13 lab=b}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 740 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=b}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 980 30 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=qb}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=b}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 260 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 230 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 220 260 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 260 290 0 0 {name=l31 lab=s3}
C {lab_pin.sym} 260 260 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 260 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l33 lab=s3}
C {lab_pin.sym} 460 260 0 0 {name=l34 lab=b}
C {lab_pin.sym} 500 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 500 260 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=M10 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l37 lab=q}
C {lab_pin.sym} 700 260 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 740 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 740 260 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l41 lab=q}
C {lab_pin.sym} 940 260 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 980 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l44 lab=vss}
C {capa.sym} 0 620 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 590 0 0 {name=l45 lab=a}
C {lab_pin.sym} 0 650 0 0 {name=l46 lab=vss}
C {capa.sym} 240 620 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 590 0 0 {name=l47 lab=b}
C {lab_pin.sym} 240 650 0 0 {name=l48 lab=vss}
C {capa.sym} 480 620 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 590 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 480 650 0 0 {name=l50 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 60 0 0 {name=p4 lab=d}
C {opin.sym} -400 80 0 0 {name=p5 lab=q}
C {opin.sym} -400 100 0 0 {name=p6 lab=qb}
T {TSPC D flop, rising edge} -400 -300 0 0 0.3 0.3 {}
T {qb is the dynamic third stage, refreshed by every clock} -400 -340 0 0 0.3 0.3 {}
