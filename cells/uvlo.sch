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
T {---- divider: res_xhigh_po 0.35 wide, 18500 um in all (137 MOhm, 13 nA at 1.8 V) ----} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -200 0 0 {name=RT W=0.35 L=11500 model=res_xhigh_po spiceprefix=X mult=1}
T {UV_OK rises at VIN = 0.5 V x 36/13 = 1.385 V, falls at 0.5 V x 37/14 = 1.321 V} 0 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -230 0 0 {name=l_RT_a sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 -170 0 0 {name=l_RT_b sig_type=std_logic lab=TAP}
C {lab_pin.sym} -20 -200 0 0 {name=l_RT_w sig_type=std_logic lab=GND}
T {top: 11500 um (23 x 500)} 40 -240 0 0 0.2 0.2 {}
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
T {---- bias: 13500 um (100 MOhm) into a diode, 4-14 nA over VIN 0.8-1.95 V ----} 0 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 200 0 0 {name=RQ W=0.35 L=13500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l_RQ_a sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 230 0 0 {name=l_RQ_b sig_type=std_logic lab=NQ}
C {lab_pin.sym} -20 200 0 0 {name=l_RQ_w sig_type=std_logic lab=GND}
T {bias: 13500 um, one device (no match needed); from VIN, not the core:
below the core's headroom the comparator still sees TAP < VREF} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=MEQ L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 170 0 1 {name=l_MEQ_t sig_type=std_logic lab=NQ}
C {lab_pin.sym} 2880 200 0 0 {name=l_MEQ_g sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2920 230 0 1 {name=l_MEQ_b sig_type=std_logic lab=NBI}
C {lab_pin.sym} 2920 200 0 1 {name=l_MEQ_w sig_type=std_logic lab=GND}
T {bias off while ENI is low} 2960 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MNB L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l_MNB_t sig_type=std_logic lab=NBI}
C {lab_pin.sym} 3180 200 0 0 {name=l_MNB_g sig_type=std_logic lab=NBI}
C {lab_pin.sym} 3220 230 0 1 {name=l_MNB_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 3220 200 0 1 {name=l_MNB_w sig_type=std_logic lab=GND}
T {bias diode} 3260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=MNT L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 170 0 1 {name=l_MNT_t sig_type=std_logic lab=TL}
C {lab_pin.sym} 3480 200 0 0 {name=l_MNT_g sig_type=std_logic lab=NBI}
C {lab_pin.sym} 3520 230 0 1 {name=l_MNT_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 3520 200 0 1 {name=l_MNT_w sig_type=std_logic lab=GND}
T {comparator tail, 1:1} 3560 160 0 0 0.2 0.2 {}
T {---- comparator ----} 0 350 0 0 0.2 0.2 {}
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
T {diode load; lvt, so the comparator still decides at VIN = 0.8 V} 860 460 0 0 0.2 0.2 {}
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
T {---- outputs: long-L inverters, about 1 uA crossing current for microseconds at a threshold ----} 0 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l_MN1_t sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} -20 900 0 0 {name=l_MN1_g sig_type=std_logic lab=OA}
C {lab_pin.sym} 20 930 0 1 {name=l_MN1_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 900 0 1 {name=l_MN1_w sig_type=std_logic lab=GND}
T {UV_OK = not OA} 60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MP1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l_MP1_t sig_type=std_logic lab=VIN}
C {lab_pin.sym} 380 900 0 0 {name=l_MP1_g sig_type=std_logic lab=OA}
C {lab_pin.sym} 420 930 0 1 {name=l_MP1_b sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} 420 900 0 1 {name=l_MP1_w sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MN2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l_MN2_t sig_type=std_logic lab=UVB}
C {lab_pin.sym} 780 900 0 0 {name=l_MN2_g sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} 820 930 0 1 {name=l_MN2_b sig_type=std_logic lab=GND}
C {lab_pin.sym} 820 900 0 1 {name=l_MN2_w sig_type=std_logic lab=GND}
T {UVB for the hysteresis switch} 860 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MP2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l_MP2_t sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1180 900 0 0 {name=l_MP2_g sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} 1220 930 0 1 {name=l_MP2_b sig_type=std_logic lab=UVB}
C {lab_pin.sym} 1220 900 0 1 {name=l_MP2_w sig_type=std_logic lab=VIN}
C {capa.sym} 0 1400 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 0 1370 0 0 {name=l_Cw1_p sig_type=std_logic lab=TAP}
C {lab_pin.sym} 0 1430 0 0 {name=l_Cw1_n sig_type=std_logic lab=GND}
C {capa.sym} 100 1400 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 100 1370 0 0 {name=l_Cw2_p sig_type=std_logic lab=NB}
C {lab_pin.sym} 100 1430 0 0 {name=l_Cw2_n sig_type=std_logic lab=GND}
C {capa.sym} 200 1400 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 200 1370 0 0 {name=l_Cw3_p sig_type=std_logic lab=NH}
C {lab_pin.sym} 200 1430 0 0 {name=l_Cw3_n sig_type=std_logic lab=GND}
C {capa.sym} 300 1400 0 0 {name=Cw4
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 300 1370 0 0 {name=l_Cw4_p sig_type=std_logic lab=NQ}
C {lab_pin.sym} 300 1430 0 0 {name=l_Cw4_n sig_type=std_logic lab=GND}
C {capa.sym} 400 1400 0 0 {name=Cw5
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 400 1370 0 0 {name=l_Cw5_p sig_type=std_logic lab=NBI}
C {lab_pin.sym} 400 1430 0 0 {name=l_Cw5_n sig_type=std_logic lab=GND}
C {capa.sym} 500 1400 0 0 {name=Cw6
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 500 1370 0 0 {name=l_Cw6_p sig_type=std_logic lab=TL}
C {lab_pin.sym} 500 1430 0 0 {name=l_Cw6_n sig_type=std_logic lab=GND}
C {capa.sym} 600 1400 0 0 {name=Cw7
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 600 1370 0 0 {name=l_Cw7_p sig_type=std_logic lab=OA}
C {lab_pin.sym} 600 1430 0 0 {name=l_Cw7_n sig_type=std_logic lab=GND}
C {capa.sym} 700 1400 0 0 {name=Cw8
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 700 1370 0 0 {name=l_Cw8_p sig_type=std_logic lab=DA}
C {lab_pin.sym} 700 1430 0 0 {name=l_Cw8_n sig_type=std_logic lab=GND}
C {capa.sym} 800 1400 0 0 {name=Cw9
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 800 1370 0 0 {name=l_Cw9_p sig_type=std_logic lab=UVB}
C {lab_pin.sym} 800 1430 0 0 {name=l_Cw9_n sig_type=std_logic lab=GND}
C {capa.sym} 900 1400 0 0 {name=Cw10
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {lab_pin.sym} 900 1370 0 0 {name=l_Cw10_p sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} 900 1430 0 0 {name=l_Cw10_n sig_type=std_logic lab=GND}
T {wire load estimate (each Cw)} 0 1460 0 0 0.2 0.2 {}
