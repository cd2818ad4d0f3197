v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-phase clock generator of the bank latch} -100 -560 0 0 0.3 0.3 {}
T {Non-overlapping phases p1 (master) and p2 (slave); en low (ring stopped) opens both latches.} -100 -520 0 0 0.2 0.2 {}
T {NOR pfets: three times the nfet for the two-high stack} 100 -280 0 0 0.2 0.2 {}
T {inverters: minimum nfet, p/n 2; the two per phase set the non-overlap time. p1b and p2b at twice that,
for the NAND inputs} 440 -240 0 0 0.2 0.2 {}
T {NAND at 3.36 and complement inverters at 2.52/5.04: each line drives the pass gates of thirteen bits, and the
complement lags its line by one inverter, which the bit's pass gate turns into a later rising s. Strong inverters
keep that lag near 40 ps at tt (76 ps at 1.68/0.84)} 840 -560 0 0 0.2 0.2 {}
N 80 0 180 0 {lab=clk}
N 180 -60 180 60 {lab=clk}
N 220 -190 220 -210 {lab=vdd}
N 220 -130 220 -90 {lab=x1}
N 220 -30 220 30 {lab=p1}
N 220 90 220 110 {lab=vss}
N 360 0 360 30 {lab=p1}
N 360 90 360 110 {lab=vss}
N 180 -160 140 -160 {lab=p2d}
N 320 60 320 120 {lab=p2d}
N 220 0 480 0 {lab=p1}
N 480 -80 480 80 {lab=p1}
N 520 -50 520 50 {lab=p1b}
N 520 -110 520 -130 {lab=vdd}
N 520 110 520 130 {lab=vss}
N 520 0 680 0 {lab=p1b}
N 680 -80 680 80 {lab=p1b}
N 720 -50 720 50 {lab=p1d}
N 720 -110 720 -130 {lab=vdd}
N 720 110 720 130 {lab=vss}
N 720 0 780 0 {lab=p1d}
N 600 0 600 -250 {lab=p1b}
N 600 -250 940 -250 {lab=p1b}
N 980 -350 980 -370 {lab=vdd}
N 1100 -350 1100 -370 {lab=vdd}
N 980 -290 980 -210 {lab=em}
N 1100 -290 1100 -250 {lab=em}
N 940 -320 940 -180 {lab=p1b}
N 1060 -320 1060 -370 {lab=en}
N 980 -150 980 -110 {lab=x3}
N 980 -50 980 -30 {lab=vss}
N 940 -80 900 -80 {lab=en}
N 980 -250 1240 -250 {lab=em}
N 1240 -330 1240 -170 {lab=em}
N 1280 -300 1280 -200 {lab=emb}
N 1280 -360 1280 -380 {lab=vdd}
N 1280 -140 1280 -120 {lab=vss}
N 1280 -250 1400 -250 {lab=emb}
N 1180 -250 1180 -450 {lab=em}
N 1180 -450 1400 -450 {lab=em}
N -100 700 -20 700 {lab=clk}
N -20 620 -20 780 {lab=clk}
N 20 650 20 750 {lab=clkb}
N 20 590 20 570 {lab=vdd}
N 20 810 20 830 {lab=vss}
N 20 700 180 700 {lab=clkb}
N 180 640 180 760 {lab=clkb}
N 220 510 220 490 {lab=vdd}
N 220 570 220 610 {lab=x2}
N 220 670 220 730 {lab=p2}
N 220 790 220 810 {lab=vss}
N 360 700 360 730 {lab=p2}
N 360 790 360 810 {lab=vss}
N 180 540 140 540 {lab=p1d}
N 320 760 320 820 {lab=p1d}
N 220 700 480 700 {lab=p2}
N 480 620 480 780 {lab=p2}
N 520 650 520 750 {lab=p2b}
N 520 590 520 570 {lab=vdd}
N 520 810 520 830 {lab=vss}
N 520 700 680 700 {lab=p2b}
N 680 620 680 780 {lab=p2b}
N 720 650 720 750 {lab=p2d}
N 720 590 720 570 {lab=vdd}
N 720 810 720 830 {lab=vss}
N 720 700 780 700 {lab=p2d}
N 600 700 600 950 {lab=p2b}
N 600 950 940 950 {lab=p2b}
N 980 850 980 830 {lab=vdd}
N 1100 850 1100 830 {lab=vdd}
N 980 910 980 990 {lab=es}
N 1100 910 1100 950 {lab=es}
N 940 880 940 1020 {lab=p2b}
N 1060 880 1060 830 {lab=en}
N 980 1050 980 1090 {lab=x4}
N 980 1150 980 1170 {lab=vss}
N 940 1120 900 1120 {lab=en}
N 980 950 1240 950 {lab=es}
N 1240 870 1240 1030 {lab=es}
N 1280 900 1280 1000 {lab=esb}
N 1280 840 1280 820 {lab=vdd}
N 1280 1060 1280 1080 {lab=vss}
N 1280 950 1400 950 {lab=esb}
N 1180 950 1180 1200 {lab=es}
N 1180 1200 1400 1200 {lab=es}
C {sky130_fd_pr/pfet3_01v8.sym} 0 620 0 0 {name=MP1 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 780 0 0 {name=MN1 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -160 0 0 {name=MP2 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -60 0 0 {name=MP3 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 60 0 0 {name=MN2 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 340 60 0 0 {name=MN3 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 540 0 0 {name=MP4 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 640 0 0 {name=MP5 L=0.15 W=1.26 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 760 0 0 {name=MN4 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 340 760 0 0 {name=MN5 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 500 -80 0 0 {name=MP6 L=0.15 W=1.68 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 80 0 0 {name=MN6 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 700 -80 0 0 {name=MP7 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 80 0 0 {name=MN7 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 500 620 0 0 {name=MP8 L=0.15 W=1.68 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 780 0 0 {name=MN8 L=0.15 W=0.84 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 700 620 0 0 {name=MP9 L=0.15 W=0.84 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 780 0 0 {name=MN9 L=0.15 W=0.42 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -320 0 0 {name=MP10 L=0.15 W=3.36 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 -320 0 0 {name=MP11 L=0.15 W=3.36 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -180 0 0 {name=MN10 L=0.15 W=3.36 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -80 0 0 {name=MN11 L=0.15 W=3.36 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 -330 0 0 {name=MP12 L=0.15 W=5.04 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 -170 0 0 {name=MN12 L=0.15 W=2.52 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 960 880 0 0 {name=MP13 L=0.15 W=3.36 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 880 0 0 {name=MP14 L=0.15 W=3.36 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 960 1020 0 0 {name=MN13 L=0.15 W=3.36 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 960 1120 0 0 {name=MN14 L=0.15 W=3.36 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 870 0 0 {name=MP15 L=0.15 W=5.04 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 1030 0 0 {name=MN15 L=0.15 W=2.52 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 110 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 360 110 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 140 -160 0 0 {name=l4 lab=p2d}
C {lab_pin.sym} 320 120 0 0 {name=l5 lab=p2d}
C {lab_pin.sym} 520 -130 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 520 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 720 -130 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 720 130 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 780 0 0 1 {name=l10 lab=p1d}
C {lab_pin.sym} 980 -370 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1100 -370 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1060 -370 0 0 {name=l13 lab=en}
C {lab_pin.sym} 980 -30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 900 -80 0 0 {name=l15 lab=en}
C {lab_pin.sym} 1280 -380 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1280 -120 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -100 700 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 20 570 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 220 490 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 220 810 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 360 810 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 140 540 0 0 {name=l24 lab=p1d}
C {lab_pin.sym} 320 820 0 0 {name=l25 lab=p1d}
C {lab_pin.sym} 520 570 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 520 830 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 720 570 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 720 830 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 780 700 0 1 {name=l30 lab=p2d}
C {lab_pin.sym} 980 830 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1100 830 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1060 830 0 0 {name=l33 lab=en}
C {lab_pin.sym} 980 1170 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 900 1120 0 0 {name=l35 lab=en}
C {lab_pin.sym} 1280 820 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1280 1080 0 1 {name=l37 lab=vss}
C {lab_wire.sym} 420 0 0 0 {name=l38 lab=p1}
C {lab_wire.sym} 640 0 0 0 {name=l39 lab=p1b}
C {lab_wire.sym} 120 700 0 0 {name=l40 lab=clkb}
C {lab_wire.sym} 420 700 0 0 {name=l41 lab=p2}
C {lab_wire.sym} 640 700 0 0 {name=l42 lab=p2b}
C {iopin.sym} -100 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 -410 0 1 {name=p2 lab=vss}
C {ipin.sym} 80 0 0 0 {name=p3 lab=clk}
C {ipin.sym} -100 -360 0 0 {name=p4 lab=en}
C {opin.sym} 1400 -450 0 0 {name=p5 lab=em}
C {opin.sym} 1400 -250 0 0 {name=p6 lab=emb}
C {opin.sym} 1400 1200 0 0 {name=p7 lab=es}
C {opin.sym} 1400 950 0 0 {name=p8 lab=esb}
