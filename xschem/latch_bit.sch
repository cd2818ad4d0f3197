v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Master-slave bit of the bank latch} -200 -400 0 0 0.3 0.3 {}
T {q follows d on a rising clk, or while both phases are open (ring stopped, en low).} -200 -360 0 0 0.2 0.2 {}
T {pass gates: minimum, twelve bits share the em and es lines} -60 -170 0 0 0.2 0.2 {}
T {forward inverters: minimum nfet, p/n 2, except MN6 at 1.05: a rising s, which the pass nfet starts and the pfet
finishes one clock inverter later, then turns x as early as a falling s does} 160 -240 0 0 0.2 0.2 {}
T {keepers: minimum, the pass gates override them} 160 460 0 0 0.2 0.2 {}
T {output buffer 2x then 8x: q drives the line driver's first stage, up to 14 units} 780 -200 0 0 0.2 0.2 {}
T {wire loads, estimate} 60 -240 0 0 0.2 0.2 {}
N -120 0 -30 0 {lab=d}
N -30 -30 -30 30 {lab=d}
N 30 -30 30 30 {lab=m}
N 0 -70 0 -100 {lab=emb}
N 0 70 0 100 {lab=em}
N 30 0 180 0 {lab=m}
N 110 0 110 -50 {lab=m}
N 180 -80 180 80 {lab=m}
N 220 -50 220 50 {lab=mb}
N 220 -110 220 -130 {lab=vdd}
N 220 110 220 130 {lab=vss}
N 220 0 370 0 {lab=mb}
N 70 0 70 270 {lab=m}
N 70 270 70 330 {lab=m}
N 130 270 130 330 {lab=mf}
N 100 230 100 200 {lab=em}
N 100 370 100 400 {lab=emb}
N 280 0 280 220 {lab=mb}
N 280 220 280 380 {lab=mb}
N 240 250 240 350 {lab=mf}
N 240 190 240 170 {lab=vdd}
N 240 410 240 430 {lab=vss}
N 240 300 130 300 {lab=mf}
N 370 -30 370 30 {lab=mb}
N 430 -30 430 30 {lab=s}
N 400 -70 400 -100 {lab=esb}
N 400 70 400 100 {lab=es}
N 430 0 580 0 {lab=s}
N 510 0 510 -50 {lab=s}
N 580 -80 580 80 {lab=s}
N 620 -50 620 50 {lab=x}
N 620 -110 620 -130 {lab=vdd}
N 620 110 620 130 {lab=vss}
N 620 0 780 0 {lab=x}
N 470 0 470 270 {lab=s}
N 470 270 470 330 {lab=s}
N 530 270 530 330 {lab=sf}
N 500 230 500 200 {lab=es}
N 500 370 500 400 {lab=esb}
N 680 0 680 220 {lab=x}
N 680 220 680 380 {lab=x}
N 640 250 640 350 {lab=sf}
N 640 190 640 170 {lab=vdd}
N 640 410 640 430 {lab=vss}
N 640 300 530 300 {lab=sf}
N 780 -80 780 80 {lab=x}
N 820 -50 820 50 {lab=qn}
N 820 -110 820 -130 {lab=vdd}
N 820 110 820 130 {lab=vss}
N 820 0 980 0 {lab=qn}
N 980 -80 980 80 {lab=qn}
N 1020 -50 1020 50 {lab=q}
N 1020 -110 1020 -130 {lab=vdd}
N 1020 110 1020 130 {lab=vss}
N 1020 0 1140 0 {lab=q}
C {sky130_fd_pr/nfet3_01v8.sym} 0 50 1 1 {name=MN1 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -50 3 1 {name=MP1 L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -80 0 0 {name=MP2 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 80 0 0 {name=MN2 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 260 220 0 1 {name=MP3 L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 260 380 0 1 {name=MN3 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 350 3 0 {name=MN4 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 250 1 0 {name=MP4 L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 50 1 1 {name=MN5 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -50 3 1 {name=MP5 L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -80 0 0 {name=MP6 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 600 80 0 0 {name=MN6 L=0.15 W=1.05 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 660 220 0 1 {name=MP7 L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 660 380 0 1 {name=MN7 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 350 3 0 {name=MN8 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 500 250 1 0 {name=MP8 L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -80 0 0 {name=MP9 L=0.15 W=1.68 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 800 80 0 0 {name=MN9 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -80 0 0 {name=MP10 L=0.15 W=6.72 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 80 0 0 {name=MN10 L=0.15 W=3.36 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 110 -80 2 0 {name=C1 m=1 value=0.5f footprint=1206 device="wire load"}
C {capa.sym} 510 -80 2 0 {name=C2 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 110 -110 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 510 -110 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 0 -100 0 1 {name=l3 lab=emb}
C {lab_pin.sym} 0 100 0 1 {name=l4 lab=em}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 100 200 0 1 {name=l7 lab=em}
C {lab_pin.sym} 100 400 0 1 {name=l8 lab=emb}
C {lab_pin.sym} 240 170 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 240 430 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 400 -100 0 1 {name=l11 lab=esb}
C {lab_pin.sym} 400 100 0 1 {name=l12 lab=es}
C {lab_pin.sym} 620 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 500 200 0 1 {name=l15 lab=es}
C {lab_pin.sym} 500 400 0 1 {name=l16 lab=esb}
C {lab_pin.sym} 640 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 640 430 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 820 -130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 820 130 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1020 -130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 130 0 1 {name=l22 lab=vss}
C {lab_wire.sym} 160 0 0 0 {name=l23 lab=m}
C {lab_wire.sym} 340 0 0 0 {name=l24 lab=mb}
C {lab_wire.sym} 180 300 0 0 {name=l25 lab=mf}
C {lab_wire.sym} 560 0 0 0 {name=l26 lab=s}
C {lab_wire.sym} 580 300 0 0 {name=l27 lab=sf}
C {lab_wire.sym} 740 0 0 0 {name=l28 lab=x}
C {lab_wire.sym} 940 0 0 0 {name=l29 lab=qn}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 1 {name=p2 lab=vss}
C {ipin.sym} -120 0 0 0 {name=p3 lab=d}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=em}
C {ipin.sym} -200 -210 0 0 {name=p5 lab=emb}
C {ipin.sym} -200 -180 0 0 {name=p6 lab=es}
C {ipin.sym} -200 -150 0 0 {name=p7 lab=esb}
C {opin.sym} 1140 0 0 0 {name=p8 lab=q}
