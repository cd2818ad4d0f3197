v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dm}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=d}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=dm}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=d}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=dm}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=q}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l13 lab=dm}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 740 -30 0 0 {name=l15 lab=q}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=dm}
C {lab_pin.sym} 980 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=a}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=s1}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=a}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=dm}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 260 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 290 0 0 {name=l29 lab=b}
C {lab_pin.sym} 220 260 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 260 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 260 260 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 260 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l33 lab=b}
C {lab_pin.sym} 460 260 0 0 {name=l34 lab=a}
C {lab_pin.sym} 500 290 0 0 {name=l35 lab=s2}
C {lab_pin.sym} 500 260 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l37 lab=s2}
C {lab_pin.sym} 700 260 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 740 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 740 260 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 940 260 0 0 {name=l42 lab=b}
C {lab_pin.sym} 980 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 980 260 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 1180 260 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1220 290 0 0 {name=l47 lab=s3}
C {lab_pin.sym} 1220 260 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=s3}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=b}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 520 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 550 0 0 {name=l53 lab=q}
C {lab_pin.sym} 220 520 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 260 490 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 260 520 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 520 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 490 0 0 {name=l57 lab=q}
C {lab_pin.sym} 460 520 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 500 550 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 500 520 0 0 {name=l60 lab=vss}
C {capa.sym} 0 880 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 850 0 0 {name=l61 lab=dm}
C {lab_pin.sym} 0 910 0 0 {name=l62 lab=vss}
C {capa.sym} 240 880 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 850 0 0 {name=l63 lab=a}
C {lab_pin.sym} 240 910 0 0 {name=l64 lab=vss}
C {capa.sym} 480 880 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 850 0 0 {name=l65 lab=b}
C {lab_pin.sym} 480 910 0 0 {name=l66 lab=vss}
C {capa.sym} 720 880 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 850 0 0 {name=l67 lab=qb}
C {lab_pin.sym} 720 910 0 0 {name=l68 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 60 0 0 {name=p4 lab=en}
C {ipin.sym} -400 80 0 0 {name=p5 lab=enb}
C {ipin.sym} -400 100 0 0 {name=p6 lab=d}
C {opin.sym} -400 120 0 0 {name=p7 lab=q}
T {TSPC D flop with load enable} -400 -300 0 0 0.3 0.3 {}
T {en low recirculates q, so the value is refreshed on every clock} -400 -340 0 0 0.3 0.3 {}
