v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
ldo_pass  PMOS pass device, compensation capacitors and RDY clamp
======================================================================} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=RDY}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=GATE}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VOUT}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=CX}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 0 {name=MCL L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clamp (R8, R9): RDY low pulls GATE to VIN, pass off; off leakage pA} 170 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -140 2 0 {name=CGA model=cap_mim_m3_1 W=22.57 L=22.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -140 2 0 {name=CGB model=cap_mim_m3_1 W=22.57 L=22.57 MF=1 spiceprefix=X}
T {CG 2.07 pF as 2 units of 22.57 x 22.57 (the kit's cell stops at 30 um), top plate on GATE: damps the cascode's local loop (+17 dB at 100 kHz without it, ss_cold); holds GATE to VIN on line steps} 280 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -160 0 0 {name=MPASS L=0.5 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pass 200/0.5 as 10 fingers of 20: 1.05 uA at VSG 0.85 V (GATE 0.65 V at VIN 1.5 V, ss_cold); off 77 pA at ff_hot; not lvt (6 nA per 10 um)} 760 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 20 0 0 {name=CC1 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 20 0 0 {name=CC2 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 20 0 0 {name=CC3 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 20 0 0 {name=CC4 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 20 0 0 {name=CC5 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 20 0 0 {name=CC6 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 20 0 0 {name=CC7 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 20 0 0 {name=CC8 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 20 0 0 {name=CC9 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
T {Cc 14.9 pF as 9 units of 28.6 x 28.6 (4 x 43 x 43 before; the kit's cell stops at 30 um), CX (ldo_ea's cascode source) to VOUT, top plate on CX; no Rz: no RHP zero} 840 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -160 0 0 {name=l1 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 0 -260 0 0 {name=l2 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 -40 0 0 {name=l3 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1700 -60 0 1 {name=l4 sig_type=std_logic lab=CX}
C {lab_pin.sym} 1700 80 0 1 {name=l5 sig_type=std_logic lab=VOUT}
N 120 -190 120 -260 {lab=VIN}
N 120 -160 150 -160 {lab=VIN}
N 150 -160 150 -260 {lab=VIN}
N 0 -160 80 -160 {lab=RDY}
N 120 -130 120 -40 {lab=GATE}
N 340 -170 340 -260 {lab=VIN}
N 340 -110 340 -40 {lab=GATE}
N 440 -170 440 -260 {lab=VIN}
N 440 -110 440 -40 {lab=GATE}
N 720 -190 720 -260 {lab=VIN}
N 720 -160 750 -160 {lab=VIN}
N 750 -160 750 -260 {lab=VIN}
N 620 -40 620 -160 {lab=GATE}
N 620 -160 680 -160 {lab=GATE}
N 720 -130 720 80 {lab=VOUT}
N 0 -260 120 -260 {lab=VIN}
N 120 -260 150 -260 {lab=VIN}
N 150 -260 340 -260 {lab=VIN}
N 340 -260 440 -260 {lab=VIN}
N 440 -260 720 -260 {lab=VIN}
N 720 -260 750 -260 {lab=VIN}
N 0 -40 120 -40 {lab=GATE}
N 120 -40 340 -40 {lab=GATE}
N 340 -40 440 -40 {lab=GATE}
N 440 -40 620 -40 {lab=GATE}
N 840 -10 840 -60 {lab=CX}
N 840 50 840 80 {lab=VOUT}
N 940 -10 940 -60 {lab=CX}
N 940 50 940 80 {lab=VOUT}
N 1040 -10 1040 -60 {lab=CX}
N 1040 50 1040 80 {lab=VOUT}
N 1140 -10 1140 -60 {lab=CX}
N 1140 50 1140 80 {lab=VOUT}
N 1240 -10 1240 -60 {lab=CX}
N 1240 50 1240 80 {lab=VOUT}
N 1340 -10 1340 -60 {lab=CX}
N 1340 50 1340 80 {lab=VOUT}
N 1440 -10 1440 -60 {lab=CX}
N 1440 50 1440 80 {lab=VOUT}
N 1540 -10 1540 -60 {lab=CX}
N 1540 50 1540 80 {lab=VOUT}
N 1640 -10 1640 -60 {lab=CX}
N 1640 50 1640 80 {lab=VOUT}
N 840 -60 940 -60 {lab=CX}
N 940 -60 1040 -60 {lab=CX}
N 1040 -60 1140 -60 {lab=CX}
N 1140 -60 1240 -60 {lab=CX}
N 1240 -60 1340 -60 {lab=CX}
N 1340 -60 1440 -60 {lab=CX}
N 1440 -60 1540 -60 {lab=CX}
N 1540 -60 1640 -60 {lab=CX}
N 1640 -60 1700 -60 {lab=CX}
N 720 80 840 80 {lab=VOUT}
N 840 80 940 80 {lab=VOUT}
N 940 80 1040 80 {lab=VOUT}
N 1040 80 1140 80 {lab=VOUT}
N 1140 80 1240 80 {lab=VOUT}
N 1240 80 1340 80 {lab=VOUT}
N 1340 80 1440 80 {lab=VOUT}
N 1440 80 1540 80 {lab=VOUT}
N 1540 80 1640 80 {lab=VOUT}
N 1640 80 1700 80 {lab=VOUT}
