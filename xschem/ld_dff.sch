v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rising-edge master-slave flop of the lock detector} -400 -720 0 0 0.3 0.3 {}
T {clock buffers: minimum nfet, p/n 2} -400 -640 0 0 0.2 0.2 {}
T {data pass gates: nfet minimum, pfet twice as wide; feedback pass gates minimum} -60 -160 0 0 0.2 0.2 {}
T {keepers: minimum width at L = 0.3, weak so that the data pass gates overwrite them} 100 460 0 0 0.2 0.2 {}
T {outputs: lock detector unit, p/n 2.4} 720 -460 0 0 0.2 0.2 {}
T {wire loads, estimate} 300 -200 0 0 0.2 0.2 {}
N -400 -400 -320 -400 {lab=clk}
N -320 -480 -320 -320 {lab=clk}
N -280 -450 -280 -350 {lab=ckb}
N -280 -510 -280 -530 {lab=vdd}
N -280 -290 -280 -270 {lab=vss}
N -280 -400 -120 -400 {lab=ckb}
N -120 -480 -120 -320 {lab=ckb}
N -80 -450 -80 -350 {lab=ck}
N -80 -510 -80 -530 {lab=vdd}
N -80 -290 -80 -270 {lab=vss}
N -80 -400 0 -400 {lab=ck}
N -120 0 -30 0 {lab=d}
N -30 -30 -30 30 {lab=d}
N 30 -30 30 30 {lab=n1}
N 0 -70 0 -100 {lab=ck}
N 0 70 0 100 {lab=ckb}
N 30 0 180 0 {lab=n1}
N 180 -80 180 80 {lab=n1}
N 220 -50 220 50 {lab=n2}
N 220 -110 220 -130 {lab=vdd}
N 220 110 220 130 {lab=vss}
N 220 0 370 0 {lab=n2}
N 320 0 320 -50 {lab=n2}
N 70 0 70 270 {lab=n1}
N 70 270 70 330 {lab=n1}
N 130 270 130 330 {lab=n3}
N 100 230 100 200 {lab=ckb}
N 100 370 100 400 {lab=ck}
N 280 0 280 220 {lab=n2}
N 280 220 280 380 {lab=n2}
N 240 250 240 350 {lab=n3}
N 240 190 240 170 {lab=vdd}
N 240 410 240 430 {lab=vss}
N 240 300 130 300 {lab=n3}
N 370 -30 370 30 {lab=n2}
N 430 -30 430 30 {lab=n4}
N 400 -70 400 -100 {lab=ckb}
N 400 70 400 100 {lab=ck}
N 430 0 580 0 {lab=n4}
N 510 0 510 -50 {lab=n4}
N 580 -80 580 80 {lab=n4}
N 620 -50 620 50 {lab=qi}
N 620 -110 620 -130 {lab=vdd}
N 620 110 620 130 {lab=vss}
N 620 0 780 0 {lab=qi}
N 470 0 470 270 {lab=n4}
N 470 270 470 330 {lab=n4}
N 530 270 530 330 {lab=n5}
N 500 230 500 200 {lab=ck}
N 500 370 500 400 {lab=ckb}
N 680 0 680 220 {lab=qi}
N 680 220 680 380 {lab=qi}
N 640 250 640 350 {lab=n5}
N 640 190 640 170 {lab=vdd}
N 640 410 640 430 {lab=vss}
N 640 300 530 300 {lab=n5}
N 780 -80 780 80 {lab=qi}
N 820 -50 820 50 {lab=qn}
N 820 -110 820 -130 {lab=vdd}
N 820 110 820 130 {lab=vss}
N 820 0 940 0 {lab=qn}
N 880 0 880 30 {lab=qn}
N 550 0 550 -300 {lab=n4}
N 550 -300 780 -300 {lab=n4}
N 780 -380 780 -220 {lab=n4}
N 820 -350 820 -250 {lab=q}
N 820 -410 820 -430 {lab=vdd}
N 820 -190 820 -170 {lab=vss}
N 820 -300 940 -300 {lab=q}
N 880 -300 880 -270 {lab=q}
C {sky130_fd_pr/pfet3_01v8.sym} -300 -480 0 0 {name=M1 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -300 -320 0 0 {name=M2 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -100 -480 0 0 {name=M3 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -100 -320 0 0 {name=M4 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 50 3 0 {name=M5 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -50 1 0 {name=M6 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -80 0 0 {name=M7 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 80 0 0 {name=M8 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 260 220 0 1 {name=M9 L=0.3 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 260 380 0 1 {name=M10 L=0.3 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 350 1 1 {name=M11 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 250 3 1 {name=M12 L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 50 3 0 {name=M13 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -50 1 0 {name=M14 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -80 0 0 {name=M15 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 600 80 0 0 {name=M16 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 660 220 0 1 {name=M17 L=0.3 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 660 380 0 1 {name=M18 L=0.3 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 350 1 1 {name=M19 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 500 250 3 1 {name=M20 L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -380 0 0 {name=M21 L=0.15 W=1.2 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 800 -220 0 0 {name=M22 L=0.15 W=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -80 0 0 {name=M23 L=0.15 W=1.2 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 800 80 0 0 {name=M24 L=0.15 W=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 320 -80 2 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} 510 -80 2 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} 880 -240 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} 880 60 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 -110 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 510 -110 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 880 -210 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 880 90 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -280 -530 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -280 -270 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -80 -530 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -80 -270 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 0 -400 0 1 {name=l9 lab=ck}
C {lab_wire.sym} -200 -400 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 0 -100 0 1 {name=l11 lab=ck}
C {lab_pin.sym} 0 100 0 1 {name=l12 lab=ckb}
C {lab_pin.sym} 220 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 100 200 0 1 {name=l15 lab=ckb}
C {lab_pin.sym} 100 400 0 1 {name=l16 lab=ck}
C {lab_pin.sym} 240 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 240 430 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 400 -100 0 1 {name=l19 lab=ckb}
C {lab_pin.sym} 400 100 0 1 {name=l20 lab=ck}
C {lab_pin.sym} 620 -130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 620 130 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 500 200 0 1 {name=l23 lab=ck}
C {lab_pin.sym} 500 400 0 1 {name=l24 lab=ckb}
C {lab_pin.sym} 640 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 640 430 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 820 -130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 130 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 820 -430 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 820 -170 0 1 {name=l30 lab=vss}
C {lab_wire.sym} 160 0 0 0 {name=l31 lab=n1}
C {lab_wire.sym} 360 0 0 0 {name=l32 lab=n2}
C {lab_wire.sym} 180 300 0 0 {name=l33 lab=n3}
C {lab_wire.sym} 570 -300 0 0 {name=l34 lab=n4}
C {lab_wire.sym} 580 300 0 0 {name=l35 lab=n5}
C {lab_wire.sym} 740 0 0 0 {name=l36 lab=qi}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=clk}
C {ipin.sym} -120 0 0 0 {name=p4 lab=d}
C {opin.sym} 940 -300 0 0 {name=p5 lab=q}
C {opin.sym} 940 0 0 0 {name=p6 lab=qn}
