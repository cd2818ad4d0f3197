v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p0 tap of the divider, three inverting stages 1:2:4} -160 -260 0 0 0.3 0.3 {}
T {unit, light load on p0} 40 -150 0 0 0.2 0.2 {}
T {2x} 280 -150 0 0 0.2 0.2 {}
T {4x, drives the divider clock} 520 -150 0 0 0.2 0.2 {}
T {wire load, estimate} 150 100 0 0 0.2 0.2 {}
T {wire load, estimate} 390 100 0 0 0.2 0.2 {}
N -120 -160 560 -160 {lab=vdd}
N -120 160 560 160 {lab=vss}
N 20 -160 20 -110 {lab=vdd}
N 20 110 20 160 {lab=vss}
N 20 -50 20 50 {lab=t1}
N -20 -80 -20 80 {lab=a}
N -100 0 -20 0 {lab=a}
N 20 0 220 0 {lab=t1}
N 140 0 140 30 {lab=t1}
N 140 90 140 160 {lab=vss}
N 260 -160 260 -110 {lab=vdd}
N 260 110 260 160 {lab=vss}
N 260 -50 260 50 {lab=t2}
N 220 -80 220 80 {lab=t1}
N 260 0 460 0 {lab=t2}
N 380 0 380 30 {lab=t2}
N 380 90 380 160 {lab=vss}
N 500 -160 500 -110 {lab=vdd}
N 500 110 500 160 {lab=vss}
N 500 -50 500 50 {lab=y}
N 460 -80 460 80 {lab=t2}
N 500 0 600 0 {lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -80 0 0 {name=MP2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 80 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -80 0 0 {name=MP3 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 80 0 0 {name=MN3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 140 60 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} 380 60 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 80 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 260 -80 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 260 80 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 500 -80 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 500 80 0 1 {name=l6 lab=vss}
C {lab_wire.sym} 180 0 0 0 {name=l7 lab=t1}
C {lab_wire.sym} 420 0 0 0 {name=l8 lab=t2}
C {iopin.sym} -120 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 0 0 0 {name=p3 lab=a}
C {opin.sym} 600 0 0 0 {name=p4 lab=y}
