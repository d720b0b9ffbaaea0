v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
bgr_core  nanoamp current-mode (Banba) bandgap core, 0.5 V
======================================================================} -1000 -900 0 0 0.35 0.35 {}
C {iopin.sym} -1300 -900 0 0 {name=p1 lab=VIN}
C {iopin.sym} -1300 -870 0 0 {name=p2 lab=GND}
C {ipin.sym} -1300 -840 0 0 {name=p3 lab=ENI}
C {iopin.sym} -1300 -810 0 0 {name=p4 lab=VG}
C {iopin.sym} -1300 -780 0 0 {name=p5 lab=VA}
C {iopin.sym} -1300 -750 0 0 {name=p6 lab=VB}
C {opin.sym} -1300 -720 0 0 {name=p7 lab=VREF}
C {opin.sym} -1300 -690 0 0 {name=p8 lab=IB_EA}
C {opin.sym} -1300 -660 0 0 {name=p9 lab=IB_PG}
C {opin.sym} -1300 -630 0 0 {name=p10 lab=IB_AMP}
C {opin.sym} -1300 -600 0 0 {name=p11 lab=IB_DET}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=P1A W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 1 {name=P1B W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=P2A W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 0 0 1 {name=P2B W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=P3A W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 0 0 1 {name=P3B W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=P4A W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 0 0 1 {name=P4B W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=P5A W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 1 {name=P5B W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=P6A W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 0 0 1 {name=P6B W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=P7A W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 0 0 1 {name=P7B W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 50 -440 0 0 {name=RS1_1 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 50 -340 0 0 {name=RS1_2 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 50 -240 0 0 {name=RS1_3 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 50 -140 0 0 {name=RS1_4 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 350 -440 0 0 {name=RS2_1 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 350 -340 0 0 {name=RS2_2 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 350 -240 0 0 {name=RS2_3 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 350 -140 0 0 {name=RS2_4 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 650 -440 0 0 {name=RS3_1 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 650 -340 0 0 {name=RS3_2 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 650 -240 0 0 {name=RS3_3 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 650 -140 0 0 {name=RS3_4 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 950 -440 0 0 {name=RS4_1 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 950 -340 0 0 {name=RS4_2 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 950 -240 0 0 {name=RS4_3 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 950 -140 0 0 {name=RS4_4 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1250 -440 0 0 {name=RS5_1 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1250 -340 0 0 {name=RS5_2 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1250 -240 0 0 {name=RS5_3 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1250 -140 0 0 {name=RS5_4 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1550 -440 0 0 {name=RS6_1 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1550 -340 0 0 {name=RS6_2 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1550 -240 0 0 {name=RS6_3 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1550 -140 0 0 {name=RS6_4 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1850 -440 0 0 {name=RS7_1 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1850 -340 0 0 {name=RS7_2 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1850 -240 0 0 {name=RS7_3 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1850 -140 0 0 {name=RS7_4 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 -300 2 0 {name=CVG1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -320 -300 2 0 {name=CVG2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 -300 2 0 {name=CVG3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 -300 2 0 {name=CVG4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -880 -250 0 0 {name=PEN W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=CREF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 60 2680 0 0 {name=R1_1 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 150 2680 0 0 {name=R1_2 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 60 2820 0 0 {name=R3_1 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 150 2820 0 0 {name=R3_2 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 240 2820 0 0 {name=R3_3 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 330 2820 0 0 {name=R3_4 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 420 2820 0 0 {name=R3_5 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 510 2820 0 0 {name=R3_6 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 600 2820 0 0 {name=R3_7 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 690 2820 0 0 {name=R3_8 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 780 2820 0 0 {name=R3_9 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 870 2820 0 0 {name=R3_10 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 960 2820 0 0 {name=R3_11 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1050 2820 0 0 {name=R3_12 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1140 2820 0 0 {name=R3_13 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1230 2820 0 0 {name=R3_14 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1320 2820 0 0 {name=R3_15 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 60 2960 0 0 {name=R2A_1 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 150 2960 0 0 {name=R2A_2 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 240 2960 0 0 {name=R2A_3 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 330 2960 0 0 {name=R2A_4 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 420 2960 0 0 {name=R2A_5 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 510 2960 0 0 {name=R2A_6 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 600 2960 0 0 {name=R2A_7 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 690 2960 0 0 {name=R2A_8 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 780 2960 0 0 {name=R2A_9 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 870 2960 0 0 {name=R2A_10 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 960 2960 0 0 {name=R2A_11 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1050 2960 0 0 {name=R2A_12 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1140 2960 0 0 {name=R2A_13 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1230 2960 0 0 {name=R2A_14 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1320 2960 0 0 {name=R2A_15 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1410 2960 0 0 {name=R2A_16 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 2960 0 0 {name=R2A_17 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1590 2960 0 0 {name=R2A_18 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1680 2960 0 0 {name=R2A_19 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1770 2960 0 0 {name=R2A_20 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1860 2960 0 0 {name=R2A_21 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1950 2960 0 0 {name=R2A_22 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2040 2960 0 0 {name=R2A_23 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2130 2960 0 0 {name=R2A_24 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2220 2960 0 0 {name=R2A_25 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2310 2960 0 0 {name=R2A_26 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 2960 0 0 {name=R2A_27 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 60 3100 0 0 {name=R2B_1 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 150 3100 0 0 {name=R2B_2 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 240 3100 0 0 {name=R2B_3 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 330 3100 0 0 {name=R2B_4 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 420 3100 0 0 {name=R2B_5 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 510 3100 0 0 {name=R2B_6 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 600 3100 0 0 {name=R2B_7 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 690 3100 0 0 {name=R2B_8 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 780 3100 0 0 {name=R2B_9 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 870 3100 0 0 {name=R2B_10 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 960 3100 0 0 {name=R2B_11 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1050 3100 0 0 {name=R2B_12 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1140 3100 0 0 {name=R2B_13 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1230 3100 0 0 {name=R2B_14 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1320 3100 0 0 {name=R2B_15 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1410 3100 0 0 {name=R2B_16 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 3100 0 0 {name=R2B_17 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1590 3100 0 0 {name=R2B_18 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1680 3100 0 0 {name=R2B_19 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1770 3100 0 0 {name=R2B_20 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1860 3100 0 0 {name=R2B_21 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1950 3100 0 0 {name=R2B_22 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2040 3100 0 0 {name=R2B_23 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2130 3100 0 0 {name=R2B_24 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2220 3100 0 0 {name=R2B_25 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2310 3100 0 0 {name=R2B_26 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 3100 0 0 {name=R2B_27 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/pnp_05v5.sym} 60 3300 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 210 3300 0 0 {name=Q2A model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 360 3300 0 0 {name=Q2B model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 510 3300 0 0 {name=Q2C model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 660 3300 0 0 {name=Q2D model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 810 3300 0 0 {name=Q2E model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 960 3300 0 0 {name=Q2F model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1110 3300 0 0 {name=Q2G model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1260 3300 0 0 {name=Q2H model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {P1A, P1B: 4/20 units, 160 um2 in all:
P2/P1 and P3/P1 within 0.45 % (R3);
lvt: headroom at ss_cold (R2)} 90 50 0 0 0.15 0.15 {}
T {P2A, P2B: as P1; own instances (own mismatch draws)} 390 50 0 0 0.15 0.15 {}
T {P3A, P3B: copy into R3 gives VREF} 690 50 0 0 0.15 0.15 {}
T {P4A, P4B: bias copy for ldo_ea (about 10 nA)} 880 50 0 0 0.15 0.15 {}
T {P5A, P5B: bias copy for pg_comp} 1180 50 0 0 0.15 0.15 {}
T {P6A, P6B: tail of bgr_amp from the core (R4)} 1480 50 0 0 0.15 0.15 {}
T {P7A, P7B: two units, 10 nA into the start-up detector (RD 105 MOhm)} 1780 50 0 0 0.15 0.15 {}
T {Mirror: every unit 4/20, the drawn finger; one common-centroid row, P1 in the middle} 2060 -70 0 0 0.2 0.2 {}
T {RS1-RS6: 4 units each, 19.4 MOhm: I*Rs about 0.19 V cuts mirror mismatch fivefold (R3)} 0 -600 0 0 0.15 0.15 {}
T {RS7: 4 units like RS1-RS6: P7 is two units at 10 nA like the others} 1800 -600 0 0 0.15 0.15 {}
T {---- resistors: unit res_xhigh_po 0.35 x 658 um (4.85 MOhm), the drawn segment; whole units only ----} 0 -640 0 0 0.2 0.2 {}
T {CVG1-CVG4: 5 pF, four 25 x 25 um units (kit draws 30 x 30 at most); dominant pole of the loop, 80 deg} -600 -20 0 0 0.15 0.15 {}
T {PEN: VG to VIN while ENI is low; PMOS, so it reaches the rail (R9)} -940 -200 0 1 0.15 0.15 {}
T {R1: 2 units, 9.7 MOhm, VT ln8 / R1 = 5.5 nA PTAT} 0 2610 0 0 0.15 0.15 {}
T {R3: 10 units + 5 in parallel (10.2 units, 49.5 MOhm); R3/R1 = 5.1: VREF = 0.5 V} 0 2750 0 0 0.15 0.15 {}
T {R2A: 25 units + 2 in parallel (25.5 units, 124 MOhm); R2/R1 = 12.75: flat VREF, kit TC restored (R6)} 0 2890 0 0 0.15 0.15 {}
T {R2B: equal to R2A, interdigitated with it} 0 3030 0 0 0.15 0.15 {}
T {Q1: one unit, centre of the 3x3 array; Q2A-Q2H: eight units around it, dVbe = VT ln 8} 0 3230 0 0 0.15 0.15 {}
T {CREF: 1.8 pF, holds VREF against kickback from the gates it feeds} 660 1340 0 0 0.15 0.15 {}
N 20 -30 50 -30 {lab=S1}
N 50 -30 80 -30 {lab=S1}
N 80 -30 140 -30 {lab=S1}
N 20 0 80 0 {lab=VIN}
N 80 0 140 0 {lab=VIN}
N 20 30 80 30 {lab=VA}
N 80 30 140 30 {lab=VA}
N -20 0 -20 -60 {lab=VG}
N -20 -60 80 -60 {lab=VG}
N 80 -60 180 -60 {lab=VG}
N 180 -60 180 0 {lab=VG}
N 320 -30 350 -30 {lab=S2}
N 350 -30 380 -30 {lab=S2}
N 380 -30 440 -30 {lab=S2}
N 320 0 380 0 {lab=VIN}
N 380 0 440 0 {lab=VIN}
N 320 30 380 30 {lab=VB}
N 380 30 440 30 {lab=VB}
N 280 0 280 -60 {lab=VG}
N 280 -60 380 -60 {lab=VG}
N 380 -60 480 -60 {lab=VG}
N 480 -60 480 0 {lab=VG}
N 620 -30 650 -30 {lab=S3}
N 650 -30 680 -30 {lab=S3}
N 680 -30 740 -30 {lab=S3}
N 620 0 680 0 {lab=VIN}
N 680 0 740 0 {lab=VIN}
N 620 30 680 30 {lab=VREF}
N 680 30 740 30 {lab=VREF}
N 580 0 580 -60 {lab=VG}
N 580 -60 680 -60 {lab=VG}
N 680 -60 780 -60 {lab=VG}
N 780 -60 780 0 {lab=VG}
N 920 -30 950 -30 {lab=S4}
N 950 -30 980 -30 {lab=S4}
N 980 -30 1040 -30 {lab=S4}
N 920 0 980 0 {lab=VIN}
N 980 0 1040 0 {lab=VIN}
N 920 30 980 30 {lab=IB_EA}
N 980 30 1040 30 {lab=IB_EA}
N 880 0 880 -60 {lab=VG}
N 880 -60 980 -60 {lab=VG}
N 980 -60 1080 -60 {lab=VG}
N 1080 -60 1080 0 {lab=VG}
N 1220 -30 1250 -30 {lab=S5}
N 1250 -30 1280 -30 {lab=S5}
N 1280 -30 1340 -30 {lab=S5}
N 1220 0 1280 0 {lab=VIN}
N 1280 0 1340 0 {lab=VIN}
N 1220 30 1280 30 {lab=IB_PG}
N 1280 30 1340 30 {lab=IB_PG}
N 1180 0 1180 -60 {lab=VG}
N 1180 -60 1280 -60 {lab=VG}
N 1280 -60 1380 -60 {lab=VG}
N 1380 -60 1380 0 {lab=VG}
N 1520 -30 1550 -30 {lab=S6}
N 1550 -30 1580 -30 {lab=S6}
N 1580 -30 1640 -30 {lab=S6}
N 1520 0 1580 0 {lab=VIN}
N 1580 0 1640 0 {lab=VIN}
N 1520 30 1580 30 {lab=IB_AMP}
N 1580 30 1640 30 {lab=IB_AMP}
N 1480 0 1480 -60 {lab=VG}
N 1480 -60 1580 -60 {lab=VG}
N 1580 -60 1680 -60 {lab=VG}
N 1680 -60 1680 0 {lab=VG}
N 1820 -30 1850 -30 {lab=S7}
N 1850 -30 1880 -30 {lab=S7}
N 1880 -30 1940 -30 {lab=S7}
N 1820 0 1880 0 {lab=VIN}
N 1880 0 1940 0 {lab=VIN}
N 1820 30 1880 30 {lab=IB_DET}
N 1880 30 1940 30 {lab=IB_DET}
N 1780 0 1780 -60 {lab=VG}
N 1780 -60 1880 -60 {lab=VG}
N 1880 -60 1980 -60 {lab=VG}
N 1980 -60 1980 0 {lab=VG}
N 180 -60 280 -60 {lab=VG}
N 480 -60 580 -60 {lab=VG}
N 780 -60 880 -60 {lab=VG}
N 1080 -60 1180 -60 {lab=VG}
N 1380 -60 1480 -60 {lab=VG}
N 1680 -60 1780 -60 {lab=VG}
N 50 -520 50 -470 {lab=VIN}
N 30 -440 10 -440 {lab=GND}
N 50 -410 50 -390 {lab=RS1_1}
N 50 -390 50 -370 {lab=RS1_1}
N 30 -340 10 -340 {lab=GND}
N 50 -310 50 -290 {lab=RS1_2}
N 50 -290 50 -270 {lab=RS1_2}
N 30 -240 10 -240 {lab=GND}
N 50 -210 50 -190 {lab=RS1_3}
N 50 -190 50 -170 {lab=RS1_3}
N 30 -140 10 -140 {lab=GND}
N 10 -440 10 -340 {lab=GND}
N 10 -340 10 -240 {lab=GND}
N 10 -240 10 -140 {lab=GND}
N 50 -110 50 -30 {lab=S1}
N 350 -520 350 -470 {lab=VIN}
N 330 -440 310 -440 {lab=GND}
N 350 -410 350 -390 {lab=RS2_1}
N 350 -390 350 -370 {lab=RS2_1}
N 330 -340 310 -340 {lab=GND}
N 350 -310 350 -290 {lab=RS2_2}
N 350 -290 350 -270 {lab=RS2_2}
N 330 -240 310 -240 {lab=GND}
N 350 -210 350 -190 {lab=RS2_3}
N 350 -190 350 -170 {lab=RS2_3}
N 330 -140 310 -140 {lab=GND}
N 310 -440 310 -340 {lab=GND}
N 310 -340 310 -240 {lab=GND}
N 310 -240 310 -140 {lab=GND}
N 350 -110 350 -30 {lab=S2}
N 650 -520 650 -470 {lab=VIN}
N 630 -440 610 -440 {lab=GND}
N 650 -410 650 -390 {lab=RS3_1}
N 650 -390 650 -370 {lab=RS3_1}
N 630 -340 610 -340 {lab=GND}
N 650 -310 650 -290 {lab=RS3_2}
N 650 -290 650 -270 {lab=RS3_2}
N 630 -240 610 -240 {lab=GND}
N 650 -210 650 -190 {lab=RS3_3}
N 650 -190 650 -170 {lab=RS3_3}
N 630 -140 610 -140 {lab=GND}
N 610 -440 610 -340 {lab=GND}
N 610 -340 610 -240 {lab=GND}
N 610 -240 610 -140 {lab=GND}
N 650 -110 650 -30 {lab=S3}
N 950 -520 950 -470 {lab=VIN}
N 930 -440 910 -440 {lab=GND}
N 950 -410 950 -390 {lab=RS4_1}
N 950 -390 950 -370 {lab=RS4_1}
N 930 -340 910 -340 {lab=GND}
N 950 -310 950 -290 {lab=RS4_2}
N 950 -290 950 -270 {lab=RS4_2}
N 930 -240 910 -240 {lab=GND}
N 950 -210 950 -190 {lab=RS4_3}
N 950 -190 950 -170 {lab=RS4_3}
N 930 -140 910 -140 {lab=GND}
N 910 -440 910 -340 {lab=GND}
N 910 -340 910 -240 {lab=GND}
N 910 -240 910 -140 {lab=GND}
N 950 -110 950 -30 {lab=S4}
N 1250 -520 1250 -470 {lab=VIN}
N 1230 -440 1210 -440 {lab=GND}
N 1250 -410 1250 -390 {lab=RS5_1}
N 1250 -390 1250 -370 {lab=RS5_1}
N 1230 -340 1210 -340 {lab=GND}
N 1250 -310 1250 -290 {lab=RS5_2}
N 1250 -290 1250 -270 {lab=RS5_2}
N 1230 -240 1210 -240 {lab=GND}
N 1250 -210 1250 -190 {lab=RS5_3}
N 1250 -190 1250 -170 {lab=RS5_3}
N 1230 -140 1210 -140 {lab=GND}
N 1210 -440 1210 -340 {lab=GND}
N 1210 -340 1210 -240 {lab=GND}
N 1210 -240 1210 -140 {lab=GND}
N 1250 -110 1250 -30 {lab=S5}
N 1550 -520 1550 -470 {lab=VIN}
N 1530 -440 1510 -440 {lab=GND}
N 1550 -410 1550 -390 {lab=RS6_1}
N 1550 -390 1550 -370 {lab=RS6_1}
N 1530 -340 1510 -340 {lab=GND}
N 1550 -310 1550 -290 {lab=RS6_2}
N 1550 -290 1550 -270 {lab=RS6_2}
N 1530 -240 1510 -240 {lab=GND}
N 1550 -210 1550 -190 {lab=RS6_3}
N 1550 -190 1550 -170 {lab=RS6_3}
N 1530 -140 1510 -140 {lab=GND}
N 1510 -440 1510 -340 {lab=GND}
N 1510 -340 1510 -240 {lab=GND}
N 1510 -240 1510 -140 {lab=GND}
N 1550 -110 1550 -30 {lab=S6}
N 1850 -520 1850 -470 {lab=VIN}
N 1830 -440 1810 -440 {lab=GND}
N 1850 -410 1850 -390 {lab=RS7_1}
N 1850 -390 1850 -370 {lab=RS7_1}
N 1830 -340 1810 -340 {lab=GND}
N 1850 -310 1850 -290 {lab=RS7_2}
N 1850 -290 1850 -270 {lab=RS7_2}
N 1830 -240 1810 -240 {lab=GND}
N 1850 -210 1850 -190 {lab=RS7_3}
N 1850 -190 1850 -170 {lab=RS7_3}
N 1830 -140 1810 -140 {lab=GND}
N 1810 -440 1810 -340 {lab=GND}
N 1810 -340 1810 -240 {lab=GND}
N 1810 -240 1810 -140 {lab=GND}
N 1850 -110 1850 -30 {lab=S7}
N -160 -330 -160 -520 {lab=VIN}
N -160 -270 -160 -60 {lab=VG}
N -320 -330 -320 -520 {lab=VIN}
N -320 -270 -320 -60 {lab=VG}
N -480 -330 -480 -520 {lab=VIN}
N -480 -270 -480 -60 {lab=VG}
N -640 -330 -640 -520 {lab=VIN}
N -640 -270 -640 -60 {lab=VG}
N -860 -280 -860 -520 {lab=VIN}
N -860 -220 -860 -60 {lab=VG}
N -860 -250 -780 -250 {lab=VIN}
N -780 -250 -780 -520 {lab=VIN}
N -960 -60 -860 -60 {lab=VG}
N -860 -60 -640 -60 {lab=VG}
N -640 -60 -480 -60 {lab=VG}
N -480 -60 -320 -60 {lab=VG}
N -320 -60 -160 -60 {lab=VG}
N -160 -60 -20 -60 {lab=VG}
N -960 -520 -860 -520 {lab=VIN}
N -860 -520 -780 -520 {lab=VIN}
N -780 -520 -640 -520 {lab=VIN}
N -640 -520 -480 -520 {lab=VIN}
N -480 -520 -320 -520 {lab=VIN}
N -320 -520 -160 -520 {lab=VIN}
N -160 -520 50 -520 {lab=VIN}
N 50 -520 350 -520 {lab=VIN}
N 350 -520 650 -520 {lab=VIN}
N 650 -520 950 -520 {lab=VIN}
N 950 -520 1250 -520 {lab=VIN}
N 1250 -520 1550 -520 {lab=VIN}
N 1550 -520 1850 -520 {lab=VIN}
C {lab_pin.sym} 80 -30 0 0 {name=lm1 sig_type=std_logic lab=S1}
C {lab_pin.sym} 680 0 0 0 {name=lm10 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 680 30 0 0 {name=lm11 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 980 -30 0 0 {name=lm13 sig_type=std_logic lab=S4}
C {lab_pin.sym} 980 0 0 0 {name=lm14 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 980 30 0 0 {name=lm15 sig_type=std_logic lab=IB_EA}
C {lab_pin.sym} 1280 -30 0 0 {name=lm17 sig_type=std_logic lab=S5}
C {lab_pin.sym} 1280 0 0 0 {name=lm18 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1280 30 0 0 {name=lm19 sig_type=std_logic lab=IB_PG}
C {lab_pin.sym} 80 0 0 0 {name=lm2 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1580 -30 0 0 {name=lm21 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1580 0 0 0 {name=lm22 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1580 30 0 0 {name=lm23 sig_type=std_logic lab=IB_AMP}
C {lab_pin.sym} 1880 -30 0 0 {name=lm25 sig_type=std_logic lab=S7}
C {lab_pin.sym} 1880 0 0 0 {name=lm26 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1880 30 0 0 {name=lm27 sig_type=std_logic lab=IB_DET}
C {lab_pin.sym} 80 30 0 0 {name=lm3 sig_type=std_logic lab=VA}
C {lab_pin.sym} 380 -30 0 0 {name=lm5 sig_type=std_logic lab=S2}
C {lab_pin.sym} 380 0 0 0 {name=lm6 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 380 30 0 0 {name=lm7 sig_type=std_logic lab=VB}
C {lab_pin.sym} 680 -30 0 0 {name=lm9 sig_type=std_logic lab=S3}
C {lab_pin.sym} 50 -390 0 1 {name=l1 sig_type=std_logic lab=RS1_1}
C {lab_pin.sym} 50 -290 0 1 {name=l2 sig_type=std_logic lab=RS1_2}
C {lab_pin.sym} 50 -190 0 1 {name=l3 sig_type=std_logic lab=RS1_3}
C {lab_pin.sym} 10 -440 0 0 {name=l4 sig_type=std_logic lab=GND}
C {lab_pin.sym} 350 -390 0 1 {name=l5 sig_type=std_logic lab=RS2_1}
C {lab_pin.sym} 350 -290 0 1 {name=l6 sig_type=std_logic lab=RS2_2}
C {lab_pin.sym} 350 -190 0 1 {name=l7 sig_type=std_logic lab=RS2_3}
C {lab_pin.sym} 310 -440 0 0 {name=l8 sig_type=std_logic lab=GND}
C {lab_pin.sym} 650 -390 0 1 {name=l9 sig_type=std_logic lab=RS3_1}
C {lab_pin.sym} 650 -290 0 1 {name=l10 sig_type=std_logic lab=RS3_2}
C {lab_pin.sym} 650 -190 0 1 {name=l11 sig_type=std_logic lab=RS3_3}
C {lab_pin.sym} 610 -440 0 0 {name=l12 sig_type=std_logic lab=GND}
C {lab_pin.sym} 950 -390 0 1 {name=l13 sig_type=std_logic lab=RS4_1}
C {lab_pin.sym} 950 -290 0 1 {name=l14 sig_type=std_logic lab=RS4_2}
C {lab_pin.sym} 950 -190 0 1 {name=l15 sig_type=std_logic lab=RS4_3}
C {lab_pin.sym} 910 -440 0 0 {name=l16 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1250 -390 0 1 {name=l17 sig_type=std_logic lab=RS5_1}
C {lab_pin.sym} 1250 -290 0 1 {name=l18 sig_type=std_logic lab=RS5_2}
C {lab_pin.sym} 1250 -190 0 1 {name=l19 sig_type=std_logic lab=RS5_3}
C {lab_pin.sym} 1210 -440 0 0 {name=l20 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1550 -390 0 1 {name=l21 sig_type=std_logic lab=RS6_1}
C {lab_pin.sym} 1550 -290 0 1 {name=l22 sig_type=std_logic lab=RS6_2}
C {lab_pin.sym} 1550 -190 0 1 {name=l23 sig_type=std_logic lab=RS6_3}
C {lab_pin.sym} 1510 -440 0 0 {name=l24 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1850 -390 0 1 {name=l25 sig_type=std_logic lab=RS7_1}
C {lab_pin.sym} 1850 -290 0 1 {name=l26 sig_type=std_logic lab=RS7_2}
C {lab_pin.sym} 1850 -190 0 1 {name=l27 sig_type=std_logic lab=RS7_3}
C {lab_pin.sym} 1810 -440 0 0 {name=l28 sig_type=std_logic lab=GND}
C {lab_pin.sym} -900 -250 0 0 {name=l29 sig_type=std_logic lab=ENI}
C {lab_pin.sym} -960 -60 0 0 {name=l30 sig_type=std_logic lab=VG}
C {lab_pin.sym} -960 -520 0 0 {name=l31 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 600 1270 0 0 {name=l74 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 600 1330 0 0 {name=l75 sig_type=std_logic lab=GND}
C {lab_pin.sym} 60 2650 0 0 {name=lx72 sig_type=std_logic lab=VB}
C {lab_pin.sym} 60 2710 0 0 {name=lx73 sig_type=std_logic lab=R1_1}
C {lab_pin.sym} 40 2680 0 0 {name=lx74 sig_type=std_logic lab=GND}
C {lab_pin.sym} 150 2650 0 0 {name=lx75 sig_type=std_logic lab=R1_1}
C {lab_pin.sym} 150 2710 0 0 {name=lx76 sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 130 2680 0 0 {name=lx77 sig_type=std_logic lab=GND}
C {lab_pin.sym} 60 2790 0 0 {name=lx78 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 60 2850 0 0 {name=lx79 sig_type=std_logic lab=R3_1}
C {lab_pin.sym} 40 2820 0 0 {name=lx80 sig_type=std_logic lab=GND}
C {lab_pin.sym} 150 2790 0 0 {name=lx81 sig_type=std_logic lab=R3_1}
C {lab_pin.sym} 150 2850 0 0 {name=lx82 sig_type=std_logic lab=R3_2}
C {lab_pin.sym} 130 2820 0 0 {name=lx83 sig_type=std_logic lab=GND}
C {lab_pin.sym} 240 2790 0 0 {name=lx84 sig_type=std_logic lab=R3_2}
C {lab_pin.sym} 240 2850 0 0 {name=lx85 sig_type=std_logic lab=R3_3}
C {lab_pin.sym} 220 2820 0 0 {name=lx86 sig_type=std_logic lab=GND}
C {lab_pin.sym} 330 2790 0 0 {name=lx87 sig_type=std_logic lab=R3_3}
C {lab_pin.sym} 330 2850 0 0 {name=lx88 sig_type=std_logic lab=R3_4}
C {lab_pin.sym} 310 2820 0 0 {name=lx89 sig_type=std_logic lab=GND}
C {lab_pin.sym} 420 2790 0 0 {name=lx90 sig_type=std_logic lab=R3_4}
C {lab_pin.sym} 420 2850 0 0 {name=lx91 sig_type=std_logic lab=R3_5}
C {lab_pin.sym} 400 2820 0 0 {name=lx92 sig_type=std_logic lab=GND}
C {lab_pin.sym} 510 2790 0 0 {name=lx93 sig_type=std_logic lab=R3_5}
C {lab_pin.sym} 510 2850 0 0 {name=lx94 sig_type=std_logic lab=R3_6}
C {lab_pin.sym} 490 2820 0 0 {name=lx95 sig_type=std_logic lab=GND}
C {lab_pin.sym} 600 2790 0 0 {name=lx96 sig_type=std_logic lab=R3_6}
C {lab_pin.sym} 600 2850 0 0 {name=lx97 sig_type=std_logic lab=R3_7}
C {lab_pin.sym} 580 2820 0 0 {name=lx98 sig_type=std_logic lab=GND}
C {lab_pin.sym} 690 2790 0 0 {name=lx99 sig_type=std_logic lab=R3_7}
C {lab_pin.sym} 690 2850 0 0 {name=lx100 sig_type=std_logic lab=R3_8}
C {lab_pin.sym} 670 2820 0 0 {name=lx101 sig_type=std_logic lab=GND}
C {lab_pin.sym} 780 2790 0 0 {name=lx102 sig_type=std_logic lab=R3_8}
C {lab_pin.sym} 780 2850 0 0 {name=lx103 sig_type=std_logic lab=R3_9}
C {lab_pin.sym} 760 2820 0 0 {name=lx104 sig_type=std_logic lab=GND}
C {lab_pin.sym} 870 2790 0 0 {name=lx105 sig_type=std_logic lab=R3_9}
C {lab_pin.sym} 870 2850 0 0 {name=lx106 sig_type=std_logic lab=R3_10}
C {lab_pin.sym} 850 2820 0 0 {name=lx107 sig_type=std_logic lab=GND}
C {lab_pin.sym} 960 2790 0 0 {name=lx108 sig_type=std_logic lab=R3_10}
C {lab_pin.sym} 960 2850 0 0 {name=lx109 sig_type=std_logic lab=GND}
C {lab_pin.sym} 940 2820 0 0 {name=lx110 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1050 2790 0 0 {name=lx111 sig_type=std_logic lab=R3_10}
C {lab_pin.sym} 1050 2850 0 0 {name=lx112 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1030 2820 0 0 {name=lx113 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1140 2790 0 0 {name=lx114 sig_type=std_logic lab=R3_10}
C {lab_pin.sym} 1140 2850 0 0 {name=lx115 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1120 2820 0 0 {name=lx116 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1230 2790 0 0 {name=lx117 sig_type=std_logic lab=R3_10}
C {lab_pin.sym} 1230 2850 0 0 {name=lx118 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1210 2820 0 0 {name=lx119 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1320 2790 0 0 {name=lx120 sig_type=std_logic lab=R3_10}
C {lab_pin.sym} 1320 2850 0 0 {name=lx121 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1300 2820 0 0 {name=lx122 sig_type=std_logic lab=GND}
C {lab_pin.sym} 60 2930 0 0 {name=lx123 sig_type=std_logic lab=VA}
C {lab_pin.sym} 60 2990 0 0 {name=lx124 sig_type=std_logic lab=R2A_1}
C {lab_pin.sym} 40 2960 0 0 {name=lx125 sig_type=std_logic lab=GND}
C {lab_pin.sym} 150 2930 0 0 {name=lx126 sig_type=std_logic lab=R2A_1}
C {lab_pin.sym} 150 2990 0 0 {name=lx127 sig_type=std_logic lab=R2A_2}
C {lab_pin.sym} 130 2960 0 0 {name=lx128 sig_type=std_logic lab=GND}
C {lab_pin.sym} 240 2930 0 0 {name=lx129 sig_type=std_logic lab=R2A_2}
C {lab_pin.sym} 240 2990 0 0 {name=lx130 sig_type=std_logic lab=R2A_3}
C {lab_pin.sym} 220 2960 0 0 {name=lx131 sig_type=std_logic lab=GND}
C {lab_pin.sym} 330 2930 0 0 {name=lx132 sig_type=std_logic lab=R2A_3}
C {lab_pin.sym} 330 2990 0 0 {name=lx133 sig_type=std_logic lab=R2A_4}
C {lab_pin.sym} 310 2960 0 0 {name=lx134 sig_type=std_logic lab=GND}
C {lab_pin.sym} 420 2930 0 0 {name=lx135 sig_type=std_logic lab=R2A_4}
C {lab_pin.sym} 420 2990 0 0 {name=lx136 sig_type=std_logic lab=R2A_5}
C {lab_pin.sym} 400 2960 0 0 {name=lx137 sig_type=std_logic lab=GND}
C {lab_pin.sym} 510 2930 0 0 {name=lx138 sig_type=std_logic lab=R2A_5}
C {lab_pin.sym} 510 2990 0 0 {name=lx139 sig_type=std_logic lab=R2A_6}
C {lab_pin.sym} 490 2960 0 0 {name=lx140 sig_type=std_logic lab=GND}
C {lab_pin.sym} 600 2930 0 0 {name=lx141 sig_type=std_logic lab=R2A_6}
C {lab_pin.sym} 600 2990 0 0 {name=lx142 sig_type=std_logic lab=R2A_7}
C {lab_pin.sym} 580 2960 0 0 {name=lx143 sig_type=std_logic lab=GND}
C {lab_pin.sym} 690 2930 0 0 {name=lx144 sig_type=std_logic lab=R2A_7}
C {lab_pin.sym} 690 2990 0 0 {name=lx145 sig_type=std_logic lab=R2A_8}
C {lab_pin.sym} 670 2960 0 0 {name=lx146 sig_type=std_logic lab=GND}
C {lab_pin.sym} 780 2930 0 0 {name=lx147 sig_type=std_logic lab=R2A_8}
C {lab_pin.sym} 780 2990 0 0 {name=lx148 sig_type=std_logic lab=R2A_9}
C {lab_pin.sym} 760 2960 0 0 {name=lx149 sig_type=std_logic lab=GND}
C {lab_pin.sym} 870 2930 0 0 {name=lx150 sig_type=std_logic lab=R2A_9}
C {lab_pin.sym} 870 2990 0 0 {name=lx151 sig_type=std_logic lab=R2A_10}
C {lab_pin.sym} 850 2960 0 0 {name=lx152 sig_type=std_logic lab=GND}
C {lab_pin.sym} 960 2930 0 0 {name=lx153 sig_type=std_logic lab=R2A_10}
C {lab_pin.sym} 960 2990 0 0 {name=lx154 sig_type=std_logic lab=R2A_11}
C {lab_pin.sym} 940 2960 0 0 {name=lx155 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1050 2930 0 0 {name=lx156 sig_type=std_logic lab=R2A_11}
C {lab_pin.sym} 1050 2990 0 0 {name=lx157 sig_type=std_logic lab=R2A_12}
C {lab_pin.sym} 1030 2960 0 0 {name=lx158 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1140 2930 0 0 {name=lx159 sig_type=std_logic lab=R2A_12}
C {lab_pin.sym} 1140 2990 0 0 {name=lx160 sig_type=std_logic lab=R2A_13}
C {lab_pin.sym} 1120 2960 0 0 {name=lx161 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1230 2930 0 0 {name=lx162 sig_type=std_logic lab=R2A_13}
C {lab_pin.sym} 1230 2990 0 0 {name=lx163 sig_type=std_logic lab=R2A_14}
C {lab_pin.sym} 1210 2960 0 0 {name=lx164 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1320 2930 0 0 {name=lx165 sig_type=std_logic lab=R2A_14}
C {lab_pin.sym} 1320 2990 0 0 {name=lx166 sig_type=std_logic lab=R2A_15}
C {lab_pin.sym} 1300 2960 0 0 {name=lx167 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1410 2930 0 0 {name=lx168 sig_type=std_logic lab=R2A_15}
C {lab_pin.sym} 1410 2990 0 0 {name=lx169 sig_type=std_logic lab=R2A_16}
C {lab_pin.sym} 1390 2960 0 0 {name=lx170 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1500 2930 0 0 {name=lx171 sig_type=std_logic lab=R2A_16}
C {lab_pin.sym} 1500 2990 0 0 {name=lx172 sig_type=std_logic lab=R2A_17}
C {lab_pin.sym} 1480 2960 0 0 {name=lx173 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1590 2930 0 0 {name=lx174 sig_type=std_logic lab=R2A_17}
C {lab_pin.sym} 1590 2990 0 0 {name=lx175 sig_type=std_logic lab=R2A_18}
C {lab_pin.sym} 1570 2960 0 0 {name=lx176 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1680 2930 0 0 {name=lx177 sig_type=std_logic lab=R2A_18}
C {lab_pin.sym} 1680 2990 0 0 {name=lx178 sig_type=std_logic lab=R2A_19}
C {lab_pin.sym} 1660 2960 0 0 {name=lx179 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1770 2930 0 0 {name=lx180 sig_type=std_logic lab=R2A_19}
C {lab_pin.sym} 1770 2990 0 0 {name=lx181 sig_type=std_logic lab=R2A_20}
C {lab_pin.sym} 1750 2960 0 0 {name=lx182 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1860 2930 0 0 {name=lx183 sig_type=std_logic lab=R2A_20}
C {lab_pin.sym} 1860 2990 0 0 {name=lx184 sig_type=std_logic lab=R2A_21}
C {lab_pin.sym} 1840 2960 0 0 {name=lx185 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1950 2930 0 0 {name=lx186 sig_type=std_logic lab=R2A_21}
C {lab_pin.sym} 1950 2990 0 0 {name=lx187 sig_type=std_logic lab=R2A_22}
C {lab_pin.sym} 1930 2960 0 0 {name=lx188 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2040 2930 0 0 {name=lx189 sig_type=std_logic lab=R2A_22}
C {lab_pin.sym} 2040 2990 0 0 {name=lx190 sig_type=std_logic lab=R2A_23}
C {lab_pin.sym} 2020 2960 0 0 {name=lx191 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2130 2930 0 0 {name=lx192 sig_type=std_logic lab=R2A_23}
C {lab_pin.sym} 2130 2990 0 0 {name=lx193 sig_type=std_logic lab=R2A_24}
C {lab_pin.sym} 2110 2960 0 0 {name=lx194 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2220 2930 0 0 {name=lx195 sig_type=std_logic lab=R2A_24}
C {lab_pin.sym} 2220 2990 0 0 {name=lx196 sig_type=std_logic lab=R2A_25}
C {lab_pin.sym} 2200 2960 0 0 {name=lx197 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2310 2930 0 0 {name=lx198 sig_type=std_logic lab=R2A_25}
C {lab_pin.sym} 2310 2990 0 0 {name=lx199 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2290 2960 0 0 {name=lx200 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2400 2930 0 0 {name=lx201 sig_type=std_logic lab=R2A_25}
C {lab_pin.sym} 2400 2990 0 0 {name=lx202 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2380 2960 0 0 {name=lx203 sig_type=std_logic lab=GND}
C {lab_pin.sym} 60 3070 0 0 {name=lx204 sig_type=std_logic lab=VB}
C {lab_pin.sym} 60 3130 0 0 {name=lx205 sig_type=std_logic lab=R2B_1}
C {lab_pin.sym} 40 3100 0 0 {name=lx206 sig_type=std_logic lab=GND}
C {lab_pin.sym} 150 3070 0 0 {name=lx207 sig_type=std_logic lab=R2B_1}
C {lab_pin.sym} 150 3130 0 0 {name=lx208 sig_type=std_logic lab=R2B_2}
C {lab_pin.sym} 130 3100 0 0 {name=lx209 sig_type=std_logic lab=GND}
C {lab_pin.sym} 240 3070 0 0 {name=lx210 sig_type=std_logic lab=R2B_2}
C {lab_pin.sym} 240 3130 0 0 {name=lx211 sig_type=std_logic lab=R2B_3}
C {lab_pin.sym} 220 3100 0 0 {name=lx212 sig_type=std_logic lab=GND}
C {lab_pin.sym} 330 3070 0 0 {name=lx213 sig_type=std_logic lab=R2B_3}
C {lab_pin.sym} 330 3130 0 0 {name=lx214 sig_type=std_logic lab=R2B_4}
C {lab_pin.sym} 310 3100 0 0 {name=lx215 sig_type=std_logic lab=GND}
C {lab_pin.sym} 420 3070 0 0 {name=lx216 sig_type=std_logic lab=R2B_4}
C {lab_pin.sym} 420 3130 0 0 {name=lx217 sig_type=std_logic lab=R2B_5}
C {lab_pin.sym} 400 3100 0 0 {name=lx218 sig_type=std_logic lab=GND}
C {lab_pin.sym} 510 3070 0 0 {name=lx219 sig_type=std_logic lab=R2B_5}
C {lab_pin.sym} 510 3130 0 0 {name=lx220 sig_type=std_logic lab=R2B_6}
C {lab_pin.sym} 490 3100 0 0 {name=lx221 sig_type=std_logic lab=GND}
C {lab_pin.sym} 600 3070 0 0 {name=lx222 sig_type=std_logic lab=R2B_6}
C {lab_pin.sym} 600 3130 0 0 {name=lx223 sig_type=std_logic lab=R2B_7}
C {lab_pin.sym} 580 3100 0 0 {name=lx224 sig_type=std_logic lab=GND}
C {lab_pin.sym} 690 3070 0 0 {name=lx225 sig_type=std_logic lab=R2B_7}
C {lab_pin.sym} 690 3130 0 0 {name=lx226 sig_type=std_logic lab=R2B_8}
C {lab_pin.sym} 670 3100 0 0 {name=lx227 sig_type=std_logic lab=GND}
C {lab_pin.sym} 780 3070 0 0 {name=lx228 sig_type=std_logic lab=R2B_8}
C {lab_pin.sym} 780 3130 0 0 {name=lx229 sig_type=std_logic lab=R2B_9}
C {lab_pin.sym} 760 3100 0 0 {name=lx230 sig_type=std_logic lab=GND}
C {lab_pin.sym} 870 3070 0 0 {name=lx231 sig_type=std_logic lab=R2B_9}
C {lab_pin.sym} 870 3130 0 0 {name=lx232 sig_type=std_logic lab=R2B_10}
C {lab_pin.sym} 850 3100 0 0 {name=lx233 sig_type=std_logic lab=GND}
C {lab_pin.sym} 960 3070 0 0 {name=lx234 sig_type=std_logic lab=R2B_10}
C {lab_pin.sym} 960 3130 0 0 {name=lx235 sig_type=std_logic lab=R2B_11}
C {lab_pin.sym} 940 3100 0 0 {name=lx236 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1050 3070 0 0 {name=lx237 sig_type=std_logic lab=R2B_11}
C {lab_pin.sym} 1050 3130 0 0 {name=lx238 sig_type=std_logic lab=R2B_12}
C {lab_pin.sym} 1030 3100 0 0 {name=lx239 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1140 3070 0 0 {name=lx240 sig_type=std_logic lab=R2B_12}
C {lab_pin.sym} 1140 3130 0 0 {name=lx241 sig_type=std_logic lab=R2B_13}
C {lab_pin.sym} 1120 3100 0 0 {name=lx242 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1230 3070 0 0 {name=lx243 sig_type=std_logic lab=R2B_13}
C {lab_pin.sym} 1230 3130 0 0 {name=lx244 sig_type=std_logic lab=R2B_14}
C {lab_pin.sym} 1210 3100 0 0 {name=lx245 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1320 3070 0 0 {name=lx246 sig_type=std_logic lab=R2B_14}
C {lab_pin.sym} 1320 3130 0 0 {name=lx247 sig_type=std_logic lab=R2B_15}
C {lab_pin.sym} 1300 3100 0 0 {name=lx248 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1410 3070 0 0 {name=lx249 sig_type=std_logic lab=R2B_15}
C {lab_pin.sym} 1410 3130 0 0 {name=lx250 sig_type=std_logic lab=R2B_16}
C {lab_pin.sym} 1390 3100 0 0 {name=lx251 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1500 3070 0 0 {name=lx252 sig_type=std_logic lab=R2B_16}
C {lab_pin.sym} 1500 3130 0 0 {name=lx253 sig_type=std_logic lab=R2B_17}
C {lab_pin.sym} 1480 3100 0 0 {name=lx254 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1590 3070 0 0 {name=lx255 sig_type=std_logic lab=R2B_17}
C {lab_pin.sym} 1590 3130 0 0 {name=lx256 sig_type=std_logic lab=R2B_18}
C {lab_pin.sym} 1570 3100 0 0 {name=lx257 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1680 3070 0 0 {name=lx258 sig_type=std_logic lab=R2B_18}
C {lab_pin.sym} 1680 3130 0 0 {name=lx259 sig_type=std_logic lab=R2B_19}
C {lab_pin.sym} 1660 3100 0 0 {name=lx260 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1770 3070 0 0 {name=lx261 sig_type=std_logic lab=R2B_19}
C {lab_pin.sym} 1770 3130 0 0 {name=lx262 sig_type=std_logic lab=R2B_20}
C {lab_pin.sym} 1750 3100 0 0 {name=lx263 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1860 3070 0 0 {name=lx264 sig_type=std_logic lab=R2B_20}
C {lab_pin.sym} 1860 3130 0 0 {name=lx265 sig_type=std_logic lab=R2B_21}
C {lab_pin.sym} 1840 3100 0 0 {name=lx266 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1950 3070 0 0 {name=lx267 sig_type=std_logic lab=R2B_21}
C {lab_pin.sym} 1950 3130 0 0 {name=lx268 sig_type=std_logic lab=R2B_22}
C {lab_pin.sym} 1930 3100 0 0 {name=lx269 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2040 3070 0 0 {name=lx270 sig_type=std_logic lab=R2B_22}
C {lab_pin.sym} 2040 3130 0 0 {name=lx271 sig_type=std_logic lab=R2B_23}
C {lab_pin.sym} 2020 3100 0 0 {name=lx272 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2130 3070 0 0 {name=lx273 sig_type=std_logic lab=R2B_23}
C {lab_pin.sym} 2130 3130 0 0 {name=lx274 sig_type=std_logic lab=R2B_24}
C {lab_pin.sym} 2110 3100 0 0 {name=lx275 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2220 3070 0 0 {name=lx276 sig_type=std_logic lab=R2B_24}
C {lab_pin.sym} 2220 3130 0 0 {name=lx277 sig_type=std_logic lab=R2B_25}
C {lab_pin.sym} 2200 3100 0 0 {name=lx278 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2310 3070 0 0 {name=lx279 sig_type=std_logic lab=R2B_25}
C {lab_pin.sym} 2310 3130 0 0 {name=lx280 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2290 3100 0 0 {name=lx281 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2400 3070 0 0 {name=lx282 sig_type=std_logic lab=R2B_25}
C {lab_pin.sym} 2400 3130 0 0 {name=lx283 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2380 3100 0 0 {name=lx284 sig_type=std_logic lab=GND}
C {lab_pin.sym} 80 3270 0 1 {name=lx285 sig_type=std_logic lab=VA}
C {lab_pin.sym} 40 3300 0 0 {name=lx286 sig_type=std_logic lab=GND}
C {lab_pin.sym} 80 3330 0 1 {name=lx287 sig_type=std_logic lab=GND}
C {lab_pin.sym} 230 3270 0 1 {name=lx288 sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 190 3300 0 0 {name=lx289 sig_type=std_logic lab=GND}
C {lab_pin.sym} 230 3330 0 1 {name=lx290 sig_type=std_logic lab=GND}
C {lab_pin.sym} 380 3270 0 1 {name=lx291 sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 340 3300 0 0 {name=lx292 sig_type=std_logic lab=GND}
C {lab_pin.sym} 380 3330 0 1 {name=lx293 sig_type=std_logic lab=GND}
C {lab_pin.sym} 530 3270 0 1 {name=lx294 sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 490 3300 0 0 {name=lx295 sig_type=std_logic lab=GND}
C {lab_pin.sym} 530 3330 0 1 {name=lx296 sig_type=std_logic lab=GND}
C {lab_pin.sym} 680 3270 0 1 {name=lx297 sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 640 3300 0 0 {name=lx298 sig_type=std_logic lab=GND}
C {lab_pin.sym} 680 3330 0 1 {name=lx299 sig_type=std_logic lab=GND}
C {lab_pin.sym} 830 3270 0 1 {name=lx300 sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 790 3300 0 0 {name=lx301 sig_type=std_logic lab=GND}
C {lab_pin.sym} 830 3330 0 1 {name=lx302 sig_type=std_logic lab=GND}
C {lab_pin.sym} 980 3270 0 1 {name=lx303 sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 940 3300 0 0 {name=lx304 sig_type=std_logic lab=GND}
C {lab_pin.sym} 980 3330 0 1 {name=lx305 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1130 3270 0 1 {name=lx306 sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 1090 3300 0 0 {name=lx307 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1130 3330 0 1 {name=lx308 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 3270 0 1 {name=lx309 sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 1240 3300 0 0 {name=lx310 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 3330 0 1 {name=lx311 sig_type=std_logic lab=GND}
