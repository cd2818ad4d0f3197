v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=a}
C {opin.sym} -400 -220 0 0 {name=p4 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=y}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=y}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {drives static code lines only} 60 80 0 0 0.25 0.25 {}
C {capa.sym} 200 0 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 200 30 0 0 {name=l10 lab=vss}
T {wire to the five stages, estimate} 230 -10 0 0 0.25 0.25 {}
