v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=em}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=d}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=m}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=emb}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=d}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=mb}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=m}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=mb}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=m}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=mf}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=mb}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=mf}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=mb}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=m}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=emb}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=mf}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=m}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=em}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 lab=mf}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=s}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=es}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=mb}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l37 lab=s}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=esb}
C {lab_pin.sym} 220 170 0 0 {name=l39 lab=mb}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l41 lab=x}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=s}
C {lab_pin.sym} 420 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=x}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=s}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MP7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l49 lab=sf}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=x}
C {lab_pin.sym} 820 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=sf}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=x}
C {lab_pin.sym} 1020 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=s}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=esb}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=sf}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MP8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l61 lab=s}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=es}
C {lab_pin.sym} 1420 170 0 0 {name=l63 lab=sf}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP9 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=qn}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=x}
C {lab_pin.sym} 20 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l69 lab=qn}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=x}
C {lab_pin.sym} 220 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP10 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l73 lab=q}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=qn}
C {lab_pin.sym} 420 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN10 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l77 lab=q}
C {lab_pin.sym} 580 400 0 0 {name=l78 lab=qn}
C {lab_pin.sym} 620 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=vss}
C {capa.sym} 0 600 0 0 {name=C1 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 570 0 0 {name=l81 lab=m}
C {lab_pin.sym} 0 630 0 0 {name=l82 lab=vss}
T {wire load, estimate} -40 650 0 0 0.2 0.2 {}
C {capa.sym} 200 600 0 0 {name=C2 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 570 0 0 {name=l83 lab=s}
C {lab_pin.sym} 200 630 0 0 {name=l84 lab=vss}
T {wire load, estimate} 160 650 0 0 0.2 0.2 {}
T {master-slave bit, q follows d on rising clk or while both phases are open} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} 1800 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 1800 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} 1800 -160 0 0 {name=p3 lab=d}
C {ipin.sym} 1800 -140 0 0 {name=p4 lab=em}
C {ipin.sym} 1800 -120 0 0 {name=p5 lab=emb}
C {ipin.sym} 1800 -100 0 0 {name=p6 lab=es}
C {ipin.sym} 1800 -80 0 0 {name=p7 lab=esb}
C {opin.sym} 1800 -60 0 0 {name=p8 lab=q}
