v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
bgr_startup  start-up kick, core-current detector and REF_OK delay (R1)
======================================================================} 0 -230 0 0 0.35 0.35 {}
T {---- core-current detector and kick ----} 60 -110 0 0 0.2 0.2 {}
T {---- REF_OK delay ----} 60 890 0 0 0.2 0.2 {}
C {iopin.sym} -200 -310 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=GND}
C {ipin.sym} -200 -250 0 0 {name=p3 lab=ENI}
C {iopin.sym} -200 -220 0 0 {name=p4 lab=VG}
C {iopin.sym} -200 -190 0 0 {name=p5 lab=VA}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=IB_DET}
C {opin.sym} -200 -130 0 0 {name=p7 lab=REF_OK}
C {sky130_fd_pr/res_xhigh_po.sym} 140 400 0 0 {name=RD W=0.35 L=14223 model=res_xhigh_po spiceprefix=X mult=1}
T {RD: 105 MOhm sink, 48-strip serpentine; 1 V at 10 nA in regulation, under 0.3 V in the resistor-only state (R1)} 120 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 400 0 0 {name=CD model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {CD: filters the detector node} 240 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 580 0 0 {name=N1 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {N1: standard Vt, trips at about 0.6 V, i.e. 6 nA into RD} 380 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 240 0 0 {name=P1 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
T {P1, P1B: hvt, 40 um long: under 4 nA at ff_hot with 1 V on the gate} 380 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 120 0 0 {name=P1B W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=CX model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {CX: 0.2 pF from VIN: X follows a VIN ramp while the hvt pull-up is off (VIN < 1 V): REF_OK low, kick armed} 500 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1580 0 0 {name=N2 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {XB = not X: high once the core current flows} 180 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1120 0 0 {name=P2 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 460 0 0 {name=N3 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {KB = nand(X, ENI)} 680 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 580 0 0 {name=N4 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 120 0 0 {name=P3 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 120 0 0 {name=P4 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 580 0 0 {name=N5 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {K = X and ENI: the kick gate} 980 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=P5 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1460 0 0 {name=N6 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {OKB = nand(XB, ENI): low while the current flows and EN is high} 380 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1580 0 0 {name=N7 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 1120 0 0 {name=P6 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 1120 0 0 {name=P7 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 1120 0 0 {name=PC W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {PC, RDL, CDL: REF_OK about 0.3 ms after the current: VREF settled from the kick before the release (R8)} 780 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 820 1300 0 1 {name=RDL W=0.35 L=6775 model=res_xhigh_po spiceprefix=X mult=1}
T {RDL: 50 MOhm, a serpentine of 22 strips} 780 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1580 0 0 {name=NC W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {NC: empties CDL at once when EN falls or the current is lost} 780 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1460 0 0 {name=N8 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {N8, N8B, P8, P8B: stacks of two 8 um devices, about 0.1 uA crossing current on the slow DL ramp (one 0.42/20 nfet_01v8 stalls ngspice at ss_cold)} 1480 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1580 0 0 {name=N8B W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1240 0 0 {name=P8 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1120 0 0 {name=P8B W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1580 0 0 {name=N9 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {REF_OK: low at VIN = 0, while EN is low and until the delay has run (R1)} 1680 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1120 0 0 {name=P9 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 460 0 0 {name=NK W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {NK: the kick, VG into VA through RK; in regulation Vgs = -VA, so it passes pA (R1)} 1180 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1220 300 0 1 {name=RK W=0.35 L=1355 model=res_xhigh_po spiceprefix=X mult=1}
T {RK: 10 MOhm, four-strip serpentine: kick under 0.2 uA (NK alone pulled VG 1 V down in the 13 us detection, VREF to 0.86 V at ff_hot)} 1180 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1580 0 0 {name=CDLA W=10 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1580 0 0 {name=CDLB W=10 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1580 0 0 {name=CDLC W=10 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1580 0 0 {name=CDLD W=10 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {CDLA-D: 7 pF MOS capacitor in four 10/20 gates, tau = 0.35 ms} 960 1770 0 0 0.15 0.15 {}
N 60 0 1260 0 {lab=VIN}
N 60 1000 1760 1000 {lab=VIN}
N 420 90 420 0 {lab=VIN}
N 420 120 440 120 {lab=VIN}
N 440 120 440 0 {lab=VIN}
N 420 240 440 240 {lab=VIN}
N 440 240 440 120 {lab=VIN}
N 520 170 520 0 {lab=VIN}
N 720 90 720 0 {lab=VIN}
N 720 120 740 120 {lab=VIN}
N 740 120 740 0 {lab=VIN}
N 880 90 880 0 {lab=VIN}
N 880 120 900 120 {lab=VIN}
N 900 120 900 0 {lab=VIN}
N 1020 90 1020 0 {lab=VIN}
N 1020 120 1040 120 {lab=VIN}
N 1040 120 1040 0 {lab=VIN}
N 220 1090 220 1000 {lab=VIN}
N 220 1120 240 1120 {lab=VIN}
N 240 1120 240 1000 {lab=VIN}
N 420 1090 420 1000 {lab=VIN}
N 420 1120 440 1120 {lab=VIN}
N 440 1120 440 1000 {lab=VIN}
N 580 1090 580 1000 {lab=VIN}
N 580 1120 600 1120 {lab=VIN}
N 600 1120 600 1000 {lab=VIN}
N 820 1090 820 1000 {lab=VIN}
N 820 1120 840 1120 {lab=VIN}
N 840 1120 840 1000 {lab=VIN}
N 1520 1090 1520 1000 {lab=VIN}
N 1520 1120 1540 1120 {lab=VIN}
N 1540 1120 1540 1000 {lab=VIN}
N 1520 1240 1540 1240 {lab=VIN}
N 1540 1240 1540 1120 {lab=VIN}
N 1720 1090 1720 1000 {lab=VIN}
N 1720 1120 1740 1120 {lab=VIN}
N 1740 1120 1740 1000 {lab=VIN}
N 60 700 1260 700 {lab=GND}
N 60 1700 1760 1700 {lab=GND}
N 140 430 140 700 {lab=GND}
N 120 400 100 400 {lab=GND}
N 100 400 100 700 {lab=GND}
N 260 430 260 700 {lab=GND}
N 420 610 420 700 {lab=GND}
N 420 580 440 580 {lab=GND}
N 440 580 440 700 {lab=GND}
N 720 460 740 460 {lab=GND}
N 740 460 740 580 {lab=GND}
N 740 580 740 700 {lab=GND}
N 720 580 740 580 {lab=GND}
N 720 610 720 700 {lab=GND}
N 1020 610 1020 700 {lab=GND}
N 1020 580 1040 580 {lab=GND}
N 1040 580 1040 700 {lab=GND}
N 1240 300 1240 460 {lab=GND}
N 1220 460 1240 460 {lab=GND}
N 1240 460 1240 700 {lab=GND}
N 220 1610 220 1700 {lab=GND}
N 220 1580 240 1580 {lab=GND}
N 240 1580 240 1700 {lab=GND}
N 420 1460 440 1460 {lab=GND}
N 440 1460 440 1580 {lab=GND}
N 440 1580 440 1700 {lab=GND}
N 420 1580 440 1580 {lab=GND}
N 420 1610 420 1700 {lab=GND}
N 840 1300 860 1300 {lab=GND}
N 820 1610 820 1700 {lab=GND}
N 820 1580 840 1580 {lab=GND}
N 840 1580 840 1700 {lab=GND}
N 1020 1550 1020 1580 {lab=GND}
N 1020 1580 1020 1610 {lab=GND}
N 1020 1610 1020 1700 {lab=GND}
N 1140 1550 1140 1580 {lab=GND}
N 1140 1580 1140 1610 {lab=GND}
N 1140 1610 1140 1700 {lab=GND}
N 1260 1550 1260 1580 {lab=GND}
N 1260 1580 1260 1610 {lab=GND}
N 1260 1610 1260 1700 {lab=GND}
N 1380 1550 1380 1580 {lab=GND}
N 1380 1580 1380 1610 {lab=GND}
N 1380 1610 1380 1700 {lab=GND}
N 1520 1460 1540 1460 {lab=GND}
N 1540 1460 1540 1580 {lab=GND}
N 1540 1580 1540 1700 {lab=GND}
N 1520 1580 1540 1580 {lab=GND}
N 1520 1610 1520 1700 {lab=GND}
N 1720 1610 1720 1700 {lab=GND}
N 1720 1580 1740 1580 {lab=GND}
N 1740 1580 1740 1700 {lab=GND}
N 60 300 140 300 {lab=IB_DET}
N 140 300 260 300 {lab=IB_DET}
N 260 300 360 300 {lab=IB_DET}
N 140 370 140 300 {lab=IB_DET}
N 260 370 260 300 {lab=IB_DET}
N 360 120 360 240 {lab=IB_DET}
N 360 240 360 300 {lab=IB_DET}
N 360 300 360 580 {lab=IB_DET}
N 380 120 360 120 {lab=IB_DET}
N 380 240 360 240 {lab=IB_DET}
N 380 580 360 580 {lab=IB_DET}
N 420 150 420 180 {lab=XP}
N 420 180 420 210 {lab=XP}
N 420 270 420 400 {lab=X}
N 420 400 420 550 {lab=X}
N 520 230 520 400 {lab=X}
N 420 400 520 400 {lab=X}
N 520 400 600 400 {lab=X}
N 600 400 680 400 {lab=X}
N 680 120 680 400 {lab=X}
N 680 400 680 460 {lab=X}
N 100 1300 180 1300 {lab=X}
N 180 1120 180 1300 {lab=X}
N 180 1300 180 1580 {lab=X}
N 840 120 820 120 {lab=ENI}
N 680 580 660 580 {lab=ENI}
N 540 1120 520 1120 {lab=ENI}
N 380 1580 360 1580 {lab=ENI}
N 720 150 720 300 {lab=KB}
N 720 300 720 430 {lab=KB}
N 880 150 880 300 {lab=KB}
N 720 300 880 300 {lab=KB}
N 880 300 930 300 {lab=KB}
N 930 300 980 300 {lab=KB}
N 980 120 980 300 {lab=KB}
N 980 300 980 580 {lab=KB}
N 720 490 720 520 {lab=N3}
N 720 520 720 550 {lab=N3}
N 1020 150 1020 460 {lab=K}
N 1020 460 1020 550 {lab=K}
N 1020 460 1100 460 {lab=K}
N 1100 460 1180 460 {lab=K}
N 1220 270 1220 220 {lab=VG}
N 1220 220 1300 220 {lab=VG}
N 1220 330 1220 380 {lab=KD}
N 1220 380 1220 430 {lab=KD}
N 1220 490 1220 520 {lab=VA}
N 1220 520 1160 520 {lab=VA}
N 220 1150 220 1400 {lab=XB}
N 220 1400 220 1550 {lab=XB}
N 220 1400 300 1400 {lab=XB}
N 300 1400 380 1400 {lab=XB}
N 380 1120 380 1400 {lab=XB}
N 380 1400 380 1460 {lab=XB}
N 420 1150 420 1300 {lab=OKB}
N 420 1300 420 1430 {lab=OKB}
N 580 1150 580 1300 {lab=OKB}
N 420 1300 580 1300 {lab=OKB}
N 580 1300 680 1300 {lab=OKB}
N 680 1300 780 1300 {lab=OKB}
N 780 1120 780 1300 {lab=OKB}
N 780 1300 780 1580 {lab=OKB}
N 420 1490 420 1520 {lab=N6}
N 420 1520 420 1550 {lab=N6}
N 820 1150 820 1210 {lab=DC}
N 820 1210 820 1270 {lab=DC}
N 820 1330 820 1440 {lab=DL}
N 820 1440 820 1550 {lab=DL}
N 820 1440 900 1440 {lab=DL}
N 900 1440 980 1440 {lab=DL}
N 980 1440 1100 1440 {lab=DL}
N 1100 1440 1220 1440 {lab=DL}
N 1220 1440 1340 1440 {lab=DL}
N 1340 1440 1460 1440 {lab=DL}
N 980 1440 980 1580 {lab=DL}
N 1100 1440 1100 1580 {lab=DL}
N 1220 1440 1220 1580 {lab=DL}
N 1340 1440 1340 1580 {lab=DL}
N 1460 1120 1460 1240 {lab=DL}
N 1460 1240 1460 1440 {lab=DL}
N 1460 1440 1460 1460 {lab=DL}
N 1460 1460 1460 1580 {lab=DL}
N 1480 1120 1460 1120 {lab=DL}
N 1480 1240 1460 1240 {lab=DL}
N 1480 1460 1460 1460 {lab=DL}
N 1480 1580 1460 1580 {lab=DL}
N 1520 1150 1520 1180 {lab=P8S}
N 1520 1180 1520 1210 {lab=P8S}
N 1520 1270 1520 1350 {lab=DLB}
N 1520 1350 1520 1430 {lab=DLB}
N 1520 1350 1600 1350 {lab=DLB}
N 1600 1350 1680 1350 {lab=DLB}
N 1680 1120 1680 1350 {lab=DLB}
N 1680 1350 1680 1580 {lab=DLB}
N 1520 1490 1520 1520 {lab=N8S}
N 1520 1520 1520 1550 {lab=N8S}
N 1720 1150 1720 1350 {lab=REF_OK}
N 1720 1350 1720 1550 {lab=REF_OK}
N 1720 1350 1820 1350 {lab=REF_OK}
C {lab_pin.sym} 60 0 0 0 {name=lw1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 60 700 0 0 {name=lw2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 60 1000 0 0 {name=lw3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 60 1700 0 0 {name=lw4 sig_type=std_logic lab=GND}
C {lab_pin.sym} 60 300 0 0 {name=lw5 sig_type=std_logic lab=IB_DET}
C {lab_pin.sym} 420 180 0 0 {name=lw6 sig_type=std_logic lab=XP}
C {lab_pin.sym} 600 400 0 1 {name=lw7 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 120 0 0 {name=lw8 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 930 300 0 1 {name=lw9 sig_type=std_logic lab=KB}
C {lab_pin.sym} 720 520 0 0 {name=lw10 sig_type=std_logic lab=N3}
C {lab_pin.sym} 660 580 0 0 {name=lw11 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1100 460 0 1 {name=lw12 sig_type=std_logic lab=K}
C {lab_pin.sym} 1300 220 0 1 {name=lw13 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1220 380 0 0 {name=lw14 sig_type=std_logic lab=KD}
C {lab_pin.sym} 1160 520 0 0 {name=lw15 sig_type=std_logic lab=VA}
C {lab_pin.sym} 100 1300 0 0 {name=lw16 sig_type=std_logic lab=X}
C {lab_pin.sym} 300 1400 0 1 {name=lw17 sig_type=std_logic lab=XB}
C {lab_pin.sym} 520 1120 0 0 {name=lw18 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 680 1300 0 1 {name=lw19 sig_type=std_logic lab=OKB}
C {lab_pin.sym} 420 1520 0 0 {name=lw20 sig_type=std_logic lab=N6}
C {lab_pin.sym} 360 1580 0 0 {name=lw21 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 820 1210 0 1 {name=lw22 sig_type=std_logic lab=DC}
C {lab_pin.sym} 860 1300 0 1 {name=lw23 sig_type=std_logic lab=GND}
C {lab_pin.sym} 900 1440 0 1 {name=lw24 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1520 1180 0 0 {name=lw25 sig_type=std_logic lab=P8S}
C {lab_pin.sym} 1600 1350 0 1 {name=lw26 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1520 1520 0 0 {name=lw27 sig_type=std_logic lab=N8S}
C {lab_pin.sym} 1820 1350 0 1 {name=lw28 sig_type=std_logic lab=REF_OK}
