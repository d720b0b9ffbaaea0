v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
ldo_pass  PMOS pass device, compensation capacitor and RDY clamp
======================================================================} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=RDY}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=GATE}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VOUT}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=CX}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPASS L=0.5 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 320 -30 0 1 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {pass 200/0.5 nf 10: 1.05 uA at VSG 0.85 V (GATE 0.65 V at VIN 1.5 V, ss_cold); off 77 pA at ff_hot; not lvt (6 nA per 10 um)} 360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MCL L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 20 -230 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=VIN}
T {clamp (R8, R9): RDY low pulls GATE to VIN, pass off; off leakage pA} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CC1 model=cap_mim_m3_1 W=43 L=43 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=CX}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=VOUT}
T {Cc: 4 x 43x43 mim = 14.9 pF, CX (ldo_ea cascode source) to VOUT, bottom plate c1 on VOUT; no Rz: no RHP zero} 660 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CC2 model=cap_mim_m3_1 W=43 L=43 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l11 sig_type=std_logic lab=CX}
C {lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CC3 model=cap_mim_m3_1 W=43 L=43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 sig_type=std_logic lab=CX}
C {lab_pin.sym} 1000 30 0 0 {name=l14 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CC4 model=cap_mim_m3_1 W=43 L=43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 sig_type=std_logic lab=CX}
C {lab_pin.sym} 1200 30 0 0 {name=l16 sig_type=std_logic lab=VOUT}
C {capa.sym} -400 500 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -400 470 0 0 {name=l20 sig_type=std_logic lab=RDY}
C {lab_pin.sym} -400 530 0 0 {name=l21 sig_type=std_logic lab=VIN}
C {capa.sym} -320 500 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -320 470 0 0 {name=l22 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -320 530 0 0 {name=l23 sig_type=std_logic lab=VIN}
C {capa.sym} -240 500 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -240 470 0 0 {name=l24 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -240 530 0 0 {name=l25 sig_type=std_logic lab=VIN}
T {wire load estimates (each Cw), returned to VIN: no GND pin} -400 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 250 0 0 {name=CG model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l_cg_t sig_type=std_logic lab=GATE}
C {lab_pin.sym} 600 280 0 0 {name=l_cg_b sig_type=std_logic lab=VIN}
T {CG 2 pF, GATE to VIN: damps the cascode's local loop (+17 dB at 100 kHz without it, ss_cold); holds GATE to VIN on line steps} 660 210 0 0 0.2 0.2 {}
