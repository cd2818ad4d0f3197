v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense-amplifier flop of the bang-bang detector, set when d is above db at the rising clk} -300 -680 0 0 0.3 0.3 {}
T {cross-coupled pfets and precharge pfets at 1.0, x1 and x2 precharge at 0.5} -300 -620 0 0 0.2 0.2 {}
T {input pair and cross-coupled nfets at 2.0, tail at their sum so that it does not limit the pair} -300 260 0 0 0.2 0.2 {}
T {M12: always-on nfet between x1 and x2 keeps a path to ground,
so a late data change cannot undo a decision} -300 320 0 0 0.2 0.2 {}
T {SR latch NANDs at 0.8, equal on both sides so that the latch adds no offset} 420 -640 0 0 0.2 0.2 {}
T {M23, M24: spare inverter on q matches the load of the early inverter on qb} 820 -600 0 0 0.2 0.2 {}
T {early inverter: p/n 2.4 for equal edges} 820 400 0 0 0.2 0.2 {}
T {wire loads, estimate} 700 -300 0 0 0.2 0.2 {}
N -80 -250 -80 -270 {lab=vdd}
N 80 -250 80 -270 {lab=vdd}
N -80 -190 -80 -110 {lab=sb}
N 80 -190 80 -110 {lab=rb}
N -40 -220 -40 -80 {lab=rb}
N 40 -220 40 -80 {lab=sb}
N 80 -140 -40 -140 {lab=rb}
N -80 -160 40 -160 {lab=sb}
N -260 -250 -260 -270 {lab=vdd}
N -260 -190 -260 -150 {lab=sb}
N -360 -150 -80 -150 {lab=sb}
N -300 -220 -330 -220 {lab=clk}
N 260 -250 260 -270 {lab=vdd}
N 260 -190 260 -150 {lab=rb}
N 360 -150 80 -150 {lab=rb}
N 300 -220 330 -220 {lab=clk}
N -80 -50 -80 10 {lab=x1}
N 80 -50 80 10 {lab=x2}
N -260 -80 -260 -100 {lab=vdd}
N -260 -20 -80 -20 {lab=x1}
N -300 -50 -330 -50 {lab=clk}
N 260 -80 260 -100 {lab=vdd}
N 260 -20 80 -20 {lab=x2}
N 300 -50 330 -50 {lab=clk}
N -80 -20 -30 -20 {lab=x1}
N 30 -20 80 -20 {lab=x2}
N 0 20 0 40 {lab=vdd}
N -80 70 -80 100 {lab=tail}
N 80 70 80 100 {lab=tail}
N -80 100 80 100 {lab=tail}
N 0 100 0 130 {lab=tail}
N 0 190 0 210 {lab=vss}
N -300 160 -40 160 {lab=clk}
N -300 40 -120 40 {lab=d}
N 120 40 300 40 {lab=db}
N 520 -500 520 -520 {lab=vdd}
N 640 -500 640 -520 {lab=vdd}
N 520 -440 520 -360 {lab=q}
N 640 -440 640 -400 {lab=q}
N 480 -470 480 -330 {lab=sb}
N 440 -400 480 -400 {lab=sb}
N 600 -470 600 -520 {lab=qb}
N 520 -300 520 -260 {lab=nq}
N 520 -200 520 -180 {lab=vss}
N 480 -230 440 -230 {lab=qb}
N 520 -400 880 -400 {lab=q}
N 760 -400 760 -370 {lab=q}
N 520 100 520 80 {lab=vdd}
N 640 100 640 80 {lab=vdd}
N 520 160 520 240 {lab=qb}
N 640 160 640 200 {lab=qb}
N 480 130 480 270 {lab=rb}
N 440 200 480 200 {lab=rb}
N 600 130 600 80 {lab=q}
N 520 300 520 340 {lab=nqb}
N 520 400 520 420 {lab=vss}
N 480 370 440 370 {lab=q}
N 520 200 880 200 {lab=qb}
N 760 200 760 230 {lab=qb}
N 880 -480 880 -320 {lab=q}
N 920 -450 920 -350 {lab=spare}
N 920 -510 920 -530 {lab=vdd}
N 920 -290 920 -270 {lab=vss}
N 920 -400 980 -400 {lab=spare}
N 880 120 880 280 {lab=qb}
N 920 150 920 250 {lab=early}
N 920 90 920 70 {lab=vdd}
N 920 310 920 330 {lab=vss}
N 920 200 1000 200 {lab=early}
C {sky130_fd_pr/nfet3_01v8.sym} -20 160 0 0 {name=M1 L=0.15 W=4.0 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -100 40 0 0 {name=M2 L=0.15 W=2.0 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 40 0 1 {name=M3 L=0.15 W=2.0 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -60 -80 0 1 {name=M4 L=0.15 W=2.0 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 60 -80 0 0 {name=M5 L=0.15 W=2.0 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -60 -220 0 1 {name=M6 L=0.15 W=1.0 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 60 -220 0 0 {name=M7 L=0.15 W=1.0 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -280 -220 0 0 {name=M8 L=0.15 W=1.0 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -220 0 1 {name=M9 L=0.15 W=1.0 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -280 -50 0 0 {name=M10 L=0.15 W=0.5 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -50 0 1 {name=M11 L=0.15 W=0.5 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 3 0 {name=M12 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 500 -470 0 0 {name=M13 L=0.15 W=0.8 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 620 -470 0 0 {name=M14 L=0.15 W=0.8 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 -330 0 0 {name=M15 L=0.15 W=0.8 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 -230 0 0 {name=M16 L=0.15 W=0.8 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 500 130 0 0 {name=M17 L=0.15 W=0.8 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 620 130 0 0 {name=M18 L=0.15 W=0.8 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 270 0 0 {name=M19 L=0.15 W=0.8 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 370 0 0 {name=M20 L=0.15 W=0.8 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 900 120 0 0 {name=M21 L=0.15 W=1.4 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 280 0 0 {name=M22 L=0.15 W=0.6 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 900 -480 0 0 {name=M23 L=0.15 W=1.4 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 -320 0 0 {name=M24 L=0.15 W=0.6 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} -360 -120 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} 360 -120 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} 760 -340 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} 760 260 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} -360 -90 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 360 -90 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 760 -310 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 760 290 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -80 -270 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 80 -270 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -260 -270 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 260 -270 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -330 -220 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 330 -220 0 1 {name=l10 lab=clk}
C {lab_pin.sym} -260 -100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 260 -100 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} -330 -50 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 330 -50 0 1 {name=l14 lab=clk}
C {lab_pin.sym} 0 40 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 0 210 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 520 -520 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 640 -520 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 440 -400 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 600 -520 0 0 {name=l20 lab=qb}
C {lab_pin.sym} 520 -180 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 440 -230 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 520 80 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 640 80 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 440 200 0 0 {name=l25 lab=rb}
C {lab_pin.sym} 600 80 0 0 {name=l26 lab=q}
C {lab_pin.sym} 520 420 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 440 370 0 0 {name=l28 lab=q}
C {lab_pin.sym} 920 -530 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 980 -400 0 1 {name=l31 lab=spare}
C {lab_pin.sym} 920 70 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 920 330 0 1 {name=l33 lab=vss}
C {lab_wire.sym} -160 -150 0 0 {name=l34 lab=sb}
C {lab_wire.sym} 160 -150 0 1 {name=l35 lab=rb}
C {lab_wire.sym} -120 -20 0 0 {name=l36 lab=x1}
C {lab_wire.sym} 120 -20 0 1 {name=l37 lab=x2}
C {lab_wire.sym} 40 100 0 0 {name=l38 lab=tail}
C {lab_wire.sym} 700 -400 0 0 {name=l39 lab=q}
C {lab_wire.sym} 700 200 0 0 {name=l40 lab=qb}
C {iopin.sym} -300 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -530 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 160 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 40 0 0 {name=p4 lab=d}
C {ipin.sym} 300 40 0 1 {name=p5 lab=db}
C {opin.sym} 1000 200 0 0 {name=p6 lab=early}
