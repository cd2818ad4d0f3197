v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=x2}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=db}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=sb}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=rb}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=rb}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=sb}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=sb}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=rb}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=rb}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=sb}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=sb}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M9 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=rb}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l37 lab=x1}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 220 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l41 lab=x2}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 420 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=x1}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=x2}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M13 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l49 lab=q}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=sb}
C {lab_pin.sym} 820 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M14 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l53 lab=q}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 1020 170 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M15 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=sb}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=nq}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M16 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=nq}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M17 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=qb}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=rb}
C {lab_pin.sym} 20 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M18 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=q}
C {lab_pin.sym} 220 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M19 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=rb}
C {lab_pin.sym} 420 430 0 0 {name=l75 lab=nqb}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M20 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l77 lab=nqb}
C {lab_pin.sym} 580 400 0 0 {name=l78 lab=q}
C {lab_pin.sym} 620 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M21 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l81 lab=early}
C {lab_pin.sym} 780 400 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 820 370 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M22 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l85 lab=early}
C {lab_pin.sym} 980 400 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 1020 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M23 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l89 lab=spare}
C {lab_pin.sym} 1180 400 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1220 370 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M24 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l93 lab=spare}
C {lab_pin.sym} 1380 400 0 0 {name=l94 lab=q}
C {lab_pin.sym} 1420 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l96 lab=vss}
C {capa.sym} 0 800 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 770 0 0 {name=l97 lab=sb}
C {lab_pin.sym} 0 830 0 0 {name=l98 lab=vss}
C {capa.sym} 200 800 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 770 0 0 {name=l99 lab=rb}
C {lab_pin.sym} 200 830 0 0 {name=l100 lab=vss}
C {capa.sym} 400 800 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 770 0 0 {name=l101 lab=q}
C {lab_pin.sym} 400 830 0 0 {name=l102 lab=vss}
C {capa.sym} 600 800 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 770 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 600 830 0 0 {name=l104 lab=vss}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 40 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 60 0 0 {name=p4 lab=d}
C {ipin.sym} -300 80 0 0 {name=p5 lab=db}
C {opin.sym} -300 100 0 0 {name=p6 lab=early}
T {sense-amplifier flop, set when d is above db at the rising clk} -300 -200 0 0 0.3 0.3 {}
T {x1-x2 nfet keeps a path to ground so that a late data change cannot undo a decision} -300 -240 0 0 0.3 0.3 {}
T {spare inverter on q matches the load of the early inverter on qb} -300 -280 0 0 0.3 0.3 {}
