v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine bank, six binary-weighted bits on one ring node} -100 -300 0 0 0.4 0.4 {}
T {A unit is a switched MOS capacitor: a bit at vdd grounds the channel side, so the gate capacitance} -100 -250 0 0 0.25 0.25 {}
T {loads y and the stage slows down. Weights come from mult, so every bit is the same unit.} -100 -220 0 0 0.25 0.25 {}
C {iopin.sym} -100 -120 2 0 {name=p9 lab=vdd}
C {iopin.sym} -100 220 2 0 {name=p1 lab=vss}
C {iopin.sym} -100 -80 2 0 {name=p2 lab=y}
C {ipin.sym} -20 120 0 0 {name=p3 lab=f0}
C {ipin.sym} 240 120 0 0 {name=p4 lab=f1}
C {ipin.sym} 500 120 0 0 {name=p5 lab=f2}
C {ipin.sym} 760 120 0 0 {name=p6 lab=f3}
C {ipin.sym} 1020 120 0 0 {name=p7 lab=f4}
C {ipin.sym} 1280 120 0 0 {name=p8 lab=f5}
N -100 -80 -40 -80 {lab=y}
N -100 220 60 220 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.30 W=0.60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 0 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 40 120 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 120 60 0 0 {name=C1 m=1 value=0.05f footprint=1206 device="wire load"}
N -40 -80 220 -80 {lab=y}
N -40 -80 -40 0 {lab=y}
N -40 0 -20 0 {lab=y}
N 20 -30 60 -30 {lab=x0}
N 60 -30 60 30 {lab=x0}
N 20 30 60 30 {lab=x0}
N 60 30 60 90 {lab=x0}
N 60 30 120 30 {lab=x0}
N 120 30 200 30 {lab=x0}
C {sky130_fd_pr/pfet_01v8.sym} 180 60 2 1 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 60 0 0 {name=l7 lab=f0}
C {lab_pin.sym} 200 60 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 200 90 0 1 {name=l9 lab=vdd}
N 20 120 -20 120 {lab=f0}
N 60 120 80 120 {lab=vss}
N 80 120 80 150 {lab=vss}
N 60 150 80 150 {lab=vss}
N 60 150 60 220 {lab=vss}
N 120 90 120 220 {lab=vss}
N 60 220 120 220 {lab=vss}
N 120 220 320 220 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M3 L=0.30 W=0.60 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 380 60 0 0 {name=C2 m=1 value=0.1f footprint=1206 device="wire load"}
N 220 -80 480 -80 {lab=y}
N 220 -80 220 0 {lab=y}
N 220 0 240 0 {lab=y}
N 280 -30 320 -30 {lab=x1}
N 320 -30 320 30 {lab=x1}
N 280 30 320 30 {lab=x1}
N 320 30 320 90 {lab=x1}
N 320 30 380 30 {lab=x1}
N 380 30 460 30 {lab=x1}
C {sky130_fd_pr/pfet_01v8.sym} 440 60 2 1 {name=M14 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 60 0 0 {name=l10 lab=f1}
C {lab_pin.sym} 460 60 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460 90 0 1 {name=l12 lab=vdd}
N 280 120 240 120 {lab=f1}
N 320 120 340 120 {lab=vss}
N 340 120 340 150 {lab=vss}
N 320 150 340 150 {lab=vss}
N 320 150 320 220 {lab=vss}
N 380 90 380 220 {lab=vss}
N 320 220 380 220 {lab=vss}
N 380 220 580 220 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M5 L=0.30 W=0.60 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 120 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 640 60 0 0 {name=C3 m=1 value=0.2f footprint=1206 device="wire load"}
N 480 -80 740 -80 {lab=y}
N 480 -80 480 0 {lab=y}
N 480 0 500 0 {lab=y}
N 540 -30 580 -30 {lab=x2}
N 580 -30 580 30 {lab=x2}
N 540 30 580 30 {lab=x2}
N 580 30 580 90 {lab=x2}
N 580 30 640 30 {lab=x2}
N 640 30 720 30 {lab=x2}
C {sky130_fd_pr/pfet_01v8.sym} 700 60 2 1 {name=M15 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 60 0 0 {name=l13 lab=f2}
C {lab_pin.sym} 720 60 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 720 90 0 1 {name=l15 lab=vdd}
N 540 120 500 120 {lab=f2}
N 580 120 600 120 {lab=vss}
N 600 120 600 150 {lab=vss}
N 580 150 600 150 {lab=vss}
N 580 150 580 220 {lab=vss}
N 640 90 640 220 {lab=vss}
N 580 220 640 220 {lab=vss}
N 640 220 840 220 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M7 L=0.30 W=0.60 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 120 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 900 60 0 0 {name=C4 m=1 value=0.4f footprint=1206 device="wire load"}
N 740 -80 1000 -80 {lab=y}
N 740 -80 740 0 {lab=y}
N 740 0 760 0 {lab=y}
N 800 -30 840 -30 {lab=x3}
N 840 -30 840 30 {lab=x3}
N 800 30 840 30 {lab=x3}
N 840 30 840 90 {lab=x3}
N 840 30 900 30 {lab=x3}
N 900 30 980 30 {lab=x3}
C {sky130_fd_pr/pfet_01v8.sym} 960 60 2 1 {name=M16 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 60 0 0 {name=l16 lab=f3}
C {lab_pin.sym} 980 60 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 980 90 0 1 {name=l18 lab=vdd}
N 800 120 760 120 {lab=f3}
N 840 120 860 120 {lab=vss}
N 860 120 860 150 {lab=vss}
N 840 150 860 150 {lab=vss}
N 840 150 840 220 {lab=vss}
N 900 90 900 220 {lab=vss}
N 840 220 900 220 {lab=vss}
N 900 220 1100 220 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M9 L=0.30 W=0.60 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 0 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 120 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1160 60 0 0 {name=C5 m=1 value=0.8f footprint=1206 device="wire load"}
N 1000 -80 1260 -80 {lab=y}
N 1000 -80 1000 0 {lab=y}
N 1000 0 1020 0 {lab=y}
N 1060 -30 1100 -30 {lab=x4}
N 1100 -30 1100 30 {lab=x4}
N 1060 30 1100 30 {lab=x4}
N 1100 30 1100 90 {lab=x4}
N 1100 30 1160 30 {lab=x4}
N 1160 30 1240 30 {lab=x4}
C {sky130_fd_pr/pfet_01v8.sym} 1220 60 2 1 {name=M17 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 60 0 0 {name=l19 lab=f4}
C {lab_pin.sym} 1240 60 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1240 90 0 1 {name=l21 lab=vdd}
N 1060 120 1020 120 {lab=f4}
N 1100 120 1120 120 {lab=vss}
N 1120 120 1120 150 {lab=vss}
N 1100 150 1120 150 {lab=vss}
N 1100 150 1100 220 {lab=vss}
N 1160 90 1160 220 {lab=vss}
N 1100 220 1160 220 {lab=vss}
N 1160 220 1360 220 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=M11 L=0.30 W=0.60 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 120 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1420 60 0 0 {name=C6 m=1 value=1.6f footprint=1206 device="wire load"}
N 1260 -80 1260 0 {lab=y}
N 1260 0 1280 0 {lab=y}
N 1320 -30 1360 -30 {lab=x5}
N 1360 -30 1360 30 {lab=x5}
N 1320 30 1360 30 {lab=x5}
N 1360 30 1360 90 {lab=x5}
N 1360 30 1420 30 {lab=x5}
N 1420 30 1500 30 {lab=x5}
C {sky130_fd_pr/pfet_01v8.sym} 1480 60 2 1 {name=M18 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 60 0 0 {name=l22 lab=f5}
C {lab_pin.sym} 1500 60 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1500 90 0 1 {name=l24 lab=vdd}
N 1320 120 1280 120 {lab=f5}
N 1360 120 1380 120 {lab=vss}
N 1380 120 1380 150 {lab=vss}
N 1360 150 1380 150 {lab=vss}
N 1360 150 1360 220 {lab=vss}
N 1420 90 1420 220 {lab=vss}
N 1360 220 1420 220 {lab=vss}
T {f0: 1 unit} -30 -130 0 0 0.2 0.2 {}
T {f1: 2 units} 230 -130 0 0 0.2 0.2 {}
T {f2: 4 units} 490 -130 0 0 0.2 0.2 {}
T {f3: 8 units} 750 -130 0 0 0.2 0.2 {}
T {f4: 16 units} 1010 -130 0 0 0.2 0.2 {}
T {f5: 32 units} 1270 -130 0 0 0.2 0.2 {}
T {M1, M3 .. M11: lvt capacitor W 0.60 L 0.30, the unit of every bit. W sets the reach: 31 steps above mid-code 32} -100 280 0 0 0.25 0.25 {}
T {give at least 2.5% at the slow end of band 0 at tt, ss and ff, with a step of 0.09 to 0.14% of the period.} -100 310 0 0 0.25 0.25 {}
T {M2, M4 .. M12: minimum switch, RC far below a stage delay, small off load on x.} -100 350 0 0 0.25 0.25 {}
T {C1 .. C6: wire, estimate, 0.05 fF a unit.} -100 390 0 0 0.25 0.25 {}
T {M13 .. M18: pull-ups, one minimum pfet a unit, on while the bit is low: an off unit's channel node sits at vdd} -100 430 0 0 0.25 0.25 {}
T {instead of floating, so its load does not depend on how the ring was started.} -100 460 0 0 0.25 0.25 {}
