v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
uvlo  input undervoltage lock-out with hysteresis
======================================================================} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=GND}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ENI}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VREF}
C {opin.sym} -400 160 0 0 {name=p5 lab=UV_OK}
C {ipin.sym} -400 200 0 0 {name=p6 lab=REF_OK}
C {ipin.sym} -400 240 0 0 {name=p7 lab=IB}
T {---- divider: res_xhigh_po 0.35 wide, 18500 um in all (137 MOhm, 13 nA at 1.8 V) ----} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -200 0 0 {name=RT W=0.35 L=11500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l_RT_a sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 -170 0 0 {name=l_RT_b sig_type=std_logic lab=TAP}
C {lab_pin.sym} -20 -200 0 0 {name=l_RT_w sig_type=std_logic lab=GND}
T {top: 11500 um (23 x 500)} 40 -240 0 0 0.2 0.2 {}
T {UV_OK rises at VIN = 0.5 V x 36/13 = 1.385 V, falls at 0.5 V x 37/14 = 1.321 V} 0 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -50 0 0 {name=RB W=0.35 L=6500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -80 0 0 {name=l_RB_a sig_type=std_logic lab=TAP}
C {lab_pin.sym} 0 -20 0 0 {name=l_RB_b sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 -50 0 0 {name=l_RB_w sig_type=std_logic lab=GND}
T {bottom: 6500 um (13 x 500)} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 -50 0 0 {name=RH W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -80 0 0 {name=l_RH_a sig_type=std_logic lab=NB}
C {lab_pin.sym} 1400 -20 0 0 {name=l_RH_b sig_type=std_logic lab=NH}
C {lab_pin.sym} 1380 -50 0 0 {name=l_RH_w sig_type=std_logic lab=GND}
T {hysteresis, 500 um (1/37 of the divider), shorted while UV} 1440 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -50 0 0 {name=MH L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -80 0 1 {name=l_MH_t sig_type=std_logic lab=NB}
C {lab_pin.sym} 1680 -50 0 0 {name=l_MH_g sig_type=std_logic lab=UVB}
C {lab_pin.sym} 1720 -20 0 1 {name=l_MH_b sig_type=std_logic lab=NH}
C {lab_pin.sym} 1720 -50 0 1 {name=l_MH_w sig_type=std_logic lab=GND}
T {shorts RH while UVB is high: the threshold rises} 1760 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -50 0 0 {name=MEN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -80 0 1 {name=l_MEN_t sig_type=std_logic lab=NH}
C {lab_pin.sym} 1980 -50 0 0 {name=l_MEN_g sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2020 -20 0 1 {name=l_MEN_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 2020 -50 0 1 {name=l_MEN_w sig_type=std_logic lab=GND}
T {divider off while ENI is low (shutdown current)} 2060 -90 0 0 0.2 0.2 {}
T {---- comparator: TAP against VREF, its tail a copy of the core current IB (pg_comp's bias) ----} 0 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=M1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l_M1_t sig_type=std_logic lab=OA}
C {lab_pin.sym} -20 500 0 0 {name=l_M1_g sig_type=std_logic lab=TAP}
C {lab_pin.sym} 20 530 0 1 {name=l_M1_b sig_type=std_logic lab=TL}
C {lab_pin.sym} 20 500 0 1 {name=l_M1_w sig_type=std_logic lab=GND}
T {pair, TAP side; 16 um2 as pg_comp} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=M2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l_M2_t sig_type=std_logic lab=DA}
C {lab_pin.sym} 380 500 0 0 {name=l_M2_g sig_type=std_logic lab=VREF}
C {lab_pin.sym} 420 530 0 1 {name=l_M2_b sig_type=std_logic lab=TL}
C {lab_pin.sym} 420 500 0 1 {name=l_M2_w sig_type=std_logic lab=GND}
T {pair, VREF side, matched to XM1} 460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=MPA L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l_MPA_t sig_type=std_logic lab=VIN}
C {lab_pin.sym} 780 500 0 0 {name=l_MPA_g sig_type=std_logic lab=DA}
C {lab_pin.sym} 820 530 0 1 {name=l_MPA_b sig_type=std_logic lab=DA}
C {lab_pin.sym} 820 500 0 1 {name=l_MPA_w sig_type=std_logic lab=VIN}
T {diode load; lvt for headroom at low VIN} 860 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MPB L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l_MPB_t sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1180 500 0 0 {name=l_MPB_g sig_type=std_logic lab=DA}
C {lab_pin.sym} 1220 530 0 1 {name=l_MPB_b sig_type=std_logic lab=OA}
C {lab_pin.sym} 1220 500 0 1 {name=l_MPB_w sig_type=std_logic lab=VIN}
T {mirror: OA high while TAP < VREF} 1260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=MPOFF L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l_MPOFF_t sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1580 500 0 0 {name=l_MPOFF_g sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1620 530 0 1 {name=l_MPOFF_b sig_type=std_logic lab=OA}
C {lab_pin.sym} 1620 500 0 1 {name=l_MPOFF_w sig_type=std_logic lab=VIN}
T {OA to VIN while ENI is low} 1660 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MNT L=8 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l_MNT_t sig_type=std_logic lab=TL}
C {lab_pin.sym} 1980 500 0 0 {name=l_MNT_g sig_type=std_logic lab=IB}
C {lab_pin.sym} 2020 530 0 1 {name=l_MNT_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 2020 500 0 1 {name=l_MNT_w sig_type=std_logic lab=GND}
T {tail, half of IB: gate on pg_comp's bias diode (1/8), so no current of its own;
no core current, no tail: REF_OK holds UV_OK low meanwhile} 2060 460 0 0 0.2 0.2 {}
T {---- comparator output and coarse supply detector ----} 0 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l_MN1_t sig_type=std_logic lab=CMP}
C {lab_pin.sym} -20 900 0 0 {name=l_MN1_g sig_type=std_logic lab=OA}
C {lab_pin.sym} 20 930 0 1 {name=l_MN1_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 900 0 1 {name=l_MN1_w sig_type=std_logic lab=GND}
T {CMP = not OA: high while TAP > VREF} 60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MP1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l_MP1_t sig_type=std_logic lab=VIN}
C {lab_pin.sym} 380 900 0 0 {name=l_MP1_g sig_type=std_logic lab=OA}
C {lab_pin.sym} 420 930 0 1 {name=l_MP1_b sig_type=std_logic lab=CMP}
C {lab_pin.sym} 420 900 0 1 {name=l_MP1_w sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=MPC1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l_MPC1_t sig_type=std_logic lab=VIN}
C {lab_pin.sym} 780 900 0 0 {name=l_MPC1_g sig_type=std_logic lab=CA}
C {lab_pin.sym} 820 930 0 1 {name=l_MPC1_b sig_type=std_logic lab=CA}
C {lab_pin.sym} 820 900 0 1 {name=l_MPC1_w sig_type=std_logic lab=VIN}
T {coarse detector: two source-gate drops against a small copy of IB;
CDQ rises at VIN = 0.97 V (tt), 1.20 V (ss, 0 C), 0.67 V (ff, 70 C), above the VIN where a sagging VREF falls under TAP} 860 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MPC2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l_MPC2_t sig_type=std_logic lab=CA}
C {lab_pin.sym} 1180 900 0 0 {name=l_MPC2_g sig_type=std_logic lab=GND}
C {lab_pin.sym} 1220 930 0 1 {name=l_MPC2_b sig_type=std_logic lab=CD}
C {lab_pin.sym} 1220 900 0 1 {name=l_MPC2_w sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MNC1 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l_MNC1_t sig_type=std_logic lab=CD}
C {lab_pin.sym} 1580 900 0 0 {name=l_MNC1_g sig_type=std_logic lab=IB}
C {lab_pin.sym} 1620 930 0 1 {name=l_MNC1_b sig_type=std_logic lab=CN}
C {lab_pin.sym} 1620 900 0 1 {name=l_MNC1_w sig_type=std_logic lab=GND}
T {coarse detector load, two in series, about 2 nA;
a single 0.42/20 device stopped every ss_cold run at its first time point} 1660 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1050 0 0 {name=MNC2 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1020 0 1 {name=l_MNC2_t sig_type=std_logic lab=CN}
C {lab_pin.sym} 1580 1050 0 0 {name=l_MNC2_g sig_type=std_logic lab=IB}
C {lab_pin.sym} 1620 1080 0 1 {name=l_MNC2_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 1620 1050 0 1 {name=l_MNC2_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MN3 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l_MN3_t sig_type=std_logic lab=CDB}
C {lab_pin.sym} 1980 900 0 0 {name=l_MN3_g sig_type=std_logic lab=CD}
C {lab_pin.sym} 2020 930 0 1 {name=l_MN3_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 2020 900 0 1 {name=l_MN3_w sig_type=std_logic lab=GND}
T {CDB = not CD} 2060 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MP3 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l_MP3_t sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2380 900 0 0 {name=l_MP3_g sig_type=std_logic lab=CD}
C {lab_pin.sym} 2420 930 0 1 {name=l_MP3_b sig_type=std_logic lab=CDB}
C {lab_pin.sym} 2420 900 0 1 {name=l_MP3_w sig_type=std_logic lab=VIN}
T {long L: CD is at most VIN - 0.5 V, leak under 0.1 nA} 2460 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MN4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l_MN4_t sig_type=std_logic lab=CDQ}
C {lab_pin.sym} 2780 900 0 0 {name=l_MN4_g sig_type=std_logic lab=CDB}
C {lab_pin.sym} 2820 930 0 1 {name=l_MN4_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 2820 900 0 1 {name=l_MN4_w sig_type=std_logic lab=GND}
T {CDQ: high once VIN is above the coarse point} 2860 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 900 0 0 {name=MP4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 870 0 1 {name=l_MP4_t sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3180 900 0 0 {name=l_MP4_g sig_type=std_logic lab=CDB}
C {lab_pin.sym} 3220 930 0 1 {name=l_MP4_b sig_type=std_logic lab=CDQ}
C {lab_pin.sym} 3220 900 0 1 {name=l_MP4_w sig_type=std_logic lab=VIN}
T {---- release timer: UV_OK only after REF_OK, the coarse point and TAP > VREF have held together for about 1 ms ----} 0 1150 0 0 0.2 0.2 {}
T {VREF reaches 97.5 % of its value (the rising point at VIN = 1.35 V) 0.45-0.73 ms after REF_OK;
a supply step moves VREF by up to 14 mV for about 0.5 ms, which the timer also waits out} 0 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1350 0 0 {name=MPR1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1320 0 1 {name=l_MPR1_t sig_type=std_logic lab=VIN}
C {lab_pin.sym} -20 1350 0 0 {name=l_MPR1_g sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 20 1380 0 1 {name=l_MPR1_b sig_type=std_logic lab=DC}
C {lab_pin.sym} 20 1350 0 1 {name=l_MPR1_w sig_type=std_logic lab=VIN}
T {reset while REF_OK is low} 60 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1350 0 0 {name=MPR2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1320 0 1 {name=l_MPR2_t sig_type=std_logic lab=VIN}
C {lab_pin.sym} 380 1350 0 0 {name=l_MPR2_g sig_type=std_logic lab=CMP}
C {lab_pin.sym} 420 1380 0 1 {name=l_MPR2_b sig_type=std_logic lab=DC}
C {lab_pin.sym} 420 1350 0 1 {name=l_MPR2_w sig_type=std_logic lab=VIN}
T {reset while TAP < VREF} 460 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1350 0 0 {name=MPR3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1320 0 1 {name=l_MPR3_t sig_type=std_logic lab=VIN}
C {lab_pin.sym} 780 1350 0 0 {name=l_MPR3_g sig_type=std_logic lab=CDQ}
C {lab_pin.sym} 820 1380 0 1 {name=l_MPR3_b sig_type=std_logic lab=DC}
C {lab_pin.sym} 820 1350 0 1 {name=l_MPR3_w sig_type=std_logic lab=VIN}
T {reset below the coarse point} 860 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1350 0 0 {name=MND L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1320 0 1 {name=l_MND_t sig_type=std_logic lab=DC}
C {lab_pin.sym} 1180 1350 0 0 {name=l_MND_g sig_type=std_logic lab=IB}
C {lab_pin.sym} 1220 1380 0 1 {name=l_MND_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 1220 1350 0 1 {name=l_MND_w sig_type=std_logic lab=GND}
T {discharge, a copy of IB (1:1)} 1260 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1350 0 0 {name=MCAP L=15 W=18 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1320 0 1 {name=l_MCAP_t sig_type=std_logic lab=GND}
C {lab_pin.sym} 1580 1350 0 0 {name=l_MCAP_g sig_type=std_logic lab=DC}
C {lab_pin.sym} 1620 1380 0 1 {name=l_MCAP_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 1620 1350 0 1 {name=l_MCAP_w sig_type=std_logic lab=GND}
T {timer capacitor, MOS (about 2.3 pF)} 1660 1310 0 0 0.2 0.2 {}
T {Schmitt trigger as pg_comp's delay: UV_OK rises once DC falls below its lower point} 2000 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1550 0 0 {name=MS0 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1520 0 1 {name=l_MS0_t sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1980 1550 0 0 {name=l_MS0_g sig_type=std_logic lab=DC}
C {lab_pin.sym} 2020 1580 0 1 {name=l_MS0_b sig_type=std_logic lab=SW}
C {lab_pin.sym} 2020 1550 0 1 {name=l_MS0_w sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1550 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1520 0 1 {name=l_MS1_t sig_type=std_logic lab=SW}
C {lab_pin.sym} 2380 1550 0 0 {name=l_MS1_g sig_type=std_logic lab=DC}
C {lab_pin.sym} 2420 1580 0 1 {name=l_MS1_b sig_type=std_logic lab=SX}
C {lab_pin.sym} 2420 1550 0 1 {name=l_MS1_w sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1550 0 0 {name=MS2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1520 0 1 {name=l_MS2_t sig_type=std_logic lab=SX}
C {lab_pin.sym} 2780 1550 0 0 {name=l_MS2_g sig_type=std_logic lab=DC}
C {lab_pin.sym} 2820 1580 0 1 {name=l_MS2_b sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} 2820 1550 0 1 {name=l_MS2_w sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1550 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1520 0 1 {name=l_MS3_t sig_type=std_logic lab=SX}
C {lab_pin.sym} 3180 1550 0 0 {name=l_MS3_g sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} 3220 1580 0 1 {name=l_MS3_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 3220 1550 0 1 {name=l_MS3_w sig_type=std_logic lab=VIN}
T {feedback} 3260 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1750 0 0 {name=MS4 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1720 0 1 {name=l_MS4_t sig_type=std_logic lab=SY}
C {lab_pin.sym} 1980 1750 0 0 {name=l_MS4_g sig_type=std_logic lab=DC}
C {lab_pin.sym} 2020 1780 0 1 {name=l_MS4_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 2020 1750 0 1 {name=l_MS4_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1750 0 0 {name=MS5 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1720 0 1 {name=l_MS5_t sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} 2380 1750 0 0 {name=l_MS5_g sig_type=std_logic lab=DC}
C {lab_pin.sym} 2420 1780 0 1 {name=l_MS5_b sig_type=std_logic lab=SY}
C {lab_pin.sym} 2420 1750 0 1 {name=l_MS5_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1750 0 0 {name=MS6 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1720 0 1 {name=l_MS6_t sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2780 1750 0 0 {name=l_MS6_g sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} 2820 1780 0 1 {name=l_MS6_b sig_type=std_logic lab=SY}
C {lab_pin.sym} 2820 1750 0 1 {name=l_MS6_w sig_type=std_logic lab=GND}
T {feedback} 2860 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1750 0 0 {name=MNF L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1720 0 1 {name=l_MNF_t sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} 780 1750 0 0 {name=l_MNF_g sig_type=std_logic lab=OA}
C {lab_pin.sym} 820 1780 0 1 {name=l_MNF_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 820 1750 0 1 {name=l_MNF_w sig_type=std_logic lab=GND}
T {fast fall: OA pulls UV_OK down at once (TAP < VREF);
through DC and the Schmitt trigger a dip to 0.8 V took 40 us, the PMOS resets being weak at 0.8 V} 860 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=MN2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l_MN2_t sig_type=std_logic lab=UVB}
C {lab_pin.sym} -20 1750 0 0 {name=l_MN2_g sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} 20 1780 0 1 {name=l_MN2_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1750 0 1 {name=l_MN2_w sig_type=std_logic lab=GND}
T {UVB for the hysteresis switch} 60 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1750 0 0 {name=MP2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1720 0 1 {name=l_MP2_t sig_type=std_logic lab=VIN}
C {lab_pin.sym} 380 1750 0 0 {name=l_MP2_g sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} 420 1780 0 1 {name=l_MP2_b sig_type=std_logic lab=UVB}
C {lab_pin.sym} 420 1750 0 1 {name=l_MP2_w sig_type=std_logic lab=VIN}
C {capa.sym} 0 2050 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 0 2020 0 0 {name=l_Cw1_p sig_type=std_logic lab=TAP}
C {lab_pin.sym} 0 2080 0 0 {name=l_Cw1_n sig_type=std_logic lab=GND}
C {capa.sym} 100 2050 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 100 2020 0 0 {name=l_Cw2_p sig_type=std_logic lab=NB}
C {lab_pin.sym} 100 2080 0 0 {name=l_Cw2_n sig_type=std_logic lab=GND}
C {capa.sym} 200 2050 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 200 2020 0 0 {name=l_Cw3_p sig_type=std_logic lab=NH}
C {lab_pin.sym} 200 2080 0 0 {name=l_Cw3_n sig_type=std_logic lab=GND}
C {capa.sym} 300 2050 0 0 {name=Cw4
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 300 2020 0 0 {name=l_Cw4_p sig_type=std_logic lab=TL}
C {lab_pin.sym} 300 2080 0 0 {name=l_Cw4_n sig_type=std_logic lab=GND}
C {capa.sym} 400 2050 0 0 {name=Cw5
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 400 2020 0 0 {name=l_Cw5_p sig_type=std_logic lab=OA}
C {lab_pin.sym} 400 2080 0 0 {name=l_Cw5_n sig_type=std_logic lab=GND}
C {capa.sym} 500 2050 0 0 {name=Cw6
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 500 2020 0 0 {name=l_Cw6_p sig_type=std_logic lab=DA}
C {lab_pin.sym} 500 2080 0 0 {name=l_Cw6_n sig_type=std_logic lab=GND}
C {capa.sym} 600 2050 0 0 {name=Cw7
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 600 2020 0 0 {name=l_Cw7_p sig_type=std_logic lab=UVB}
C {lab_pin.sym} 600 2080 0 0 {name=l_Cw7_n sig_type=std_logic lab=GND}
C {capa.sym} 700 2050 0 0 {name=Cw8
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 700 2020 0 0 {name=l_Cw8_p sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} 700 2080 0 0 {name=l_Cw8_n sig_type=std_logic lab=GND}
C {capa.sym} 800 2050 0 0 {name=Cw9
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 800 2020 0 0 {name=l_Cw9_p sig_type=std_logic lab=CMP}
C {lab_pin.sym} 800 2080 0 0 {name=l_Cw9_n sig_type=std_logic lab=GND}
C {capa.sym} 900 2050 0 0 {name=Cw10
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 900 2020 0 0 {name=l_Cw10_p sig_type=std_logic lab=CA}
C {lab_pin.sym} 900 2080 0 0 {name=l_Cw10_n sig_type=std_logic lab=GND}
C {capa.sym} 1000 2050 0 0 {name=Cw11
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 1000 2020 0 0 {name=l_Cw11_p sig_type=std_logic lab=CD}
C {lab_pin.sym} 1000 2080 0 0 {name=l_Cw11_n sig_type=std_logic lab=GND}
C {capa.sym} 1100 2050 0 0 {name=Cw12
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 1100 2020 0 0 {name=l_Cw12_p sig_type=std_logic lab=CN}
C {lab_pin.sym} 1100 2080 0 0 {name=l_Cw12_n sig_type=std_logic lab=GND}
C {capa.sym} 1200 2050 0 0 {name=Cw13
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 1200 2020 0 0 {name=l_Cw13_p sig_type=std_logic lab=CDB}
C {lab_pin.sym} 1200 2080 0 0 {name=l_Cw13_n sig_type=std_logic lab=GND}
C {capa.sym} 1300 2050 0 0 {name=Cw14
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 1300 2020 0 0 {name=l_Cw14_p sig_type=std_logic lab=CDQ}
C {lab_pin.sym} 1300 2080 0 0 {name=l_Cw14_n sig_type=std_logic lab=GND}
C {capa.sym} 1400 2050 0 0 {name=Cw15
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 1400 2020 0 0 {name=l_Cw15_p sig_type=std_logic lab=DC}
C {lab_pin.sym} 1400 2080 0 0 {name=l_Cw15_n sig_type=std_logic lab=GND}
C {capa.sym} 1500 2050 0 0 {name=Cw16
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 1500 2020 0 0 {name=l_Cw16_p sig_type=std_logic lab=SW}
C {lab_pin.sym} 1500 2080 0 0 {name=l_Cw16_n sig_type=std_logic lab=GND}
C {capa.sym} 1600 2050 0 0 {name=Cw17
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 1600 2020 0 0 {name=l_Cw17_p sig_type=std_logic lab=SX}
C {lab_pin.sym} 1600 2080 0 0 {name=l_Cw17_n sig_type=std_logic lab=GND}
C {capa.sym} 1700 2050 0 0 {name=Cw18
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 1700 2020 0 0 {name=l_Cw18_p sig_type=std_logic lab=SY}
C {lab_pin.sym} 1700 2080 0 0 {name=l_Cw18_n sig_type=std_logic lab=GND}
T {wire load estimate (each Cw)} 0 2110 0 0 0.2 0.2 {}
