v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=x1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=p2d}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=p1}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=p1}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=p1}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=p2d}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=x2}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=p1d}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP5 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=p2}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 lab=x2}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=p2}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=p2}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=p1d}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l41 lab=p1b}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=p1}
C {lab_pin.sym} 420 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=p1b}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=p1}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l49 lab=p1d}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=p1b}
C {lab_pin.sym} 820 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=p1d}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=p1b}
C {lab_pin.sym} 1020 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MP8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l57 lab=p2b}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=p2}
C {lab_pin.sym} 1220 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=p2b}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=p2}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=p2d}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=p2b}
C {lab_pin.sym} 20 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l69 lab=p2d}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=p2b}
C {lab_pin.sym} 220 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP10 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l73 lab=em}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=p1b}
C {lab_pin.sym} 420 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MP11 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l77 lab=em}
C {lab_pin.sym} 580 400 0 0 {name=l78 lab=run}
C {lab_pin.sym} 620 370 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN10 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l81 lab=em}
C {lab_pin.sym} 780 400 0 0 {name=l82 lab=p1b}
C {lab_pin.sym} 820 430 0 0 {name=l83 lab=x3}
C {lab_pin.sym} 820 400 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MN11 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l85 lab=x3}
C {lab_pin.sym} 980 400 0 0 {name=l86 lab=run}
C {lab_pin.sym} 1020 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP12 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l89 lab=emb}
C {lab_pin.sym} 1180 400 0 0 {name=l90 lab=em}
C {lab_pin.sym} 1220 370 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MN12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l93 lab=emb}
C {lab_pin.sym} 1380 400 0 0 {name=l94 lab=em}
C {lab_pin.sym} 1420 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP13 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=es}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=p2b}
C {lab_pin.sym} 20 570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MP14 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l101 lab=es}
C {lab_pin.sym} 180 600 0 0 {name=l102 lab=run}
C {lab_pin.sym} 220 570 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN13 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l105 lab=es}
C {lab_pin.sym} 380 600 0 0 {name=l106 lab=p2b}
C {lab_pin.sym} 420 630 0 0 {name=l107 lab=x4}
C {lab_pin.sym} 420 600 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN14 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l109 lab=x4}
C {lab_pin.sym} 580 600 0 0 {name=l110 lab=run}
C {lab_pin.sym} 620 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP15 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l113 lab=esb}
C {lab_pin.sym} 780 600 0 0 {name=l114 lab=es}
C {lab_pin.sym} 820 570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MN15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l117 lab=esb}
C {lab_pin.sym} 980 600 0 0 {name=l118 lab=es}
C {lab_pin.sym} 1020 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l120 lab=vss}
T {non-overlapping phases, both latches open while run is low} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} 1800 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 1800 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} 1800 -160 0 0 {name=p3 lab=clk}
C {ipin.sym} 1800 -140 0 0 {name=p4 lab=run}
C {opin.sym} 1800 -120 0 0 {name=p5 lab=em}
C {opin.sym} 1800 -100 0 0 {name=p6 lab=emb}
C {opin.sym} 1800 -80 0 0 {name=p7 lab=es}
C {opin.sym} 1800 -60 0 0 {name=p8 lab=esb}
