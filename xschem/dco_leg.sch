v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND2 drive leg of a DCO stage with its band switches on the rail side} -200 -420 0 0 0.3 0.3 {}
T {M1, M6: band switches on the rail side, so that y sees the same junctions whether the leg is on or off} -200 -380 0 0 0.2 0.2 {}
T {M2, M3: minimum L, at L = 0.3 the top band fell to 550 MHz} 200 -40 0 0 0.2 0.2 {}
T {M4 to M6: lvt at minimum L, three in series still reach 665 MHz at ss} 60 250 0 0 0.2 0.2 {}
T {W: one drawn finger each (2.8 and 1.4 um), its diffusions shared with the next finger} -200 -350 0 0 0.2 0.2 {}
T {stack nodes, estimate} 320 -170 0 0 0.2 0.2 {}
N -200 -300 300 -300 {lab=vdd}
N -200 280 300 280 {lab=vss}
N 160 -300 160 -270 {lab=vdd}
N 160 -210 160 -150 {lab=u}
N 20 -180 160 -180 {lab=u}
N 20 -180 20 -150 {lab=u}
N 160 -180 260 -180 {lab=u}
N 20 -90 20 -60 {lab=y}
N 160 -90 160 -60 {lab=y}
N 20 -60 160 -60 {lab=y}
N 160 -60 340 -60 {lab=y}
N 20 -60 20 -30 {lab=y}
N 20 30 20 70 {lab=n1}
N 20 50 200 50 {lab=n1}
N 20 130 20 170 {lab=n2}
N 20 150 200 150 {lab=n2}
N 20 230 20 280 {lab=vss}
N -20 -120 -20 0 {lab=a}
N -200 -60 -20 -60 {lab=a}
N -200 100 -20 100 {lab=b}
N -80 100 -80 -200 {lab=b}
N -80 -200 100 -200 {lab=b}
N 100 -200 100 -120 {lab=b}
N 100 -120 120 -120 {lab=b}
N -200 200 -20 200 {lab=s}
N -200 -240 120 -240 {lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 140 -240 0 0 {name=M1 L=0.15 W=2.8 nf=1 mult=1 ad="'0.165 * W'" pd="'W + 0.33'" as="'0.165 * W'" ps="'W + 0.33'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M2 L=0.15 W=2.8 nf=1 mult=1 ad="'0.165 * W'" pd="'W + 0.33'" as="'0.165 * W'" ps="'W + 0.33'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -120 0 0 {name=M3 L=0.15 W=2.8 nf=1 mult=1 ad="'0.165 * W'" pd="'W + 0.33'" as="'0.165 * W'" ps="'W + 0.33'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M4 L=0.15 W=1.4 nf=1 mult=1 ad="'0.165 * W'" pd="'W + 0.33'" as="'0.165 * W'" ps="'W + 0.33'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M5 L=0.15 W=1.4 nf=1 mult=1 ad="'0.165 * W'" pd="'W + 0.33'" as="'0.165 * W'" ps="'W + 0.33'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M6 L=0.15 W=1.4 nf=1 mult=1 ad="'0.165 * W'" pd="'W + 0.33'" as="'0.165 * W'" ps="'W + 0.33'" nrd="\'0.14 / W\'" nrs="\'0.14 / W\'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {capa.sym} 260 -150 0 0 {name=C1 m=1 value=0.1f footprint=1206 device="wire load"}
C {capa.sym} 200 80 0 0 {name=C2 m=1 value=0.1f footprint=1206 device="wire load"}
C {capa.sym} 200 180 0 0 {name=C3 m=1 value=0.1f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 -120 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 200 110 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 200 210 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 160 -240 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 160 -120 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l9 lab=vss}
C {lab_wire.sym} 220 -180 0 0 {name=l10 lab=u}
C {lab_wire.sym} 120 50 0 0 {name=l11 lab=n1}
C {lab_wire.sym} 120 150 0 0 {name=l12 lab=n2}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 280 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=a}
C {ipin.sym} -200 100 0 0 {name=p4 lab=b}
C {ipin.sym} -200 200 0 0 {name=p5 lab=s}
C {ipin.sym} -200 -240 0 0 {name=p6 lab=sb}
C {opin.sym} 340 -60 0 0 {name=p7 lab=y}
