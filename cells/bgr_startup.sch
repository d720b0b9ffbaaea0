v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
bgr_startup  start-up kick, core-current detector and REF_OK delay (R1)
======================================================================} 0 -230 0 0 0.35 0.35 {}
C {iopin.sym} -200 -310 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=GND}
C {ipin.sym} -200 -250 0 0 {name=p3 lab=ENI}
C {iopin.sym} -200 -220 0 0 {name=p4 lab=VG}
C {iopin.sym} -200 -190 0 0 {name=p5 lab=VA}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=IB_DET}
C {opin.sym} -200 -130 0 0 {name=p7 lab=REF_OK}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=RD W=0.35 L=14223 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=IB_DET}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=GND}
T {RD: 105 MOhm sink, 48-strip serpentine; 1 V at 10 nA in regulation, under 0.3 V in the resistor-only state (R1)} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CD model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=IB_DET}
C {lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=GND}
T {CD: filters the detector node} 360 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=N1 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l6 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=IB_DET}
C {lab_pin.sym} 620 30 0 1 {name=l8 sig_type=std_logic lab=GND}
C {lab_pin.sym} 620 0 0 1 {name=l9 sig_type=std_logic lab=GND}
T {N1: standard Vt, trips at about 0.6 V, i.e. 6 nA into RD} 660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 0 0 0 {name=P1 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 0 0 0 {name=l11 sig_type=std_logic lab=IB_DET}
C {lab_pin.sym} 920 -30 0 1 {name=l12 sig_type=std_logic lab=XP}
C {lab_pin.sym} 920 0 0 1 {name=l13 sig_type=std_logic lab=VIN}
T {P1, P1B: hvt, 40 um long: under 4 nA at ff_hot with 1 V on the gate} 960 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 260 0 0 {name=P1B W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l14 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 260 0 0 {name=l15 sig_type=std_logic lab=IB_DET}
C {lab_pin.sym} 20 230 0 1 {name=l16 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 260 0 1 {name=l17 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=CX model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l18 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 300 290 0 0 {name=l19 sig_type=std_logic lab=X}
T {CX: 0.2 pF from VIN: X follows a VIN ramp while the hvt pull-up is off (VIN < 1 V): REF_OK low, kick armed} 360 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=N2 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l20 sig_type=std_logic lab=XB}
C {lab_pin.sym} 580 260 0 0 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 290 0 1 {name=l22 sig_type=std_logic lab=GND}
C {lab_pin.sym} 620 260 0 1 {name=l23 sig_type=std_logic lab=GND}
T {XB = not X: high once the core current flows} 660 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=P2 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l24 sig_type=std_logic lab=XB}
C {lab_pin.sym} 880 260 0 0 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 230 0 1 {name=l26 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 920 260 0 1 {name=l27 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=N3 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l28 sig_type=std_logic lab=KB}
C {lab_pin.sym} -20 520 0 0 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 550 0 1 {name=l30 sig_type=std_logic lab=N3}
C {lab_pin.sym} 20 520 0 1 {name=l31 sig_type=std_logic lab=GND}
T {KB = nand(X, ENI)} 60 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=N4 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l32 sig_type=std_logic lab=N3}
C {lab_pin.sym} 280 520 0 0 {name=l33 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 320 550 0 1 {name=l34 sig_type=std_logic lab=GND}
C {lab_pin.sym} 320 520 0 1 {name=l35 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=P3 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 550 0 1 {name=l36 sig_type=std_logic lab=KB}
C {lab_pin.sym} 580 520 0 0 {name=l37 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 490 0 1 {name=l38 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 620 520 0 1 {name=l39 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=P4 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 550 0 1 {name=l40 sig_type=std_logic lab=KB}
C {lab_pin.sym} 880 520 0 0 {name=l41 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 920 490 0 1 {name=l42 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 920 520 0 1 {name=l43 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=N5 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l44 sig_type=std_logic lab=K}
C {lab_pin.sym} -20 780 0 0 {name=l45 sig_type=std_logic lab=KB}
C {lab_pin.sym} 20 810 0 1 {name=l46 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 780 0 1 {name=l47 sig_type=std_logic lab=GND}
T {K = X and ENI: the kick gate} 60 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=P5 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 810 0 1 {name=l48 sig_type=std_logic lab=K}
C {lab_pin.sym} 280 780 0 0 {name=l49 sig_type=std_logic lab=KB}
C {lab_pin.sym} 320 750 0 1 {name=l50 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 320 780 0 1 {name=l51 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=N6 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l52 sig_type=std_logic lab=OKB}
C {lab_pin.sym} 580 780 0 0 {name=l53 sig_type=std_logic lab=XB}
C {lab_pin.sym} 620 810 0 1 {name=l54 sig_type=std_logic lab=N6}
C {lab_pin.sym} 620 780 0 1 {name=l55 sig_type=std_logic lab=GND}
T {OKB = nand(XB, ENI): low while the current flows and EN is high} 660 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=N7 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l56 sig_type=std_logic lab=N6}
C {lab_pin.sym} 880 780 0 0 {name=l57 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 920 810 0 1 {name=l58 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 780 0 1 {name=l59 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=P6 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l60 sig_type=std_logic lab=OKB}
C {lab_pin.sym} -20 1040 0 0 {name=l61 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 1010 0 1 {name=l62 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 1040 0 1 {name=l63 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=P7 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l64 sig_type=std_logic lab=OKB}
C {lab_pin.sym} 280 1040 0 0 {name=l65 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 320 1010 0 1 {name=l66 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 320 1040 0 1 {name=l67 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=PC W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l68 sig_type=std_logic lab=DC}
C {lab_pin.sym} 580 1040 0 0 {name=l69 sig_type=std_logic lab=OKB}
C {lab_pin.sym} 620 1010 0 1 {name=l70 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 620 1040 0 1 {name=l71 sig_type=std_logic lab=VIN}
T {PC, RDL, CDL: REF_OK about 0.3 ms after the current: VREF settled from the kick before the release (R8)} 660 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 900 1040 0 0 {name=RDL W=0.35 L=6775 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1010 0 0 {name=l72 sig_type=std_logic lab=DC}
C {lab_pin.sym} 900 1070 0 0 {name=l73 sig_type=std_logic lab=DL}
C {lab_pin.sym} 880 1040 0 0 {name=l74 sig_type=std_logic lab=GND}
T {RDL: 50 MOhm, a serpentine of ten strips} 960 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=NC W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l79 sig_type=std_logic lab=DL}
C {lab_pin.sym} 280 1300 0 0 {name=l80 sig_type=std_logic lab=OKB}
C {lab_pin.sym} 320 1330 0 1 {name=l81 sig_type=std_logic lab=GND}
C {lab_pin.sym} 320 1300 0 1 {name=l82 sig_type=std_logic lab=GND}
T {NC: empties CDL at once when EN falls or the current is lost} 360 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=N8 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l83 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 580 1300 0 0 {name=l84 sig_type=std_logic lab=DL}
C {lab_pin.sym} 620 1330 0 1 {name=l85 sig_type=std_logic lab=N8S}
C {lab_pin.sym} 620 1300 0 1 {name=l86 sig_type=std_logic lab=GND}
T {N8, N8B, P8, P8B: stacks of two 8 um devices, about 0.1 uA crossing current on the slow DL ramp (one 0.42/20 nfet_01v8 stalls ngspice at ss_cold)} 660 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=N8B W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l87 sig_type=std_logic lab=N8S}
C {lab_pin.sym} 880 1300 0 0 {name=l88 sig_type=std_logic lab=DL}
C {lab_pin.sym} 920 1330 0 1 {name=l89 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 1300 0 1 {name=l90 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=P8 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l91 sig_type=std_logic lab=DLB}
C {lab_pin.sym} -20 1560 0 0 {name=l92 sig_type=std_logic lab=DL}
C {lab_pin.sym} 20 1530 0 1 {name=l93 sig_type=std_logic lab=P8S}
C {lab_pin.sym} 20 1560 0 1 {name=l94 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 300 1560 0 0 {name=P8B W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1590 0 1 {name=l95 sig_type=std_logic lab=P8S}
C {lab_pin.sym} 280 1560 0 0 {name=l96 sig_type=std_logic lab=DL}
C {lab_pin.sym} 320 1530 0 1 {name=l97 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 320 1560 0 1 {name=l98 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=N9 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l99 sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 580 1560 0 0 {name=l100 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 620 1590 0 1 {name=l101 sig_type=std_logic lab=GND}
C {lab_pin.sym} 620 1560 0 1 {name=l102 sig_type=std_logic lab=GND}
T {REF_OK: low at VIN = 0, while EN is low and until the delay has run (R1)} 660 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1560 0 0 {name=P9 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1590 0 1 {name=l103 sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 880 1560 0 0 {name=l104 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 920 1530 0 1 {name=l105 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 920 1560 0 1 {name=l106 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=NK W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l107 sig_type=std_logic lab=KD}
C {lab_pin.sym} -20 1820 0 0 {name=l108 sig_type=std_logic lab=K}
C {lab_pin.sym} 20 1850 0 1 {name=l109 sig_type=std_logic lab=VA}
C {lab_pin.sym} 20 1820 0 1 {name=l110 sig_type=std_logic lab=GND}
T {NK: the kick, VG into VA through RK; in regulation Vgs = -VA, so it passes pA (R1)} 60 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 1820 0 0 {name=RK W=0.35 L=1355 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1790 0 0 {name=l111 sig_type=std_logic lab=VG}
C {lab_pin.sym} 300 1850 0 0 {name=l112 sig_type=std_logic lab=KD}
C {lab_pin.sym} 280 1820 0 0 {name=l113 sig_type=std_logic lab=GND}
T {RK: 10 MOhm, two-strip serpentine: kick under 0.2 uA (NK alone pulled VG 1 V down in the 13 us detection, VREF to 0.86 V at ff_hot)} 360 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=CDLA W=10 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l201 sig_type=std_logic lab=GND}
C {lab_pin.sym} -20 2400 0 0 {name=l202 sig_type=std_logic lab=DL}
C {lab_pin.sym} 20 2430 0 1 {name=l203 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 2400 0 1 {name=l204 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=CDLB W=10 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l205 sig_type=std_logic lab=GND}
C {lab_pin.sym} 280 2400 0 0 {name=l206 sig_type=std_logic lab=DL}
C {lab_pin.sym} 320 2430 0 1 {name=l207 sig_type=std_logic lab=GND}
C {lab_pin.sym} 320 2400 0 1 {name=l208 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=CDLC W=10 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l209 sig_type=std_logic lab=GND}
C {lab_pin.sym} 580 2400 0 0 {name=l210 sig_type=std_logic lab=DL}
C {lab_pin.sym} 620 2430 0 1 {name=l211 sig_type=std_logic lab=GND}
C {lab_pin.sym} 620 2400 0 1 {name=l212 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=CDLD W=10 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l213 sig_type=std_logic lab=GND}
C {lab_pin.sym} 880 2400 0 0 {name=l214 sig_type=std_logic lab=DL}
C {lab_pin.sym} 920 2430 0 1 {name=l215 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 2400 0 1 {name=l216 sig_type=std_logic lab=GND}
T {CDLA-D: 7 pF MOS capacitor in four 10/20 gates, tau = 0.35 ms} 1200 2440 0 0 0.15 0.15 {}
