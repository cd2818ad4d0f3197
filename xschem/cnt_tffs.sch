v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static master-slave toggle flop, rising edge} -300 -720 0 0 0.3 0.3 {}
T {Used where a ripple stage holds its state for hundreds of ns, which the TSPC nodes do not survive at 125 C.
Speed is no concern there, those stages toggle at most every 64 ring cycles.} -300 -680 0 0 0.2 0.2 {}
T {forward inverters: counter unit} 160 -200 0 0 0.2 0.2 {}
T {keepers: minimum, the pass gates override them} 160 460 0 0 0.2 0.2 {}
T {pass gates: nfet minimum, pfet twice as wide} -60 -160 0 0 0.2 0.2 {}
T {wire loads, estimate} -80 -300 0 0 0.2 0.2 {}
T {clock inverter: counter unit, clkb drives four pass-gate devices} -300 -240 0 0 0.2 0.2 {}
T {qb inverter: counter unit, also feeds the input pass gate} 760 180 0 0 0.2 0.2 {}
N -300 -400 -220 -400 {lab=clk}
N -220 -480 -220 -320 {lab=clk}
N -180 -450 -180 -350 {lab=clkb}
N -180 -510 -180 -530 {lab=vdd}
N -180 -290 -180 -270 {lab=vss}
N -180 -400 -60 -400 {lab=clkb}
N -100 -400 -100 -370 {lab=clkb}
N -80 0 -30 0 {lab=qb}
N -80 0 -80 500 {lab=qb}
N -80 500 880 500 {lab=qb}
N 880 500 880 0 {lab=qb}
N -30 -30 -30 30 {lab=qb}
N 30 -30 30 30 {lab=m1}
N 0 -70 0 -100 {lab=clk}
N 0 70 0 100 {lab=clkb}
N 30 0 180 0 {lab=m1}
N 110 0 110 -50 {lab=m1}
N 180 -80 180 80 {lab=m1}
N 220 -50 220 50 {lab=m2}
N 220 -110 220 -130 {lab=vdd}
N 220 110 220 130 {lab=vss}
N 220 0 370 0 {lab=m2}
N 70 0 70 270 {lab=m1}
N 70 270 70 330 {lab=m1}
N 130 270 130 330 {lab=m3}
N 100 230 100 200 {lab=clkb}
N 100 370 100 400 {lab=clk}
N 280 0 280 220 {lab=m2}
N 280 220 280 380 {lab=m2}
N 240 250 240 350 {lab=m3}
N 240 190 240 170 {lab=vdd}
N 240 410 240 430 {lab=vss}
N 240 300 130 300 {lab=m3}
N 370 -30 370 30 {lab=m2}
N 430 -30 430 30 {lab=s1}
N 400 -70 400 -100 {lab=clkb}
N 400 70 400 100 {lab=clk}
N 430 0 580 0 {lab=s1}
N 510 0 510 -50 {lab=s1}
N 580 -80 580 80 {lab=s1}
N 620 -50 620 50 {lab=q}
N 620 -110 620 -130 {lab=vdd}
N 620 110 620 130 {lab=vss}
N 620 0 780 0 {lab=q}
N 470 0 470 270 {lab=s1}
N 470 270 470 330 {lab=s1}
N 530 270 530 330 {lab=s3}
N 500 230 500 200 {lab=clk}
N 500 370 500 400 {lab=clkb}
N 680 0 680 220 {lab=q}
N 680 220 680 380 {lab=q}
N 640 250 640 350 {lab=s3}
N 640 190 640 170 {lab=vdd}
N 640 410 640 430 {lab=vss}
N 640 300 530 300 {lab=s3}
N 780 -80 780 80 {lab=q}
N 820 -50 820 50 {lab=qb}
N 820 -110 820 -130 {lab=vdd}
N 820 110 820 130 {lab=vss}
N 820 0 920 0 {lab=qb}
N 720 0 720 -200 {lab=q}
N 720 -200 920 -200 {lab=q}
C {sky130_fd_pr/pfet3_01v8.sym} -200 -480 0 0 {name=M1 L=0.15 W=1.0 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -200 -320 0 0 {name=M2 L=0.15 W=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 50 1 1 {name=M3 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -50 3 1 {name=M4 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -80 0 0 {name=M5 L=0.15 W=1.0 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 80 0 0 {name=M6 L=0.15 W=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 260 220 0 1 {name=M7 L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 260 380 0 1 {name=M8 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 350 3 0 {name=M9 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 250 1 0 {name=M10 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 50 1 1 {name=M11 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -50 3 1 {name=M12 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -80 0 0 {name=M13 L=0.15 W=1.0 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 600 80 0 0 {name=M14 L=0.15 W=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 660 220 0 1 {name=M15 L=0.15 W=0.42 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 660 380 0 1 {name=M16 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 350 3 0 {name=M17 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 500 250 1 0 {name=M18 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -80 0 0 {name=M19 L=0.15 W=1.0 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 800 80 0 0 {name=M20 L=0.15 W=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 110 -80 2 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} 510 -80 2 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} -100 -340 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 110 -110 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 510 -110 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -100 -310 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -180 -530 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -180 -270 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -60 -400 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 0 -100 0 1 {name=l7 lab=clk}
C {lab_pin.sym} 0 100 0 1 {name=l8 lab=clkb}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 100 200 0 1 {name=l11 lab=clkb}
C {lab_pin.sym} 100 400 0 1 {name=l12 lab=clk}
C {lab_pin.sym} 240 170 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 240 430 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 400 -100 0 1 {name=l15 lab=clkb}
C {lab_pin.sym} 400 100 0 1 {name=l16 lab=clk}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 620 130 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 500 200 0 1 {name=l19 lab=clk}
C {lab_pin.sym} 500 400 0 1 {name=l20 lab=clkb}
C {lab_pin.sym} 640 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 640 430 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 820 -130 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 820 130 0 1 {name=l24 lab=vss}
C {lab_wire.sym} 160 0 0 0 {name=l25 lab=m1}
C {lab_wire.sym} 340 0 0 0 {name=l26 lab=m2}
C {lab_wire.sym} 180 300 0 0 {name=l27 lab=m3}
C {lab_wire.sym} 560 0 0 0 {name=l28 lab=s1}
C {lab_wire.sym} 580 300 0 0 {name=l29 lab=s3}
C {iopin.sym} -300 -620 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -590 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p3 lab=clk}
C {opin.sym} 920 -200 0 0 {name=p4 lab=q}
C {opin.sym} 920 0 0 0 {name=p5 lab=qb}
