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
C {sky130_fd_pr/res_xhigh_po.sym} -100 300 0 1 {name=R2A_1 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -100 400 0 1 {name=R2A_2 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -100 500 0 1 {name=R2A_3 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -100 600 0 1 {name=R2A_4 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -100 700 0 1 {name=R2A_5 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -340 700 2 1 {name=R2A_6 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -340 600 2 1 {name=R2A_7 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -340 500 2 1 {name=R2A_8 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -340 400 2 1 {name=R2A_9 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -340 300 2 1 {name=R2A_10 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -580 300 0 1 {name=R2A_11 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -580 400 0 1 {name=R2A_12 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -580 500 0 1 {name=R2A_13 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -580 600 0 1 {name=R2A_14 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -580 700 0 1 {name=R2A_15 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -820 700 2 1 {name=R2A_16 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -820 600 2 1 {name=R2A_17 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -820 500 2 1 {name=R2A_18 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -820 400 2 1 {name=R2A_19 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -820 300 2 1 {name=R2A_20 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -1060 300 0 1 {name=R2A_21 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -1060 400 0 1 {name=R2A_22 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -1060 500 0 1 {name=R2A_23 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -1060 600 0 1 {name=R2A_24 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -1060 700 0 1 {name=R2A_25 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -1060 850 0 1 {name=R2A_26 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} -1300 850 0 0 {name=R2A_27 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/pnp_05v5.sym} 100 1000 0 1 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 380 300 0 0 {name=R1_1 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 380 400 0 0 {name=R1_2 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/pnp_05v5.sym} 420 1000 0 0 {name=Q2A model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 620 1000 0 0 {name=Q2B model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 820 1000 0 0 {name=Q2C model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1020 1000 0 0 {name=Q2D model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1220 1000 0 0 {name=Q2E model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1420 1000 0 0 {name=Q2F model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1620 1000 0 0 {name=Q2G model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1820 1000 0 0 {name=Q2H model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 2040 300 0 0 {name=R2B_1 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2040 400 0 0 {name=R2B_2 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2040 500 0 0 {name=R2B_3 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2040 600 0 0 {name=R2B_4 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2040 700 0 0 {name=R2B_5 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2280 700 2 0 {name=R2B_6 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2280 600 2 0 {name=R2B_7 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2280 500 2 0 {name=R2B_8 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2280 400 2 0 {name=R2B_9 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2280 300 2 0 {name=R2B_10 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2520 300 0 0 {name=R2B_11 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2520 400 0 0 {name=R2B_12 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2520 500 0 0 {name=R2B_13 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2520 600 0 0 {name=R2B_14 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2520 700 0 0 {name=R2B_15 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2760 700 2 0 {name=R2B_16 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2760 600 2 0 {name=R2B_17 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2760 500 2 0 {name=R2B_18 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2760 400 2 0 {name=R2B_19 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2760 300 2 0 {name=R2B_20 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 3000 300 0 0 {name=R2B_21 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 3000 400 0 0 {name=R2B_22 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 3000 500 0 0 {name=R2B_23 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 3000 600 0 0 {name=R2B_24 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 3000 700 0 0 {name=R2B_25 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 3000 850 0 0 {name=R2B_26 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 3240 850 0 1 {name=R2B_27 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 850 0 0 {name=CREF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 3840 700 2 0 {name=R3_1 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 3840 600 2 0 {name=R3_2 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 3840 500 2 0 {name=R3_3 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 3840 400 2 0 {name=R3_4 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 3840 300 2 0 {name=R3_5 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 4080 300 0 0 {name=R3_6 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 4080 400 0 0 {name=R3_7 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 4080 500 0 0 {name=R3_8 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 4080 600 0 0 {name=R3_9 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 4080 700 0 0 {name=R3_10 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 4080 850 0 0 {name=R3_11 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 4320 850 0 1 {name=R3_12 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 4560 850 0 0 {name=R3_13 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 4800 850 0 1 {name=R3_14 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 5040 850 0 0 {name=R3_15 W=0.35 L=658 model=res_xhigh_po spiceprefix=X mult=1}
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
T {R2A: 25 units + 2 in parallel (25.5 units, 124 MOhm); R2/R1 = 12.75: flat VREF, kit TC restored (R6)} -1420 130 0 0 0.15 0.15 {}
T {R1: 2 units, 9.7 MOhm, VT ln8 / R1 = 5.5 nA PTAT} 560 330 0 0 0.15 0.15 {}
T {Q1: one unit, centre of the 3x3 array; Q2A-Q2H: eight units around it, dVbe = VT ln 8} 440 840 0 0 0.15 0.15 {}
T {R2B: equal to R2A, interdigitated with it} 2060 130 0 0 0.15 0.15 {}
T {CREF: 1.8 pF, holds VREF against kickback from the gates it feeds} 3640 790 0 1 0.15 0.15 {}
T {R3: 10 units + 5 in parallel (10.2 units, 49.5 MOhm); R3/R1 = 5.1: VREF = 0.5 V} 3700 130 0 0 0.15 0.15 {}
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
N -100 330 -100 350 {lab=R2A_1}
N -100 350 -100 370 {lab=R2A_1}
N -100 430 -100 450 {lab=R2A_2}
N -100 450 -100 470 {lab=R2A_2}
N -100 530 -100 550 {lab=R2A_3}
N -100 550 -100 570 {lab=R2A_3}
N -100 630 -100 650 {lab=R2A_4}
N -100 650 -100 670 {lab=R2A_4}
N -100 730 -100 750 {lab=R2A_5}
N -100 750 -220 750 {lab=R2A_5}
N -220 750 -340 750 {lab=R2A_5}
N -340 750 -340 730 {lab=R2A_5}
N -340 670 -340 650 {lab=R2A_6}
N -340 650 -340 630 {lab=R2A_6}
N -340 570 -340 550 {lab=R2A_7}
N -340 550 -340 530 {lab=R2A_7}
N -340 470 -340 450 {lab=R2A_8}
N -340 450 -340 430 {lab=R2A_8}
N -340 370 -340 350 {lab=R2A_9}
N -340 350 -340 330 {lab=R2A_9}
N -340 270 -340 250 {lab=R2A_10}
N -340 250 -460 250 {lab=R2A_10}
N -460 250 -580 250 {lab=R2A_10}
N -580 250 -580 270 {lab=R2A_10}
N -580 330 -580 350 {lab=R2A_11}
N -580 350 -580 370 {lab=R2A_11}
N -580 430 -580 450 {lab=R2A_12}
N -580 450 -580 470 {lab=R2A_12}
N -580 530 -580 550 {lab=R2A_13}
N -580 550 -580 570 {lab=R2A_13}
N -580 630 -580 650 {lab=R2A_14}
N -580 650 -580 670 {lab=R2A_14}
N -580 730 -580 750 {lab=R2A_15}
N -580 750 -700 750 {lab=R2A_15}
N -700 750 -820 750 {lab=R2A_15}
N -820 750 -820 730 {lab=R2A_15}
N -820 670 -820 650 {lab=R2A_16}
N -820 650 -820 630 {lab=R2A_16}
N -820 570 -820 550 {lab=R2A_17}
N -820 550 -820 530 {lab=R2A_17}
N -820 470 -820 450 {lab=R2A_18}
N -820 450 -820 430 {lab=R2A_18}
N -820 370 -820 350 {lab=R2A_19}
N -820 350 -820 330 {lab=R2A_19}
N -820 270 -820 250 {lab=R2A_20}
N -820 250 -940 250 {lab=R2A_20}
N -940 250 -1060 250 {lab=R2A_20}
N -1060 250 -1060 270 {lab=R2A_20}
N -1060 330 -1060 350 {lab=R2A_21}
N -1060 350 -1060 370 {lab=R2A_21}
N -1060 430 -1060 450 {lab=R2A_22}
N -1060 450 -1060 470 {lab=R2A_22}
N -1060 530 -1060 550 {lab=R2A_23}
N -1060 550 -1060 570 {lab=R2A_23}
N -1060 630 -1060 650 {lab=R2A_24}
N -1060 650 -1060 670 {lab=R2A_24}
N 80 30 80 200 {lab=VA}
N 80 200 80 970 {lab=VA}
N 80 200 -100 200 {lab=VA}
N -100 200 -100 270 {lab=VA}
N -1060 730 -1060 780 {lab=R2A_25}
N -1060 780 -1060 820 {lab=R2A_25}
N -1060 780 -1180 780 {lab=R2A_25}
N -1180 780 -1300 780 {lab=R2A_25}
N -1300 780 -1300 820 {lab=R2A_25}
N -1060 880 -1060 1100 {lab=GND}
N -1300 880 -1300 1100 {lab=GND}
N -80 300 20 300 {lab=GND}
N -80 400 20 400 {lab=GND}
N -80 500 20 500 {lab=GND}
N -80 600 20 600 {lab=GND}
N -80 700 20 700 {lab=GND}
N -360 700 -460 700 {lab=GND}
N -360 600 -460 600 {lab=GND}
N -360 500 -460 500 {lab=GND}
N -360 400 -460 400 {lab=GND}
N -360 300 -460 300 {lab=GND}
N -560 300 -460 300 {lab=GND}
N -560 400 -460 400 {lab=GND}
N -560 500 -460 500 {lab=GND}
N -560 600 -460 600 {lab=GND}
N -560 700 -460 700 {lab=GND}
N -840 700 -940 700 {lab=GND}
N -840 600 -940 600 {lab=GND}
N -840 500 -940 500 {lab=GND}
N -840 400 -940 400 {lab=GND}
N -840 300 -940 300 {lab=GND}
N -1040 300 -940 300 {lab=GND}
N -1040 400 -940 400 {lab=GND}
N -1040 500 -940 500 {lab=GND}
N -1040 600 -940 600 {lab=GND}
N -1040 700 -940 700 {lab=GND}
N -1040 850 -940 850 {lab=GND}
N -1320 850 -1360 850 {lab=GND}
N 20 300 20 400 {lab=GND}
N 20 400 20 500 {lab=GND}
N 20 500 20 600 {lab=GND}
N 20 600 20 700 {lab=GND}
N 20 700 20 1100 {lab=GND}
N -460 300 -460 400 {lab=GND}
N -460 400 -460 500 {lab=GND}
N -460 500 -460 600 {lab=GND}
N -460 600 -460 700 {lab=GND}
N -460 700 -460 1100 {lab=GND}
N -940 300 -940 400 {lab=GND}
N -940 400 -940 500 {lab=GND}
N -940 500 -940 600 {lab=GND}
N -940 600 -940 700 {lab=GND}
N -940 700 -940 850 {lab=GND}
N -940 850 -940 1100 {lab=GND}
N -1360 850 -1360 1100 {lab=GND}
N 80 1030 80 1100 {lab=GND}
N 120 1000 120 1100 {lab=GND}
N 380 30 380 200 {lab=VB}
N 380 200 380 270 {lab=VB}
N 380 330 380 350 {lab=R1_1}
N 380 350 380 370 {lab=R1_1}
N 380 430 380 660 {lab=VQ2}
N 380 660 380 900 {lab=VQ2}
N 380 900 440 900 {lab=VQ2}
N 440 900 640 900 {lab=VQ2}
N 640 900 840 900 {lab=VQ2}
N 840 900 1040 900 {lab=VQ2}
N 1040 900 1240 900 {lab=VQ2}
N 1240 900 1440 900 {lab=VQ2}
N 1440 900 1640 900 {lab=VQ2}
N 1640 900 1840 900 {lab=VQ2}
N 440 900 440 970 {lab=VQ2}
N 440 1030 440 1100 {lab=GND}
N 400 1000 400 1100 {lab=GND}
N 640 900 640 970 {lab=VQ2}
N 640 1030 640 1100 {lab=GND}
N 600 1000 600 1100 {lab=GND}
N 840 900 840 970 {lab=VQ2}
N 840 1030 840 1100 {lab=GND}
N 800 1000 800 1100 {lab=GND}
N 1040 900 1040 970 {lab=VQ2}
N 1040 1030 1040 1100 {lab=GND}
N 1000 1000 1000 1100 {lab=GND}
N 1240 900 1240 970 {lab=VQ2}
N 1240 1030 1240 1100 {lab=GND}
N 1200 1000 1200 1100 {lab=GND}
N 1440 900 1440 970 {lab=VQ2}
N 1440 1030 1440 1100 {lab=GND}
N 1400 1000 1400 1100 {lab=GND}
N 1640 900 1640 970 {lab=VQ2}
N 1640 1030 1640 1100 {lab=GND}
N 1600 1000 1600 1100 {lab=GND}
N 1840 900 1840 970 {lab=VQ2}
N 1840 1030 1840 1100 {lab=GND}
N 1800 1000 1800 1100 {lab=GND}
N 360 300 320 300 {lab=GND}
N 360 400 320 400 {lab=GND}
N 320 300 320 400 {lab=GND}
N 320 400 320 1100 {lab=GND}
N 2040 330 2040 350 {lab=R2B_1}
N 2040 350 2040 370 {lab=R2B_1}
N 2040 430 2040 450 {lab=R2B_2}
N 2040 450 2040 470 {lab=R2B_2}
N 2040 530 2040 550 {lab=R2B_3}
N 2040 550 2040 570 {lab=R2B_3}
N 2040 630 2040 650 {lab=R2B_4}
N 2040 650 2040 670 {lab=R2B_4}
N 2040 730 2040 750 {lab=R2B_5}
N 2040 750 2160 750 {lab=R2B_5}
N 2160 750 2280 750 {lab=R2B_5}
N 2280 750 2280 730 {lab=R2B_5}
N 2280 670 2280 650 {lab=R2B_6}
N 2280 650 2280 630 {lab=R2B_6}
N 2280 570 2280 550 {lab=R2B_7}
N 2280 550 2280 530 {lab=R2B_7}
N 2280 470 2280 450 {lab=R2B_8}
N 2280 450 2280 430 {lab=R2B_8}
N 2280 370 2280 350 {lab=R2B_9}
N 2280 350 2280 330 {lab=R2B_9}
N 2280 270 2280 250 {lab=R2B_10}
N 2280 250 2400 250 {lab=R2B_10}
N 2400 250 2520 250 {lab=R2B_10}
N 2520 250 2520 270 {lab=R2B_10}
N 2520 330 2520 350 {lab=R2B_11}
N 2520 350 2520 370 {lab=R2B_11}
N 2520 430 2520 450 {lab=R2B_12}
N 2520 450 2520 470 {lab=R2B_12}
N 2520 530 2520 550 {lab=R2B_13}
N 2520 550 2520 570 {lab=R2B_13}
N 2520 630 2520 650 {lab=R2B_14}
N 2520 650 2520 670 {lab=R2B_14}
N 2520 730 2520 750 {lab=R2B_15}
N 2520 750 2640 750 {lab=R2B_15}
N 2640 750 2760 750 {lab=R2B_15}
N 2760 750 2760 730 {lab=R2B_15}
N 2760 670 2760 650 {lab=R2B_16}
N 2760 650 2760 630 {lab=R2B_16}
N 2760 570 2760 550 {lab=R2B_17}
N 2760 550 2760 530 {lab=R2B_17}
N 2760 470 2760 450 {lab=R2B_18}
N 2760 450 2760 430 {lab=R2B_18}
N 2760 370 2760 350 {lab=R2B_19}
N 2760 350 2760 330 {lab=R2B_19}
N 2760 270 2760 250 {lab=R2B_20}
N 2760 250 2880 250 {lab=R2B_20}
N 2880 250 3000 250 {lab=R2B_20}
N 3000 250 3000 270 {lab=R2B_20}
N 3000 330 3000 350 {lab=R2B_21}
N 3000 350 3000 370 {lab=R2B_21}
N 3000 430 3000 450 {lab=R2B_22}
N 3000 450 3000 470 {lab=R2B_22}
N 3000 530 3000 550 {lab=R2B_23}
N 3000 550 3000 570 {lab=R2B_23}
N 3000 630 3000 650 {lab=R2B_24}
N 3000 650 3000 670 {lab=R2B_24}
N 380 200 2040 200 {lab=VB}
N 2040 200 2040 270 {lab=VB}
N 3000 730 3000 780 {lab=R2B_25}
N 3000 780 3000 820 {lab=R2B_25}
N 3000 780 3120 780 {lab=R2B_25}
N 3120 780 3240 780 {lab=R2B_25}
N 3240 780 3240 820 {lab=R2B_25}
N 3000 880 3000 1100 {lab=GND}
N 3240 880 3240 1100 {lab=GND}
N 2020 300 1920 300 {lab=GND}
N 2020 400 1920 400 {lab=GND}
N 2020 500 1920 500 {lab=GND}
N 2020 600 1920 600 {lab=GND}
N 2020 700 1920 700 {lab=GND}
N 2300 700 2400 700 {lab=GND}
N 2300 600 2400 600 {lab=GND}
N 2300 500 2400 500 {lab=GND}
N 2300 400 2400 400 {lab=GND}
N 2300 300 2400 300 {lab=GND}
N 2500 300 2400 300 {lab=GND}
N 2500 400 2400 400 {lab=GND}
N 2500 500 2400 500 {lab=GND}
N 2500 600 2400 600 {lab=GND}
N 2500 700 2400 700 {lab=GND}
N 2780 700 2880 700 {lab=GND}
N 2780 600 2880 600 {lab=GND}
N 2780 500 2880 500 {lab=GND}
N 2780 400 2880 400 {lab=GND}
N 2780 300 2880 300 {lab=GND}
N 2980 300 2880 300 {lab=GND}
N 2980 400 2880 400 {lab=GND}
N 2980 500 2880 500 {lab=GND}
N 2980 600 2880 600 {lab=GND}
N 2980 700 2880 700 {lab=GND}
N 2980 850 2880 850 {lab=GND}
N 3260 850 3300 850 {lab=GND}
N 1920 300 1920 400 {lab=GND}
N 1920 400 1920 500 {lab=GND}
N 1920 500 1920 600 {lab=GND}
N 1920 600 1920 700 {lab=GND}
N 1920 700 1920 1100 {lab=GND}
N 2400 300 2400 400 {lab=GND}
N 2400 400 2400 500 {lab=GND}
N 2400 500 2400 600 {lab=GND}
N 2400 600 2400 700 {lab=GND}
N 2400 700 2400 1100 {lab=GND}
N 2880 300 2880 400 {lab=GND}
N 2880 400 2880 500 {lab=GND}
N 2880 500 2880 600 {lab=GND}
N 2880 600 2880 700 {lab=GND}
N 2880 700 2880 850 {lab=GND}
N 2880 850 2880 1100 {lab=GND}
N 3300 850 3300 1100 {lab=GND}
N 680 30 680 100 {lab=VREF}
N 680 100 3660 100 {lab=VREF}
N 3660 100 3660 750 {lab=VREF}
N 3660 750 3660 820 {lab=VREF}
N 3660 880 3660 1100 {lab=GND}
N 3840 670 3840 650 {lab=R3_1}
N 3840 650 3840 630 {lab=R3_1}
N 3840 570 3840 550 {lab=R3_2}
N 3840 550 3840 530 {lab=R3_2}
N 3840 470 3840 450 {lab=R3_3}
N 3840 450 3840 430 {lab=R3_3}
N 3840 370 3840 350 {lab=R3_4}
N 3840 350 3840 330 {lab=R3_4}
N 3840 270 3840 250 {lab=R3_5}
N 3840 250 3960 250 {lab=R3_5}
N 3960 250 4080 250 {lab=R3_5}
N 4080 250 4080 270 {lab=R3_5}
N 4080 330 4080 350 {lab=R3_6}
N 4080 350 4080 370 {lab=R3_6}
N 4080 430 4080 450 {lab=R3_7}
N 4080 450 4080 470 {lab=R3_7}
N 4080 530 4080 550 {lab=R3_8}
N 4080 550 4080 570 {lab=R3_8}
N 4080 630 4080 650 {lab=R3_9}
N 4080 650 4080 670 {lab=R3_9}
N 3660 750 3840 750 {lab=VREF}
N 3840 750 3840 730 {lab=VREF}
N 4080 730 4080 780 {lab=R3_10}
N 4080 780 4080 820 {lab=R3_10}
N 4080 780 4200 780 {lab=R3_10}
N 4200 780 4320 780 {lab=R3_10}
N 4320 780 4560 780 {lab=R3_10}
N 4560 780 4800 780 {lab=R3_10}
N 4800 780 5040 780 {lab=R3_10}
N 4080 880 4080 1100 {lab=GND}
N 4320 780 4320 820 {lab=R3_10}
N 4320 880 4320 1100 {lab=GND}
N 4560 780 4560 820 {lab=R3_10}
N 4560 880 4560 1100 {lab=GND}
N 4800 780 4800 820 {lab=R3_10}
N 4800 880 4800 1100 {lab=GND}
N 5040 780 5040 820 {lab=R3_10}
N 5040 880 5040 1100 {lab=GND}
N 3860 700 3960 700 {lab=GND}
N 3860 600 3960 600 {lab=GND}
N 3860 500 3960 500 {lab=GND}
N 3860 400 3960 400 {lab=GND}
N 3860 300 3960 300 {lab=GND}
N 4060 300 3960 300 {lab=GND}
N 4060 400 3960 400 {lab=GND}
N 4060 500 3960 500 {lab=GND}
N 4060 600 3960 600 {lab=GND}
N 4060 700 3960 700 {lab=GND}
N 4060 850 3960 850 {lab=GND}
N 4340 850 4440 850 {lab=GND}
N 4540 850 4440 850 {lab=GND}
N 4820 850 4920 850 {lab=GND}
N 5020 850 4920 850 {lab=GND}
N 3960 300 3960 400 {lab=GND}
N 3960 400 3960 500 {lab=GND}
N 3960 500 3960 600 {lab=GND}
N 3960 600 3960 700 {lab=GND}
N 3960 700 3960 850 {lab=GND}
N 3960 850 3960 1100 {lab=GND}
N 4440 850 4440 1100 {lab=GND}
N 4920 850 4920 1100 {lab=GND}
N -1420 1100 -1360 1100 {lab=GND}
N -1360 1100 -1300 1100 {lab=GND}
N -1300 1100 -1060 1100 {lab=GND}
N -1060 1100 -940 1100 {lab=GND}
N -940 1100 -460 1100 {lab=GND}
N -460 1100 20 1100 {lab=GND}
N 20 1100 80 1100 {lab=GND}
N 80 1100 120 1100 {lab=GND}
N 120 1100 320 1100 {lab=GND}
N 320 1100 400 1100 {lab=GND}
N 400 1100 440 1100 {lab=GND}
N 440 1100 600 1100 {lab=GND}
N 600 1100 640 1100 {lab=GND}
N 640 1100 800 1100 {lab=GND}
N 800 1100 840 1100 {lab=GND}
N 840 1100 1000 1100 {lab=GND}
N 1000 1100 1040 1100 {lab=GND}
N 1040 1100 1200 1100 {lab=GND}
N 1200 1100 1240 1100 {lab=GND}
N 1240 1100 1400 1100 {lab=GND}
N 1400 1100 1440 1100 {lab=GND}
N 1440 1100 1600 1100 {lab=GND}
N 1600 1100 1640 1100 {lab=GND}
N 1640 1100 1800 1100 {lab=GND}
N 1800 1100 1840 1100 {lab=GND}
N 1840 1100 1920 1100 {lab=GND}
N 1920 1100 2400 1100 {lab=GND}
N 2400 1100 2880 1100 {lab=GND}
N 2880 1100 3000 1100 {lab=GND}
N 3000 1100 3240 1100 {lab=GND}
N 3240 1100 3300 1100 {lab=GND}
N 3300 1100 3660 1100 {lab=GND}
N 3660 1100 3960 1100 {lab=GND}
N 3960 1100 4080 1100 {lab=GND}
N 4080 1100 4320 1100 {lab=GND}
N 4320 1100 4440 1100 {lab=GND}
N 4440 1100 4560 1100 {lab=GND}
N 4560 1100 4800 1100 {lab=GND}
N 4800 1100 4920 1100 {lab=GND}
N 4920 1100 5040 1100 {lab=GND}
N 5040 1100 5100 1100 {lab=GND}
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
C {lab_pin.sym} -100 350 0 1 {name=l32 sig_type=std_logic lab=R2A_1}
C {lab_pin.sym} -100 450 0 1 {name=l33 sig_type=std_logic lab=R2A_2}
C {lab_pin.sym} -100 550 0 1 {name=l34 sig_type=std_logic lab=R2A_3}
C {lab_pin.sym} -100 650 0 1 {name=l35 sig_type=std_logic lab=R2A_4}
C {lab_pin.sym} -220 750 0 0 {name=l36 sig_type=std_logic lab=R2A_5}
C {lab_pin.sym} -340 650 0 1 {name=l37 sig_type=std_logic lab=R2A_6}
C {lab_pin.sym} -340 550 0 1 {name=l38 sig_type=std_logic lab=R2A_7}
C {lab_pin.sym} -340 450 0 1 {name=l39 sig_type=std_logic lab=R2A_8}
C {lab_pin.sym} -340 350 0 1 {name=l40 sig_type=std_logic lab=R2A_9}
C {lab_pin.sym} -460 250 0 0 {name=l41 sig_type=std_logic lab=R2A_10}
C {lab_pin.sym} -580 350 0 1 {name=l42 sig_type=std_logic lab=R2A_11}
C {lab_pin.sym} -580 450 0 1 {name=l43 sig_type=std_logic lab=R2A_12}
C {lab_pin.sym} -580 550 0 1 {name=l44 sig_type=std_logic lab=R2A_13}
C {lab_pin.sym} -580 650 0 1 {name=l45 sig_type=std_logic lab=R2A_14}
C {lab_pin.sym} -700 750 0 0 {name=l46 sig_type=std_logic lab=R2A_15}
C {lab_pin.sym} -820 650 0 1 {name=l47 sig_type=std_logic lab=R2A_16}
C {lab_pin.sym} -820 550 0 1 {name=l48 sig_type=std_logic lab=R2A_17}
C {lab_pin.sym} -820 450 0 1 {name=l49 sig_type=std_logic lab=R2A_18}
C {lab_pin.sym} -820 350 0 1 {name=l50 sig_type=std_logic lab=R2A_19}
C {lab_pin.sym} -940 250 0 0 {name=l51 sig_type=std_logic lab=R2A_20}
C {lab_pin.sym} -1060 350 0 1 {name=l52 sig_type=std_logic lab=R2A_21}
C {lab_pin.sym} -1060 450 0 1 {name=l53 sig_type=std_logic lab=R2A_22}
C {lab_pin.sym} -1060 550 0 1 {name=l54 sig_type=std_logic lab=R2A_23}
C {lab_pin.sym} -1060 650 0 1 {name=l55 sig_type=std_logic lab=R2A_24}
C {lab_pin.sym} -1180 780 0 0 {name=l56 sig_type=std_logic lab=R2A_25}
C {lab_pin.sym} 380 350 0 1 {name=l57 sig_type=std_logic lab=R1_1}
C {lab_pin.sym} 380 660 0 1 {name=l58 sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 2040 350 0 1 {name=l59 sig_type=std_logic lab=R2B_1}
C {lab_pin.sym} 2040 450 0 1 {name=l60 sig_type=std_logic lab=R2B_2}
C {lab_pin.sym} 2040 550 0 1 {name=l61 sig_type=std_logic lab=R2B_3}
C {lab_pin.sym} 2040 650 0 1 {name=l62 sig_type=std_logic lab=R2B_4}
C {lab_pin.sym} 2160 750 0 0 {name=l63 sig_type=std_logic lab=R2B_5}
C {lab_pin.sym} 2280 650 0 1 {name=l64 sig_type=std_logic lab=R2B_6}
C {lab_pin.sym} 2280 550 0 1 {name=l65 sig_type=std_logic lab=R2B_7}
C {lab_pin.sym} 2280 450 0 1 {name=l66 sig_type=std_logic lab=R2B_8}
C {lab_pin.sym} 2280 350 0 1 {name=l67 sig_type=std_logic lab=R2B_9}
C {lab_pin.sym} 2400 250 0 0 {name=l68 sig_type=std_logic lab=R2B_10}
C {lab_pin.sym} 2520 350 0 1 {name=l69 sig_type=std_logic lab=R2B_11}
C {lab_pin.sym} 2520 450 0 1 {name=l70 sig_type=std_logic lab=R2B_12}
C {lab_pin.sym} 2520 550 0 1 {name=l71 sig_type=std_logic lab=R2B_13}
C {lab_pin.sym} 2520 650 0 1 {name=l72 sig_type=std_logic lab=R2B_14}
C {lab_pin.sym} 2640 750 0 0 {name=l73 sig_type=std_logic lab=R2B_15}
C {lab_pin.sym} 2760 650 0 1 {name=l74 sig_type=std_logic lab=R2B_16}
C {lab_pin.sym} 2760 550 0 1 {name=l75 sig_type=std_logic lab=R2B_17}
C {lab_pin.sym} 2760 450 0 1 {name=l76 sig_type=std_logic lab=R2B_18}
C {lab_pin.sym} 2760 350 0 1 {name=l77 sig_type=std_logic lab=R2B_19}
C {lab_pin.sym} 2880 250 0 0 {name=l78 sig_type=std_logic lab=R2B_20}
C {lab_pin.sym} 3000 350 0 1 {name=l79 sig_type=std_logic lab=R2B_21}
C {lab_pin.sym} 3000 450 0 1 {name=l80 sig_type=std_logic lab=R2B_22}
C {lab_pin.sym} 3000 550 0 1 {name=l81 sig_type=std_logic lab=R2B_23}
C {lab_pin.sym} 3000 650 0 1 {name=l82 sig_type=std_logic lab=R2B_24}
C {lab_pin.sym} 3120 780 0 0 {name=l83 sig_type=std_logic lab=R2B_25}
C {lab_pin.sym} 3840 650 0 1 {name=l84 sig_type=std_logic lab=R3_1}
C {lab_pin.sym} 3840 550 0 1 {name=l85 sig_type=std_logic lab=R3_2}
C {lab_pin.sym} 3840 450 0 1 {name=l86 sig_type=std_logic lab=R3_3}
C {lab_pin.sym} 3840 350 0 1 {name=l87 sig_type=std_logic lab=R3_4}
C {lab_pin.sym} 3960 250 0 0 {name=l88 sig_type=std_logic lab=R3_5}
C {lab_pin.sym} 4080 350 0 1 {name=l89 sig_type=std_logic lab=R3_6}
C {lab_pin.sym} 4080 450 0 1 {name=l90 sig_type=std_logic lab=R3_7}
C {lab_pin.sym} 4080 550 0 1 {name=l91 sig_type=std_logic lab=R3_8}
C {lab_pin.sym} 4080 650 0 1 {name=l92 sig_type=std_logic lab=R3_9}
C {lab_pin.sym} 4200 780 0 0 {name=l93 sig_type=std_logic lab=R3_10}
C {lab_pin.sym} -1420 1100 0 0 {name=l94 sig_type=std_logic lab=GND}
