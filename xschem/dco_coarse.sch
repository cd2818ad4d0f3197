v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coarse bank of a DCO stage: switched MOS capacitors, binary weighted by mult} -120 -380 0 0 0.3 0.3 {}
T {A bit at vdd grounds the channel side, so the gate capacitance loads y and the stage slows down.} -120 -340 0 0 0.2 0.2 {}
T {capacitors: lvt, so that less of the swing sits below threshold at ss and cold; W 1.30 and L 0.33 make a unit about 0.34% of the period at code 0, for a period ratio of 1.38 or more in every band} -120 -300 0 0 0.2 0.2 {}
T {switches: minimum size, RC far below a stage delay, low off load} -120 240 0 0 0.2 0.2 {}
T {C1 to C7: wire, estimate} -120 280 0 0 0.2 0.2 {}
T {M15 to M21: pull-ups, one minimum pfet a unit, on while the bit is low. An off unit's channel node then sits at vdd} -120 320 0 0 0.2 0.2 {}
T {instead of floating, so its load no longer depends on how the ring was started. x stays within 20 mV of vdd while y swings.} -120 350 0 0 0.2 0.2 {}
N -120 -200 1900 -200 {lab=y}
N -120 200 1900 200 {lab=vss}
N -20 -100 -20 -200 {lab=y}
N 20 -130 20 -160 {lab=x0}
N 20 -160 170 -160 {lab=x0}
N 170 -160 170 -40 {lab=x0}
N 170 -40 20 -40 {lab=x0}
N 20 -70 20 30 {lab=x0}
N 20 -10 120 -10 {lab=x0}
N 120 -10 200 -10 {lab=x0}
N 120 -10 120 80 {lab=x0}
N 20 90 20 200 {lab=vss}
N -20 60 -20 140 {lab=c0}
N -60 140 -20 140 {lab=c0}
N 260 -100 260 -200 {lab=y}
N 300 -130 300 -160 {lab=x1}
N 300 -160 450 -160 {lab=x1}
N 450 -160 450 -40 {lab=x1}
N 450 -40 300 -40 {lab=x1}
N 300 -70 300 30 {lab=x1}
N 300 -10 400 -10 {lab=x1}
N 400 -10 480 -10 {lab=x1}
N 400 -10 400 80 {lab=x1}
N 300 90 300 200 {lab=vss}
N 260 60 260 140 {lab=c1}
N 220 140 260 140 {lab=c1}
N 540 -100 540 -200 {lab=y}
N 580 -130 580 -160 {lab=x2}
N 580 -160 730 -160 {lab=x2}
N 730 -160 730 -40 {lab=x2}
N 730 -40 580 -40 {lab=x2}
N 580 -70 580 30 {lab=x2}
N 580 -10 680 -10 {lab=x2}
N 680 -10 760 -10 {lab=x2}
N 680 -10 680 80 {lab=x2}
N 580 90 580 200 {lab=vss}
N 540 60 540 140 {lab=c2}
N 500 140 540 140 {lab=c2}
N 820 -100 820 -200 {lab=y}
N 860 -130 860 -160 {lab=x3}
N 860 -160 1010 -160 {lab=x3}
N 1010 -160 1010 -40 {lab=x3}
N 1010 -40 860 -40 {lab=x3}
N 860 -70 860 30 {lab=x3}
N 860 -10 960 -10 {lab=x3}
N 960 -10 1040 -10 {lab=x3}
N 960 -10 960 80 {lab=x3}
N 860 90 860 200 {lab=vss}
N 820 60 820 140 {lab=c3}
N 780 140 820 140 {lab=c3}
N 1100 -100 1100 -200 {lab=y}
N 1140 -130 1140 -160 {lab=x4}
N 1140 -160 1290 -160 {lab=x4}
N 1290 -160 1290 -40 {lab=x4}
N 1290 -40 1140 -40 {lab=x4}
N 1140 -70 1140 30 {lab=x4}
N 1140 -10 1240 -10 {lab=x4}
N 1240 -10 1320 -10 {lab=x4}
N 1240 -10 1240 80 {lab=x4}
N 1140 90 1140 200 {lab=vss}
N 1100 60 1100 140 {lab=c4}
N 1060 140 1100 140 {lab=c4}
N 1380 -100 1380 -200 {lab=y}
N 1420 -130 1420 -160 {lab=x5}
N 1420 -160 1570 -160 {lab=x5}
N 1570 -160 1570 -40 {lab=x5}
N 1570 -40 1420 -40 {lab=x5}
N 1420 -70 1420 30 {lab=x5}
N 1420 -10 1520 -10 {lab=x5}
N 1520 -10 1600 -10 {lab=x5}
N 1520 -10 1520 80 {lab=x5}
N 1420 90 1420 200 {lab=vss}
N 1380 60 1380 140 {lab=c5}
N 1340 140 1380 140 {lab=c5}
N 1660 -100 1660 -200 {lab=y}
N 1700 -130 1700 -160 {lab=x6}
N 1700 -160 1850 -160 {lab=x6}
N 1850 -160 1850 -40 {lab=x6}
N 1850 -40 1700 -40 {lab=x6}
N 1700 -70 1700 30 {lab=x6}
N 1700 -10 1800 -10 {lab=x6}
N 1800 -10 1880 -10 {lab=x6}
N 1800 -10 1800 80 {lab=x6}
N 1700 90 1700 200 {lab=vss}
N 1660 60 1660 140 {lab=c6}
N 1620 140 1660 140 {lab=c6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 L=0.33 W=1.30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 200 20 0 0 {name=C1 m=1 value=0.05f footprint=1206 device="wire load"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -100 0 0 {name=M3 L=0.33 W=1.30 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 480 20 0 0 {name=C2 m=1 value=0.1f footprint=1206 device="wire load"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -100 0 0 {name=M5 L=0.33 W=1.30 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 60 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 760 20 0 0 {name=C3 m=1 value=0.2f footprint=1206 device="wire load"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -100 0 0 {name=M7 L=0.33 W=1.30 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 60 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1040 20 0 0 {name=C4 m=1 value=0.4f footprint=1206 device="wire load"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -100 0 0 {name=M9 L=0.33 W=1.30 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 60 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1320 20 0 0 {name=C5 m=1 value=0.8f footprint=1206 device="wire load"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=M11 L=0.33 W=1.30 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1600 20 0 0 {name=C6 m=1 value=1.6f footprint=1206 device="wire load"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -100 0 0 {name=M13 L=0.33 W=1.30 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 60 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1880 20 0 0 {name=C7 m=1 value=3.2f footprint=1206 device="wire load"}
C {sky130_fd_pr/pfet_01v8.sym} 100 110 2 1 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 110 2 1 {name=M16 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 110 2 1 {name=M17 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 110 2 1 {name=M18 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 110 2 1 {name=M19 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 110 2 1 {name=M20 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 110 2 1 {name=M21 L=0.15 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 110 0 0 {name=l29 lab=c0}
C {lab_pin.sym} 120 110 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 120 140 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 360 110 0 0 {name=l32 lab=c1}
C {lab_pin.sym} 400 110 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 400 140 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 640 110 0 0 {name=l35 lab=c2}
C {lab_pin.sym} 680 110 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 680 140 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 920 110 0 0 {name=l38 lab=c3}
C {lab_pin.sym} 960 110 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 960 140 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1200 110 0 0 {name=l41 lab=c4}
C {lab_pin.sym} 1240 110 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1240 140 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1480 110 0 0 {name=l44 lab=c5}
C {lab_pin.sym} 1520 110 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1520 140 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1760 110 0 0 {name=l47 lab=c6}
C {lab_pin.sym} 1800 110 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1800 140 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 200 50 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 300 -100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 300 60 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 480 50 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 580 -100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 580 60 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 760 50 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 860 -100 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 860 60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1040 50 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1140 -100 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1140 60 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1320 50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1420 -100 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1420 60 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1600 50 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1700 -100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1700 60 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1880 50 0 1 {name=l21 lab=vss}
C {lab_wire.sym} 100 -10 0 0 {name=l22 lab=x0}
C {lab_wire.sym} 380 -10 0 0 {name=l23 lab=x1}
C {lab_wire.sym} 660 -10 0 0 {name=l24 lab=x2}
C {lab_wire.sym} 940 -10 0 0 {name=l25 lab=x3}
C {lab_wire.sym} 1220 -10 0 0 {name=l26 lab=x4}
C {lab_wire.sym} 1500 -10 0 0 {name=l27 lab=x5}
C {lab_wire.sym} 1780 -10 0 0 {name=l28 lab=x6}
C {iopin.sym} -120 -240 0 1 {name=p10 lab=vdd}
C {iopin.sym} -120 200 0 1 {name=p1 lab=vss}
C {iopin.sym} -120 -200 0 1 {name=p2 lab=y}
C {ipin.sym} -60 140 0 0 {name=p3 lab=c0}
C {ipin.sym} 220 140 0 0 {name=p4 lab=c1}
C {ipin.sym} 500 140 0 0 {name=p5 lab=c2}
C {ipin.sym} 780 140 0 0 {name=p6 lab=c3}
C {ipin.sym} 1060 140 0 0 {name=p7 lab=c4}
C {ipin.sym} 1340 140 0 0 {name=p8 lab=c5}
C {ipin.sym} 1620 140 0 0 {name=p9 lab=c6}
