v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First stage of the output taper, a drives the pfet next to y} -200 -340 0 0 0.3 0.3 {}
T {twice the taper unit, so that the rise through the series pfets does not set the duty spread} 60 -230 0 0 0.2 0.2 {}
T {nfets: twice the taper unit} 60 160 0 0 0.2 0.2 {}
T {wire load, estimate} 310 100 0 0 0.2 0.2 {}
N -200 -240 320 -240 {lab=vdd}
N -200 140 320 140 {lab=vss}
N 20 -240 20 -190 {lab=vdd}
N 20 -130 20 -90 {lab=mid}
N 20 -30 20 0 {lab=y}
N 20 0 160 0 {lab=y}
N 20 0 20 30 {lab=y}
N 160 0 160 30 {lab=y}
N 160 0 360 0 {lab=y}
N 300 0 300 30 {lab=y}
N 300 90 300 140 {lab=vss}
N 20 90 20 140 {lab=vss}
N 160 90 160 140 {lab=vss}
N -20 -60 -20 60 {lab=a}
N -200 0 -20 0 {lab=a}
N -200 -160 -20 -160 {lab=clamp}
N -100 -160 -100 110 {lab=clamp}
N -100 110 100 110 {lab=clamp}
N 100 110 100 60 {lab=clamp}
N 100 60 120 60 {lab=clamp}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M1 L=0.15 W=3.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M2 L=0.15 W=3.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 60 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 300 60 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 20 -160 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 160 60 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 20 -110 0 1 {name=l5 lab=mid}
C {iopin.sym} -200 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 140 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p3 lab=a}
C {ipin.sym} -200 -160 0 0 {name=p4 lab=clamp}
C {opin.sym} 360 0 0 0 {name=p5 lab=y}
