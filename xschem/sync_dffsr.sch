v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static D flop of the phase sync, rising clk, active-low asynchronous set (sn) and reset (rn)} -400 -860 0 0 0.3 0.3 {}
T {Same devices as the divider flop (div_dffsr), kept as its own cell for the phase sync.} -400 -820 0 0 0.2 0.2 {}
T {clock inverters: divider unit} -400 -780 0 0 0.2 0.2 {}
T {pass gates: minimum} -60 -170 0 0 0.2 0.2 {}
T {mb NAND at 0.84: drives the slave pass gate and the feedback NAND} 160 -200 0 0 0.2 0.2 {}
T {feedback NAND: minimum, it only holds m} 360 800 0 0 0.2 0.2 {}
T {q NAND at 1.26: q carries the output load and the qb NAND} 680 -200 0 0 0.2 0.2 {}
T {wire loads, estimate} -220 -380 0 0 0.2 0.2 {}
N -400 -500 -320 -500 {lab=clk}
N -320 -580 -320 -420 {lab=clk}
N -280 -550 -280 -450 {lab=cb}
N -280 -610 -280 -630 {lab=vdd}
N -280 -390 -280 -370 {lab=vss}
N -280 -500 -120 -500 {lab=cb}
N -200 -500 -200 -470 {lab=cb}
N -120 -580 -120 -420 {lab=cb}
N -80 -550 -80 -450 {lab=c}
N -80 -610 -80 -630 {lab=vdd}
N -80 -390 -80 -370 {lab=vss}
N -80 -500 60 -500 {lab=c}
N 20 -500 20 -470 {lab=c}
N -120 0 -30 0 {lab=d}
N -30 -30 -30 30 {lab=d}
N 30 -30 30 30 {lab=m}
N 0 -70 0 -100 {lab=c}
N 0 70 0 100 {lab=cb}
N 30 0 180 0 {lab=m}
N 110 0 110 -50 {lab=m}
N 70 0 70 270 {lab=m}
N 70 270 70 330 {lab=m}
N 130 270 130 330 {lab=mf}
N 130 300 180 300 {lab=mf}
N 100 230 100 200 {lab=cb}
N 100 370 100 400 {lab=c}
N 220 -100 220 -120 {lab=vdd}
N 340 -100 340 -120 {lab=vdd}
N 220 -40 220 40 {lab=mb}
N 340 -40 340 0 {lab=mb}
N 180 -70 180 70 {lab=m}
N 300 -70 300 -120 {lab=rn}
N 220 100 220 140 {lab=x1}
N 220 200 220 220 {lab=vss}
N 180 170 140 170 {lab=rn}
N 220 0 490 0 {lab=mb}
N 370 0 370 550 {lab=mb}
N 370 550 380 550 {lab=mb}
N 420 450 420 430 {lab=vdd}
N 540 450 540 430 {lab=vdd}
N 420 510 420 590 {lab=mf}
N 540 510 540 550 {lab=mf}
N 380 480 380 620 {lab=mb}
N 500 480 500 430 {lab=sn}
N 420 650 420 690 {lab=x2}
N 420 750 420 770 {lab=vss}
N 380 720 340 720 {lab=sn}
N 420 550 600 550 {lab=mf}
N 490 -30 490 30 {lab=mb}
N 550 -30 550 30 {lab=s}
N 520 -70 520 -100 {lab=cb}
N 520 70 520 100 {lab=c}
N 550 0 700 0 {lab=s}
N 620 0 620 -50 {lab=s}
N 590 0 590 270 {lab=s}
N 590 270 590 330 {lab=s}
N 650 270 650 330 {lab=qb}
N 650 300 720 300 {lab=qb}
N 620 230 620 200 {lab=c}
N 620 370 620 400 {lab=cb}
N 740 -100 740 -120 {lab=vdd}
N 860 -100 860 -120 {lab=vdd}
N 740 -40 740 40 {lab=q}
N 860 -40 860 0 {lab=q}
N 700 -70 700 70 {lab=s}
N 820 -70 820 -120 {lab=sn}
N 740 100 740 140 {lab=x3}
N 740 200 740 220 {lab=vss}
N 700 170 660 170 {lab=sn}
N 740 0 980 0 {lab=q}
N 1020 -100 1020 -120 {lab=vdd}
N 1140 -100 1140 -120 {lab=vdd}
N 1020 -40 1020 40 {lab=qb}
N 1140 -40 1140 0 {lab=qb}
N 980 -70 980 70 {lab=q}
N 1100 -70 1100 -120 {lab=rn}
N 1020 100 1020 140 {lab=x4}
N 1020 200 1020 220 {lab=vss}
N 980 170 940 170 {lab=rn}
N 1020 0 1300 0 {lab=qb}
N 950 0 950 -250 {lab=q}
N 950 -250 1300 -250 {lab=q}
C {sky130_fd_pr/pfet3_01v8.sym} -300 -580 0 0 {name=MP1 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -300 -420 0 0 {name=MN1 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -100 -580 0 0 {name=MP2 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -100 -420 0 0 {name=MN2 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 50 1 1 {name=MN3 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -50 3 1 {name=MP3 L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -70 0 0 {name=MP4 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -70 0 0 {name=MP5 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 70 0 0 {name=MN4 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 170 0 0 {name=MN5 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 480 0 0 {name=MP6 L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 520 480 0 0 {name=MP7 L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 620 0 0 {name=MN6 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 720 0 0 {name=MN7 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 350 3 0 {name=MN8 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 250 1 0 {name=MP8 L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 520 50 1 1 {name=MN9 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 520 -50 3 1 {name=MP9 L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 720 -70 0 0 {name=MP10 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 840 -70 0 0 {name=MP11 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 720 70 0 0 {name=MN10 L=0.15 W=1.26 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 720 170 0 0 {name=MN11 L=0.15 W=1.26 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -70 0 0 {name=MP12 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 -70 0 0 {name=MP13 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 70 0 0 {name=MN12 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 170 0 0 {name=MN13 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 620 350 3 0 {name=MN14 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 620 250 1 0 {name=MP14 L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 110 -80 2 0 {name=C1 m=1 value=0.5f footprint=1206 device="wire load"}
C {capa.sym} 620 -80 2 0 {name=C2 m=1 value=0.5f footprint=1206 device="wire load"}
C {capa.sym} 20 -440 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} -200 -440 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 110 -110 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 620 -110 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 -410 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -200 -410 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -280 -630 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -280 -370 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -80 -630 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -80 -370 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 60 -500 0 1 {name=l9 lab=c}
C {lab_wire.sym} -160 -500 0 0 {name=l10 lab=cb}
C {lab_pin.sym} 0 -100 0 1 {name=l11 lab=c}
C {lab_pin.sym} 0 100 0 1 {name=l12 lab=cb}
C {lab_pin.sym} 100 200 0 1 {name=l13 lab=cb}
C {lab_pin.sym} 100 400 0 1 {name=l14 lab=c}
C {lab_pin.sym} 180 300 0 1 {name=l15 lab=mf}
C {lab_pin.sym} 220 -120 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 340 -120 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 300 -120 0 0 {name=l18 lab=rn}
C {lab_pin.sym} 220 220 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 140 170 0 0 {name=l20 lab=rn}
C {lab_pin.sym} 420 430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 540 430 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 500 430 0 0 {name=l23 lab=sn}
C {lab_pin.sym} 420 770 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 340 720 0 0 {name=l25 lab=sn}
C {lab_pin.sym} 600 550 0 1 {name=l26 lab=mf}
C {lab_pin.sym} 520 -100 0 1 {name=l27 lab=cb}
C {lab_pin.sym} 520 100 0 1 {name=l28 lab=c}
C {lab_pin.sym} 620 200 0 1 {name=l29 lab=c}
C {lab_pin.sym} 620 400 0 1 {name=l30 lab=cb}
C {lab_pin.sym} 720 300 0 1 {name=l31 lab=qb}
C {lab_pin.sym} 740 -120 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 860 -120 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 -120 0 0 {name=l34 lab=sn}
C {lab_pin.sym} 740 220 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 660 170 0 0 {name=l36 lab=sn}
C {lab_pin.sym} 1020 -120 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1140 -120 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1100 -120 0 0 {name=l39 lab=rn}
C {lab_pin.sym} 1020 220 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 940 170 0 0 {name=l41 lab=rn}
C {lab_wire.sym} 150 0 0 0 {name=l42 lab=m}
C {lab_wire.sym} 440 0 0 0 {name=l43 lab=mb}
C {lab_wire.sym} 680 0 0 0 {name=l44 lab=s}
C {iopin.sym} -400 -760 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -730 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=clk}
C {ipin.sym} -120 0 0 0 {name=p4 lab=d}
C {ipin.sym} -400 -700 0 0 {name=p5 lab=sn}
C {ipin.sym} -400 -670 0 0 {name=p6 lab=rn}
C {opin.sym} 1300 -250 0 0 {name=p7 lab=q}
C {opin.sym} 1300 0 0 0 {name=p8 lab=qb}
