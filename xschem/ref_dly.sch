v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverting delay of the self-timed clear} -160 -260 0 0 0.3 0.3 {}
T {short channel, keeps the load on ref_m small} 40 -200 0 0 0.2 0.2 {}
T {L = 1 in four stages sets the clear delay} 280 -200 0 0 0.2 0.2 {}
N -120 -160 1000 -160 {lab=vdd}
N -120 160 1000 160 {lab=vss}
N 20 -160 20 -110 {lab=vdd}
N 20 110 20 160 {lab=vss}
N 20 -50 20 50 {lab=d1}
N -20 -80 -20 80 {lab=a}
N -100 0 -20 0 {lab=a}
N 20 0 220 0 {lab=d1}
N 260 -160 260 -110 {lab=vdd}
N 260 110 260 160 {lab=vss}
N 260 -50 260 50 {lab=d2}
N 220 -80 220 80 {lab=d1}
N 260 0 460 0 {lab=d2}
N 500 -160 500 -110 {lab=vdd}
N 500 110 500 160 {lab=vss}
N 500 -50 500 50 {lab=d3}
N 460 -80 460 80 {lab=d2}
N 500 0 700 0 {lab=d3}
N 740 -160 740 -110 {lab=vdd}
N 740 110 740 160 {lab=vss}
N 740 -50 740 50 {lab=d4}
N 700 -80 700 80 {lab=d3}
N 740 0 940 0 {lab=d4}
N 980 -160 980 -110 {lab=vdd}
N 980 110 980 160 {lab=vss}
N 980 -50 980 50 {lab=y}
N 940 -80 940 80 {lab=d4}
N 980 0 1080 0 {lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -80 0 0 {name=MP2 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 80 0 0 {name=MN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -80 0 0 {name=MP3 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 80 0 0 {name=MN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -80 0 0 {name=MP4 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 80 0 0 {name=MN4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -80 0 0 {name=MP5 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 80 0 0 {name=MN5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 80 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 260 -80 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 260 80 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 500 -80 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 500 80 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 740 -80 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 740 80 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 980 -80 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 980 80 0 1 {name=l10 lab=vss}
C {iopin.sym} -120 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 0 0 0 {name=p3 lab=a}
C {opin.sym} 1080 0 0 0 {name=p4 lab=y}
