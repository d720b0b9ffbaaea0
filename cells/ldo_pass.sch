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
T {MCL clamp (R8, R9): RDY low pulls GATE to VIN, pass off; off leakage pA} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -140 2 0 {name=CGA model=cap_mim_m3_1 W=22.57 L=22.57 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -140 2 0 {name=CGB model=cap_mim_m3_1 W=22.57 L=22.57 MF=1 spiceprefix=X}
T {CG 2.07 pF as 2 units of 22.57 x 22.57 (the kit's cell stops at 30 um), top plate on GATE: damps the cascode's local loop (+17 dB at 100 kHz without it, ss_cold); holds GATE to VIN on line steps} 300 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -160 0 0 {name=MPASS L=0.5 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pass 200/0.5 as 10 fingers of 20: 1.05 uA at VSG 0.85 V (GATE 0.65 V at VIN 1.5 V, ss_cold); off 77 pA at ff_hot; not lvt (6 nA per 10 um)} 880 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 20 0 0 {name=CC1 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 20 0 0 {name=CC2 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 20 0 0 {name=CC3 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 20 0 0 {name=CC4 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 20 0 0 {name=CC5 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 20 0 0 {name=CC6 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 20 0 0 {name=CC7 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 20 0 0 {name=CC8 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 20 0 0 {name=CC9 model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
T {Cc 14.9 pF as 9 units of 28.6 x 28.6 (4 x 43 x 43 before; the kit's cell stops at 30 um), CX (ldo_ea's cascode source) to VOUT, top plate on CX; no Rz: no RHP zero} 1000 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -160 0 0 {name=l1 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 0 -260 0 0 {name=l2 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 -40 0 0 {name=l3 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2180 -60 0 1 {name=l4 sig_type=std_logic lab=CX}
C {lab_pin.sym} 2180 80 0 1 {name=l5 sig_type=std_logic lab=VOUT}
N 120 -190 120 -260 {lab=VIN}
N 120 -160 150 -160 {lab=VIN}
N 150 -160 150 -260 {lab=VIN}
N 0 -160 80 -160 {lab=RDY}
N 120 -130 120 -40 {lab=GATE}
N 360 -170 360 -260 {lab=VIN}
N 360 -110 360 -40 {lab=GATE}
N 520 -170 520 -260 {lab=VIN}
N 520 -110 520 -40 {lab=GATE}
N 840 -190 840 -260 {lab=VIN}
N 840 -160 870 -160 {lab=VIN}
N 870 -160 870 -260 {lab=VIN}
N 720 -40 720 -160 {lab=GATE}
N 720 -160 800 -160 {lab=GATE}
N 840 -130 840 80 {lab=VOUT}
N 0 -260 120 -260 {lab=VIN}
N 120 -260 150 -260 {lab=VIN}
N 150 -260 360 -260 {lab=VIN}
N 360 -260 520 -260 {lab=VIN}
N 520 -260 840 -260 {lab=VIN}
N 840 -260 870 -260 {lab=VIN}
N 0 -40 120 -40 {lab=GATE}
N 120 -40 360 -40 {lab=GATE}
N 360 -40 520 -40 {lab=GATE}
N 520 -40 720 -40 {lab=GATE}
N 1000 -10 1000 -60 {lab=CX}
N 1000 50 1000 80 {lab=VOUT}
N 1140 -10 1140 -60 {lab=CX}
N 1140 50 1140 80 {lab=VOUT}
N 1280 -10 1280 -60 {lab=CX}
N 1280 50 1280 80 {lab=VOUT}
N 1420 -10 1420 -60 {lab=CX}
N 1420 50 1420 80 {lab=VOUT}
N 1560 -10 1560 -60 {lab=CX}
N 1560 50 1560 80 {lab=VOUT}
N 1700 -10 1700 -60 {lab=CX}
N 1700 50 1700 80 {lab=VOUT}
N 1840 -10 1840 -60 {lab=CX}
N 1840 50 1840 80 {lab=VOUT}
N 1980 -10 1980 -60 {lab=CX}
N 1980 50 1980 80 {lab=VOUT}
N 2120 -10 2120 -60 {lab=CX}
N 2120 50 2120 80 {lab=VOUT}
N 1000 -60 1140 -60 {lab=CX}
N 1140 -60 1280 -60 {lab=CX}
N 1280 -60 1420 -60 {lab=CX}
N 1420 -60 1560 -60 {lab=CX}
N 1560 -60 1700 -60 {lab=CX}
N 1700 -60 1840 -60 {lab=CX}
N 1840 -60 1980 -60 {lab=CX}
N 1980 -60 2120 -60 {lab=CX}
N 2120 -60 2180 -60 {lab=CX}
N 840 80 1000 80 {lab=VOUT}
N 1000 80 1140 80 {lab=VOUT}
N 1140 80 1280 80 {lab=VOUT}
N 1280 80 1420 80 {lab=VOUT}
N 1420 80 1560 80 {lab=VOUT}
N 1560 80 1700 80 {lab=VOUT}
N 1700 80 1840 80 {lab=VOUT}
N 1840 80 1980 80 {lab=VOUT}
N 1980 80 2120 80 {lab=VOUT}
N 2120 80 2180 80 {lab=VOUT}
