v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
en_buf  enable buffer and ready gate
======================================================================} -200 -420 0 0 0.35 0.35 {}
C {iopin.sym} -200 -320 0 0 {name=p1 lab=VIN}
C {iopin.sym} -40 -320 0 0 {name=p2 lab=GND}
C {ipin.sym} 120 -320 0 0 {name=p3 lab=EN}
C {ipin.sym} 280 -320 0 0 {name=p4 lab=REF_OK}
C {opin.sym} 440 -320 0 0 {name=p5 lab=ENI}
C {opin.sym} 600 -320 0 0 {name=p6 lab=EN_B}
C {opin.sym} 760 -320 0 0 {name=p7 lab=RDY}
C {opin.sym} 920 -320 0 0 {name=p8 lab=RDY_B}
C {ipin.sym} 1080 -320 0 0 {name=p9 lab=UV_OK}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {2x the NMOS width: threshold 0.41 VIN (en_buf_thr)
EN_B drives 50 fF in ~10 ns} -40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {MN1: EN input inverter; no pull-up: EN must be driven
all L >= 0.5: ~4 pA off at ff_hot (an L 0.15 pfet leaks ~2 nA)} -40 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {as MP1} 240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {second inverter restores EN: ENI} 240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=MP3 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {NAND3 REF_OK input, L=4 as MN3} 420 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -60 0 0 {name=MP4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {NAND3 ENI input} 600 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -60 0 0 {name=MP6 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {NAND3 UV_OK input} 760 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 100 0 0 {name=MN3 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {MN3: NAND3 REF_OK input; L=4 limits crossing
current while REF_OK rises over us} 700 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 190 0 0 {name=MN4 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {MN4: NAND3 ENI input, below MN3} 700 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 280 0 0 {name=MN6 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {MN6: NAND3 UV_OK input, below MN4} 700 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -60 0 0 {name=MP5 L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {RDY drives the clamp gate and tail switch (50 fF)} 1340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MN5 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {RDY = ENI AND REF_OK AND UV_OK; L=1 keeps
crossing current small on a slow RDY_B edge} 1340 130 0 0 0.2 0.2 {}
N -100 -140 20 -140 {lab=VIN}
N 20 -140 220 -140 {lab=VIN}
N 220 -140 520 -140 {lab=VIN}
N 520 -140 660 -140 {lab=VIN}
N 660 -140 800 -140 {lab=VIN}
N 800 -140 1320 -140 {lab=VIN}
C {lab_pin.sym} -100 -140 0 0 {name=l1 sig_type=std_logic lab=VIN}
N 20 -140 20 -90 {lab=VIN}
N 220 -140 220 -90 {lab=VIN}
N 520 -140 520 -90 {lab=VIN}
N 660 -140 660 -90 {lab=VIN}
N 800 -140 800 -90 {lab=VIN}
N 1320 -140 1320 -90 {lab=VIN}
N -100 360 20 360 {lab=GND}
N 20 360 220 360 {lab=GND}
N 220 360 960 360 {lab=GND}
N 960 360 1320 360 {lab=GND}
C {lab_pin.sym} -100 360 0 0 {name=l2 sig_type=std_logic lab=GND}
N 20 130 20 360 {lab=GND}
N 220 130 220 360 {lab=GND}
N 960 310 960 360 {lab=GND}
N 1320 130 1320 360 {lab=GND}
N 20 -60 40 -60 {lab=VIN}
C {lab_pin.sym} 40 -60 0 1 {name=l3 sig_type=std_logic lab=VIN}
N 220 -60 240 -60 {lab=VIN}
C {lab_pin.sym} 240 -60 0 1 {name=l4 sig_type=std_logic lab=VIN}
N 520 -60 540 -60 {lab=VIN}
C {lab_pin.sym} 540 -60 0 1 {name=l5 sig_type=std_logic lab=VIN}
N 660 -60 680 -60 {lab=VIN}
C {lab_pin.sym} 680 -60 0 1 {name=l6 sig_type=std_logic lab=VIN}
N 800 -60 820 -60 {lab=VIN}
C {lab_pin.sym} 820 -60 0 1 {name=l7 sig_type=std_logic lab=VIN}
N 1320 -60 1340 -60 {lab=VIN}
C {lab_pin.sym} 1340 -60 0 1 {name=l8 sig_type=std_logic lab=VIN}
N 20 100 40 100 {lab=GND}
C {lab_pin.sym} 40 100 0 1 {name=l9 sig_type=std_logic lab=GND}
N 220 100 240 100 {lab=GND}
C {lab_pin.sym} 240 100 0 1 {name=l10 sig_type=std_logic lab=GND}
N 960 100 980 100 {lab=GND}
C {lab_pin.sym} 980 100 0 1 {name=l11 sig_type=std_logic lab=GND}
N 960 190 980 190 {lab=GND}
C {lab_pin.sym} 980 190 0 1 {name=l12 sig_type=std_logic lab=GND}
N 960 280 980 280 {lab=GND}
C {lab_pin.sym} 980 280 0 1 {name=l13 sig_type=std_logic lab=GND}
N 1320 100 1340 100 {lab=GND}
C {lab_pin.sym} 1340 100 0 1 {name=l14 sig_type=std_logic lab=GND}
N -20 -60 -20 20 {lab=EN}
N -20 20 -20 100 {lab=EN}
N -100 20 -20 20 {lab=EN}
C {lab_pin.sym} -100 20 0 0 {name=l15 sig_type=std_logic lab=EN}
N 20 -30 20 20 {lab=EN_B}
N 20 20 20 70 {lab=EN_B}
N 20 20 180 20 {lab=EN_B}
C {lab_pin.sym} 100 20 0 1 {name=l16 sig_type=std_logic lab=EN_B}
N 180 -60 180 20 {lab=EN_B}
N 180 20 180 100 {lab=EN_B}
N 220 -30 220 20 {lab=ENI}
N 220 20 220 70 {lab=ENI}
N 220 20 400 20 {lab=ENI}
C {lab_pin.sym} 310 20 0 1 {name=l17 sig_type=std_logic lab=ENI}
N 440 100 480 100 {lab=REF_OK}
C {lab_pin.sym} 440 100 0 0 {name=l18 sig_type=std_logic lab=REF_OK}
N 480 -60 480 100 {lab=REF_OK}
N 480 100 920 100 {lab=REF_OK}
N 400 20 400 190 {lab=ENI}
N 400 190 620 190 {lab=ENI}
N 620 -60 620 190 {lab=ENI}
N 620 190 920 190 {lab=ENI}
N 700 280 760 280 {lab=UV_OK}
C {lab_pin.sym} 700 280 0 0 {name=l19 sig_type=std_logic lab=UV_OK}
N 760 -60 760 280 {lab=UV_OK}
N 760 280 920 280 {lab=UV_OK}
N 520 -30 520 20 {lab=RDY_B}
N 660 -30 660 20 {lab=RDY_B}
N 800 -30 800 20 {lab=RDY_B}
N 520 20 660 20 {lab=RDY_B}
N 660 20 800 20 {lab=RDY_B}
N 800 20 960 20 {lab=RDY_B}
N 960 20 960 70 {lab=RDY_B}
N 960 20 1280 20 {lab=RDY_B}
C {lab_pin.sym} 1120 20 0 1 {name=l20 sig_type=std_logic lab=RDY_B}
N 960 130 960 160 {lab=X1}
C {lab_wire.sym} 960 145 0 0 {name=l21 sig_type=std_logic lab=X1}
N 960 220 960 250 {lab=X2}
C {lab_wire.sym} 960 235 0 0 {name=l22 sig_type=std_logic lab=X2}
N 1280 -60 1280 20 {lab=RDY_B}
N 1280 20 1280 100 {lab=RDY_B}
N 1320 -30 1320 20 {lab=RDY}
N 1320 20 1320 70 {lab=RDY}
N 1320 20 1440 20 {lab=RDY}
C {lab_pin.sym} 1440 20 0 1 {name=l23 sig_type=std_logic lab=RDY}
