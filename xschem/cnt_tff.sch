v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC toggle flop, rising edge} -200 -440 0 0 0.3 0.3 {}
T {qb is the dynamic third stage, fed back as the data input} -200 -400 0 0 0.2 0.2 {}
T {stage 1: two-high pfet stack at twice the minimum width, nfet minimum} -200 260 0 0 0.2 0.2 {}
T {stages 2 and 3: two-high stacks at 0.84, M7 at the counter unit} 260 260 0 0 0.2 0.2 {}
T {output inverter: counter unit} 700 -200 0 0 0.2 0.2 {}
T {wire loads, estimate} 180 300 0 0 0.2 0.2 {}
N 20 -170 20 -190 {lab=vdd}
N 20 -110 20 -90 {lab=s1}
N 20 -30 20 30 {lab=a}
N 20 90 20 110 {lab=vss}
N -100 -240 660 -240 {lab=qb}
N -100 -240 -100 60 {lab=qb}
N -100 -140 -20 -140 {lab=qb}
N -100 60 -20 60 {lab=qb}
N -20 -60 -50 -60 {lab=clk}
N 20 0 140 0 {lab=a}
N 140 0 140 60 {lab=a}
N 140 60 260 60 {lab=a}
N 180 60 180 90 {lab=a}
N 300 -90 300 -110 {lab=vdd}
N 300 -30 300 30 {lab=b}
N 300 90 300 130 {lab=s2}
N 300 190 300 210 {lab=vss}
N 260 -60 230 -60 {lab=clk}
N 260 160 230 160 {lab=clk}
N 300 0 420 0 {lab=b}
N 420 0 420 -60 {lab=b}
N 420 -60 540 -60 {lab=b}
N 420 0 420 160 {lab=b}
N 420 160 540 160 {lab=b}
N 480 160 480 190 {lab=b}
N 580 -90 580 -110 {lab=vdd}
N 580 -30 580 30 {lab=qb}
N 580 90 580 130 {lab=s3}
N 580 190 580 210 {lab=vss}
N 540 60 510 60 {lab=clk}
N 580 0 740 0 {lab=qb}
N 700 0 700 30 {lab=qb}
N 660 0 660 -240 {lab=qb}
N 660 -240 900 -240 {lab=qb}
N 740 -80 740 80 {lab=qb}
N 780 -50 780 50 {lab=q}
N 780 -110 780 -130 {lab=vdd}
N 780 110 780 130 {lab=vss}
N 780 0 900 0 {lab=q}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -140 0 0 {name=M1 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -60 0 0 {name=M2 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 60 0 0 {name=M3 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -60 0 0 {name=M4 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 280 60 0 0 {name=M5 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 280 160 0 0 {name=M6 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 560 -60 0 0 {name=M7 L=0.15 W=1.0 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 560 60 0 0 {name=M8 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 560 160 0 0 {name=M9 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 760 -80 0 0 {name=M10 L=0.15 W=1.0 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 760 80 0 0 {name=M11 L=0.15 W=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 180 120 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} 480 220 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} 700 60 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 180 150 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 480 250 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 700 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -190 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -50 -60 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 300 -110 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 300 210 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 230 -60 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 230 160 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 580 -110 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 580 210 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 510 60 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 780 -130 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 780 130 0 1 {name=l15 lab=vss}
C {lab_wire.sym} 80 0 0 0 {name=l16 lab=a}
C {lab_wire.sym} 360 0 0 0 {name=l17 lab=b}
C {iopin.sym} -200 -340 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -310 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=clk}
C {opin.sym} 900 0 0 0 {name=p4 lab=q}
C {opin.sym} 900 -240 0 0 {name=p5 lab=qb}
