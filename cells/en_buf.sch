v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
en_buf  enable buffer and ready gate
======================================================================} -400 -320 0 0 0.35 0.35 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=GND}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=REF_OK}
C {opin.sym} -400 160 0 0 {name=p5 lab=ENI}
C {opin.sym} -400 200 0 0 {name=p6 lab=EN_B}
C {opin.sym} -400 240 0 0 {name=p7 lab=RDY}
C {opin.sym} -400 280 0 0 {name=p8 lab=RDY_B}
C {ipin.sym} -400 320 0 0 {name=p9 lab=UV_OK}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {EN input inverter; no pull-up: EN must be driven
all L >= 0.5: ~4 pA off at ff_hot (an L 0.15 pfet leaks ~2 nA)} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MP1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 30 0 1 {name=l5 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 430 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 470 -30 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 470 0 0 1 {name=l8 sig_type=std_logic lab=VIN}
T {2x the NMOS width: threshold near VIN/2
EN_B drives 50 fF in ~10 ns} 510 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l9 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 880 0 0 0 {name=l10 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 920 30 0 1 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=GND}
T {second inverter restores EN: ENI} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 0 0 0 {name=MP2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 30 0 1 {name=l13 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1330 0 0 0 {name=l14 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 1370 -30 0 1 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1370 0 0 1 {name=l16 sig_type=std_logic lab=VIN}
T {as MP1} 1410 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN3 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 sig_type=std_logic lab=RDY_B}
C {lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 1820 30 0 1 {name=l19 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1820 0 0 1 {name=l20 sig_type=std_logic lab=GND}
T {NAND3 REF_OK input; L=4 limits crossing
current while REF_OK rises over us} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 0 0 0 {name=MN4 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 1 {name=l21 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2230 0 0 0 {name=l22 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2270 30 0 1 {name=l23 sig_type=std_logic lab=X2}
C {lab_pin.sym} 2270 0 0 1 {name=l24 sig_type=std_logic lab=GND}
T {NAND3 ENI input, below MN3} 2310 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP3 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=RDY_B}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VIN}
T {NAND3 REF_OK input, L=4 as MN3} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 300 0 0 {name=MP4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 330 0 1 {name=l29 sig_type=std_logic lab=RDY_B}
C {lab_pin.sym} 430 300 0 0 {name=l30 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 470 270 0 1 {name=l31 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 470 300 0 1 {name=l32 sig_type=std_logic lab=VIN}
T {NAND3 ENI input} 510 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MN5 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l33 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 880 300 0 0 {name=l34 sig_type=std_logic lab=RDY_B}
C {lab_pin.sym} 920 330 0 1 {name=l35 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 300 0 1 {name=l36 sig_type=std_logic lab=GND}
T {RDY = ENI AND REF_OK AND UV_OK; L=1 keeps
crossing current small on a slow RDY_B edge} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 300 0 0 {name=MP5 L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 330 0 1 {name=l37 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 1330 300 0 0 {name=l38 sig_type=std_logic lab=RDY_B}
C {lab_pin.sym} 1370 270 0 1 {name=l39 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1370 300 0 1 {name=l40 sig_type=std_logic lab=VIN}
T {RDY drives the clamp gate and tail switch (50 fF)} 1410 240 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 670 0 0 {name=l41 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 730 0 0 {name=l42 sig_type=std_logic lab=GND}
T {wire load estimates (each CW)} 15 735 0 0 0.15 0.15 {}
C {capa.sym} 150 700 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 150 670 0 0 {name=l43 sig_type=std_logic lab=EN}
C {lab_pin.sym} 150 730 0 0 {name=l44 sig_type=std_logic lab=GND}
C {capa.sym} 300 700 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 670 0 0 {name=l45 sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 300 730 0 0 {name=l46 sig_type=std_logic lab=GND}
C {capa.sym} 450 700 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 450 670 0 0 {name=l47 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 450 730 0 0 {name=l48 sig_type=std_logic lab=GND}
C {capa.sym} 600 700 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 670 0 0 {name=l49 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 600 730 0 0 {name=l50 sig_type=std_logic lab=GND}
C {capa.sym} 750 700 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 750 670 0 0 {name=l51 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 750 730 0 0 {name=l52 sig_type=std_logic lab=GND}
C {capa.sym} 900 700 0 0 {name=CW7 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 670 0 0 {name=l53 sig_type=std_logic lab=RDY_B}
C {lab_pin.sym} 900 730 0 0 {name=l54 sig_type=std_logic lab=GND}
C {capa.sym} 1050 700 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1050 670 0 0 {name=l55 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1050 730 0 0 {name=l56 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MN6 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l_MN6_t sig_type=std_logic lab=X2}
C {lab_pin.sym} 2680 0 0 0 {name=l_MN6_g sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} 2720 30 0 1 {name=l_MN6_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 2720 0 0 1 {name=l_MN6_w sig_type=std_logic lab=GND}
T {NAND3 UV_OK input, below MN4} 2760 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=MP6 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l_MP6_t sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2680 300 0 0 {name=l_MP6_g sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} 2720 330 0 1 {name=l_MP6_b sig_type=std_logic lab=RDY_B}
C {lab_pin.sym} 2720 300 0 1 {name=l_MP6_w sig_type=std_logic lab=VIN}
T {NAND3 UV_OK input} 2760 260 0 0 0.2 0.2 {}
C {capa.sym} 1200 700 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 670 0 0 {name=l_cw9 sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} 1200 730 0 0 {name=l_cw9n sig_type=std_logic lab=GND}
