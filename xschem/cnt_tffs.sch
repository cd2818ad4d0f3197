v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=m1}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=qb}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l13 lab=m1}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 740 -30 0 0 {name=l15 lab=qb}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l17 lab=m2}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=m1}
C {lab_pin.sym} 980 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=m2}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=m1}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=m3}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=m2}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 260 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 230 0 0 {name=l29 lab=m3}
C {lab_pin.sym} 220 260 0 0 {name=l30 lab=m2}
C {lab_pin.sym} 260 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 260 260 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 260 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l33 lab=m1}
C {lab_pin.sym} 460 260 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 500 290 0 0 {name=l35 lab=m3}
C {lab_pin.sym} 500 260 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l37 lab=m1}
C {lab_pin.sym} 700 260 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} 740 230 0 0 {name=l39 lab=m3}
C {lab_pin.sym} 740 260 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l41 lab=s1}
C {lab_pin.sym} 940 260 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 980 290 0 0 {name=l43 lab=m2}
C {lab_pin.sym} 980 260 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l45 lab=s1}
C {lab_pin.sym} 1180 260 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 1220 230 0 0 {name=l47 lab=m2}
C {lab_pin.sym} 1220 260 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M13 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=q}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=s1}
C {lab_pin.sym} 20 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 520 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 490 0 0 {name=l53 lab=q}
C {lab_pin.sym} 220 520 0 0 {name=l54 lab=s1}
C {lab_pin.sym} 260 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 260 520 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 520 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 550 0 0 {name=l57 lab=s3}
C {lab_pin.sym} 460 520 0 0 {name=l58 lab=q}
C {lab_pin.sym} 500 490 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 500 520 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l61 lab=s3}
C {lab_pin.sym} 700 520 0 0 {name=l62 lab=q}
C {lab_pin.sym} 740 550 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 740 520 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l65 lab=s1}
C {lab_pin.sym} 940 520 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 980 550 0 0 {name=l67 lab=s3}
C {lab_pin.sym} 980 520 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 550 0 0 {name=l69 lab=s1}
C {lab_pin.sym} 1180 520 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 1220 490 0 0 {name=l71 lab=s3}
C {lab_pin.sym} 1220 520 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l73 lab=qb}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=q}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 780 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 750 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 220 780 0 0 {name=l78 lab=q}
C {lab_pin.sym} 260 810 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 260 780 0 0 {name=l80 lab=vss}
C {capa.sym} 0 1140 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1110 0 0 {name=l81 lab=m1}
C {lab_pin.sym} 0 1170 0 0 {name=l82 lab=vss}
C {capa.sym} 240 1140 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 1110 0 0 {name=l83 lab=s1}
C {lab_pin.sym} 240 1170 0 0 {name=l84 lab=vss}
C {capa.sym} 480 1140 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1110 0 0 {name=l85 lab=clkb}
C {lab_pin.sym} 480 1170 0 0 {name=l86 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=clk}
C {opin.sym} -400 60 0 0 {name=p4 lab=q}
C {opin.sym} -400 80 0 0 {name=p5 lab=qb}
T {Static master-slave toggle flop, rising edge} -400 -300 0 0 0.3 0.3 {}
T {Used where a ripple stage holds its state for hundreds of ns, which the TSPC nodes do not survive at 125 C} -400 -340 0 0 0.3 0.3 {}
