v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------} -400 -460 0 0 0.2 0.2 {}
T {uvlo: input undervoltage lock-out with hysteresis} -400 -440 0 0 0.3 0.3 {}
T {------------------------------------------------------------------------} -400 -410 0 0 0.2 0.2 {}
T {UV_OK rises at VIN = 0.5 V x 36/13 = 1.385 V and falls at 0.5 V x 37/14 = 1.321 V (VREF x divider).} -400 -380 0 0 0.2 0.2 {}
T {Biased from VIN, not from the core: below the core's headroom the comparator still sees TAP < VREF.} -400 -362 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=GND}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ENI}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VREF}
C {opin.sym} -400 160 0 0 {name=p5 lab=UV_OK}
T {---- divider: 37 units of res_xhigh_po 0.35 x 500 (about 3.7 MOhm each), 137 MOhm, 13 nA at 1.8 V ----} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -200 0 0 {name=RT1 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l_RT1_a sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 -170 0 0 {name=l_RT1_b sig_type=std_logic lab=T1}
C {lab_pin.sym} -20 -200 0 0 {name=l_RT1_w sig_type=std_logic lab=GND}
T {top: 23 units} 40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 100 -200 0 0 {name=RT2 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -230 0 0 {name=l_RT2_a sig_type=std_logic lab=T1}
C {lab_pin.sym} 100 -170 0 0 {name=l_RT2_b sig_type=std_logic lab=T2}
C {lab_pin.sym} 80 -200 0 0 {name=l_RT2_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 200 -200 0 0 {name=RT3 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -230 0 0 {name=l_RT3_a sig_type=std_logic lab=T2}
C {lab_pin.sym} 200 -170 0 0 {name=l_RT3_b sig_type=std_logic lab=T3}
C {lab_pin.sym} 180 -200 0 0 {name=l_RT3_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 300 -200 0 0 {name=RT4 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -230 0 0 {name=l_RT4_a sig_type=std_logic lab=T3}
C {lab_pin.sym} 300 -170 0 0 {name=l_RT4_b sig_type=std_logic lab=T4}
C {lab_pin.sym} 280 -200 0 0 {name=l_RT4_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 400 -200 0 0 {name=RT5 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 0 {name=l_RT5_a sig_type=std_logic lab=T4}
C {lab_pin.sym} 400 -170 0 0 {name=l_RT5_b sig_type=std_logic lab=T5}
C {lab_pin.sym} 380 -200 0 0 {name=l_RT5_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 500 -200 0 0 {name=RT6 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -230 0 0 {name=l_RT6_a sig_type=std_logic lab=T5}
C {lab_pin.sym} 500 -170 0 0 {name=l_RT6_b sig_type=std_logic lab=T6}
C {lab_pin.sym} 480 -200 0 0 {name=l_RT6_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 600 -200 0 0 {name=RT7 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -230 0 0 {name=l_RT7_a sig_type=std_logic lab=T6}
C {lab_pin.sym} 600 -170 0 0 {name=l_RT7_b sig_type=std_logic lab=T7}
C {lab_pin.sym} 580 -200 0 0 {name=l_RT7_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 700 -200 0 0 {name=RT8 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -230 0 0 {name=l_RT8_a sig_type=std_logic lab=T7}
C {lab_pin.sym} 700 -170 0 0 {name=l_RT8_b sig_type=std_logic lab=T8}
C {lab_pin.sym} 680 -200 0 0 {name=l_RT8_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 800 -200 0 0 {name=RT9 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -230 0 0 {name=l_RT9_a sig_type=std_logic lab=T8}
C {lab_pin.sym} 800 -170 0 0 {name=l_RT9_b sig_type=std_logic lab=T9}
C {lab_pin.sym} 780 -200 0 0 {name=l_RT9_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 900 -200 0 0 {name=RT10 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -230 0 0 {name=l_RT10_a sig_type=std_logic lab=T9}
C {lab_pin.sym} 900 -170 0 0 {name=l_RT10_b sig_type=std_logic lab=T10}
C {lab_pin.sym} 880 -200 0 0 {name=l_RT10_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 -200 0 0 {name=RT11 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l_RT11_a sig_type=std_logic lab=T10}
C {lab_pin.sym} 1000 -170 0 0 {name=l_RT11_b sig_type=std_logic lab=T11}
C {lab_pin.sym} 980 -200 0 0 {name=l_RT11_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1100 -200 0 0 {name=RT12 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -230 0 0 {name=l_RT12_a sig_type=std_logic lab=T11}
C {lab_pin.sym} 1100 -170 0 0 {name=l_RT12_b sig_type=std_logic lab=T12}
C {lab_pin.sym} 1080 -200 0 0 {name=l_RT12_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 -200 0 0 {name=RT13 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l_RT13_a sig_type=std_logic lab=T12}
C {lab_pin.sym} 1200 -170 0 0 {name=l_RT13_b sig_type=std_logic lab=T13}
C {lab_pin.sym} 1180 -200 0 0 {name=l_RT13_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 -200 0 0 {name=RT14 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -230 0 0 {name=l_RT14_a sig_type=std_logic lab=T13}
C {lab_pin.sym} 1300 -170 0 0 {name=l_RT14_b sig_type=std_logic lab=T14}
C {lab_pin.sym} 1280 -200 0 0 {name=l_RT14_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 -200 0 0 {name=RT15 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -230 0 0 {name=l_RT15_a sig_type=std_logic lab=T14}
C {lab_pin.sym} 1400 -170 0 0 {name=l_RT15_b sig_type=std_logic lab=T15}
C {lab_pin.sym} 1380 -200 0 0 {name=l_RT15_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 -200 0 0 {name=RT16 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -230 0 0 {name=l_RT16_a sig_type=std_logic lab=T15}
C {lab_pin.sym} 1500 -170 0 0 {name=l_RT16_b sig_type=std_logic lab=T16}
C {lab_pin.sym} 1480 -200 0 0 {name=l_RT16_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 -200 0 0 {name=RT17 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -230 0 0 {name=l_RT17_a sig_type=std_logic lab=T16}
C {lab_pin.sym} 1600 -170 0 0 {name=l_RT17_b sig_type=std_logic lab=T17}
C {lab_pin.sym} 1580 -200 0 0 {name=l_RT17_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1700 -200 0 0 {name=RT18 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -230 0 0 {name=l_RT18_a sig_type=std_logic lab=T17}
C {lab_pin.sym} 1700 -170 0 0 {name=l_RT18_b sig_type=std_logic lab=T18}
C {lab_pin.sym} 1680 -200 0 0 {name=l_RT18_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 -200 0 0 {name=RT19 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -230 0 0 {name=l_RT19_a sig_type=std_logic lab=T18}
C {lab_pin.sym} 1800 -170 0 0 {name=l_RT19_b sig_type=std_logic lab=T19}
C {lab_pin.sym} 1780 -200 0 0 {name=l_RT19_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1900 -200 0 0 {name=RT20 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -230 0 0 {name=l_RT20_a sig_type=std_logic lab=T19}
C {lab_pin.sym} 1900 -170 0 0 {name=l_RT20_b sig_type=std_logic lab=T20}
C {lab_pin.sym} 1880 -200 0 0 {name=l_RT20_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 -200 0 0 {name=RT21 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -230 0 0 {name=l_RT21_a sig_type=std_logic lab=T20}
C {lab_pin.sym} 2000 -170 0 0 {name=l_RT21_b sig_type=std_logic lab=T21}
C {lab_pin.sym} 1980 -200 0 0 {name=l_RT21_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 2100 -200 0 0 {name=RT22 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -230 0 0 {name=l_RT22_a sig_type=std_logic lab=T21}
C {lab_pin.sym} 2100 -170 0 0 {name=l_RT22_b sig_type=std_logic lab=T22}
C {lab_pin.sym} 2080 -200 0 0 {name=l_RT22_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 2200 -200 0 0 {name=RT23 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -230 0 0 {name=l_RT23_a sig_type=std_logic lab=T22}
C {lab_pin.sym} 2200 -170 0 0 {name=l_RT23_b sig_type=std_logic lab=TAP}
C {lab_pin.sym} 2180 -200 0 0 {name=l_RT23_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -50 0 0 {name=RB1 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -80 0 0 {name=l_RB1_a sig_type=std_logic lab=TAP}
C {lab_pin.sym} 0 -20 0 0 {name=l_RB1_b sig_type=std_logic lab=B1}
C {lab_pin.sym} -20 -50 0 0 {name=l_RB1_w sig_type=std_logic lab=GND}
T {bottom: 13 units} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 100 -50 0 0 {name=RB2 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -80 0 0 {name=l_RB2_a sig_type=std_logic lab=B1}
C {lab_pin.sym} 100 -20 0 0 {name=l_RB2_b sig_type=std_logic lab=B2}
C {lab_pin.sym} 80 -50 0 0 {name=l_RB2_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 200 -50 0 0 {name=RB3 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -80 0 0 {name=l_RB3_a sig_type=std_logic lab=B2}
C {lab_pin.sym} 200 -20 0 0 {name=l_RB3_b sig_type=std_logic lab=B3}
C {lab_pin.sym} 180 -50 0 0 {name=l_RB3_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 300 -50 0 0 {name=RB4 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -80 0 0 {name=l_RB4_a sig_type=std_logic lab=B3}
C {lab_pin.sym} 300 -20 0 0 {name=l_RB4_b sig_type=std_logic lab=B4}
C {lab_pin.sym} 280 -50 0 0 {name=l_RB4_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 400 -50 0 0 {name=RB5 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -80 0 0 {name=l_RB5_a sig_type=std_logic lab=B4}
C {lab_pin.sym} 400 -20 0 0 {name=l_RB5_b sig_type=std_logic lab=B5}
C {lab_pin.sym} 380 -50 0 0 {name=l_RB5_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 500 -50 0 0 {name=RB6 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -80 0 0 {name=l_RB6_a sig_type=std_logic lab=B5}
C {lab_pin.sym} 500 -20 0 0 {name=l_RB6_b sig_type=std_logic lab=B6}
C {lab_pin.sym} 480 -50 0 0 {name=l_RB6_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 600 -50 0 0 {name=RB7 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -80 0 0 {name=l_RB7_a sig_type=std_logic lab=B6}
C {lab_pin.sym} 600 -20 0 0 {name=l_RB7_b sig_type=std_logic lab=B7}
C {lab_pin.sym} 580 -50 0 0 {name=l_RB7_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 700 -50 0 0 {name=RB8 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -80 0 0 {name=l_RB8_a sig_type=std_logic lab=B7}
C {lab_pin.sym} 700 -20 0 0 {name=l_RB8_b sig_type=std_logic lab=B8}
C {lab_pin.sym} 680 -50 0 0 {name=l_RB8_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 800 -50 0 0 {name=RB9 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -80 0 0 {name=l_RB9_a sig_type=std_logic lab=B8}
C {lab_pin.sym} 800 -20 0 0 {name=l_RB9_b sig_type=std_logic lab=B9}
C {lab_pin.sym} 780 -50 0 0 {name=l_RB9_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 900 -50 0 0 {name=RB10 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -80 0 0 {name=l_RB10_a sig_type=std_logic lab=B9}
C {lab_pin.sym} 900 -20 0 0 {name=l_RB10_b sig_type=std_logic lab=B10}
C {lab_pin.sym} 880 -50 0 0 {name=l_RB10_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 -50 0 0 {name=RB11 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -80 0 0 {name=l_RB11_a sig_type=std_logic lab=B10}
C {lab_pin.sym} 1000 -20 0 0 {name=l_RB11_b sig_type=std_logic lab=B11}
C {lab_pin.sym} 980 -50 0 0 {name=l_RB11_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1100 -50 0 0 {name=RB12 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -80 0 0 {name=l_RB12_a sig_type=std_logic lab=B11}
C {lab_pin.sym} 1100 -20 0 0 {name=l_RB12_b sig_type=std_logic lab=B12}
C {lab_pin.sym} 1080 -50 0 0 {name=l_RB12_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 -50 0 0 {name=RB13 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -80 0 0 {name=l_RB13_a sig_type=std_logic lab=B12}
C {lab_pin.sym} 1200 -20 0 0 {name=l_RB13_b sig_type=std_logic lab=NB}
C {lab_pin.sym} 1180 -50 0 0 {name=l_RB13_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 -50 0 0 {name=RH W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -80 0 0 {name=l_RH_a sig_type=std_logic lab=NB}
C {lab_pin.sym} 1400 -20 0 0 {name=l_RH_b sig_type=std_logic lab=NH}
C {lab_pin.sym} 1380 -50 0 0 {name=l_RH_w sig_type=std_logic lab=GND}
T {hysteresis unit, shorted while UV} 1440 -90 0 0 0.2 0.2 {}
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
T {---- bias: 27 units (100 MOhm) into a diode, 4-14 nA over VIN 0.8-1.95 V ----} 0 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 200 0 0 {name=RQ1 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l_RQ1_a sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 230 0 0 {name=l_RQ1_b sig_type=std_logic lab=Q1}
C {lab_pin.sym} -20 200 0 0 {name=l_RQ1_w sig_type=std_logic lab=GND}
T {bias: 27 units} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 100 200 0 0 {name=RQ2 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 170 0 0 {name=l_RQ2_a sig_type=std_logic lab=Q1}
C {lab_pin.sym} 100 230 0 0 {name=l_RQ2_b sig_type=std_logic lab=Q2}
C {lab_pin.sym} 80 200 0 0 {name=l_RQ2_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 200 200 0 0 {name=RQ3 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l_RQ3_a sig_type=std_logic lab=Q2}
C {lab_pin.sym} 200 230 0 0 {name=l_RQ3_b sig_type=std_logic lab=Q3}
C {lab_pin.sym} 180 200 0 0 {name=l_RQ3_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 300 200 0 0 {name=RQ4 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l_RQ4_a sig_type=std_logic lab=Q3}
C {lab_pin.sym} 300 230 0 0 {name=l_RQ4_b sig_type=std_logic lab=Q4}
C {lab_pin.sym} 280 200 0 0 {name=l_RQ4_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 400 200 0 0 {name=RQ5 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l_RQ5_a sig_type=std_logic lab=Q4}
C {lab_pin.sym} 400 230 0 0 {name=l_RQ5_b sig_type=std_logic lab=Q5}
C {lab_pin.sym} 380 200 0 0 {name=l_RQ5_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 500 200 0 0 {name=RQ6 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 170 0 0 {name=l_RQ6_a sig_type=std_logic lab=Q5}
C {lab_pin.sym} 500 230 0 0 {name=l_RQ6_b sig_type=std_logic lab=Q6}
C {lab_pin.sym} 480 200 0 0 {name=l_RQ6_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 600 200 0 0 {name=RQ7 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l_RQ7_a sig_type=std_logic lab=Q6}
C {lab_pin.sym} 600 230 0 0 {name=l_RQ7_b sig_type=std_logic lab=Q7}
C {lab_pin.sym} 580 200 0 0 {name=l_RQ7_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 700 200 0 0 {name=RQ8 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 170 0 0 {name=l_RQ8_a sig_type=std_logic lab=Q7}
C {lab_pin.sym} 700 230 0 0 {name=l_RQ8_b sig_type=std_logic lab=Q8}
C {lab_pin.sym} 680 200 0 0 {name=l_RQ8_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 800 200 0 0 {name=RQ9 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l_RQ9_a sig_type=std_logic lab=Q8}
C {lab_pin.sym} 800 230 0 0 {name=l_RQ9_b sig_type=std_logic lab=Q9}
C {lab_pin.sym} 780 200 0 0 {name=l_RQ9_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 900 200 0 0 {name=RQ10 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 0 {name=l_RQ10_a sig_type=std_logic lab=Q9}
C {lab_pin.sym} 900 230 0 0 {name=l_RQ10_b sig_type=std_logic lab=Q10}
C {lab_pin.sym} 880 200 0 0 {name=l_RQ10_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 200 0 0 {name=RQ11 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 0 {name=l_RQ11_a sig_type=std_logic lab=Q10}
C {lab_pin.sym} 1000 230 0 0 {name=l_RQ11_b sig_type=std_logic lab=Q11}
C {lab_pin.sym} 980 200 0 0 {name=l_RQ11_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1100 200 0 0 {name=RQ12 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 170 0 0 {name=l_RQ12_a sig_type=std_logic lab=Q11}
C {lab_pin.sym} 1100 230 0 0 {name=l_RQ12_b sig_type=std_logic lab=Q12}
C {lab_pin.sym} 1080 200 0 0 {name=l_RQ12_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 200 0 0 {name=RQ13 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l_RQ13_a sig_type=std_logic lab=Q12}
C {lab_pin.sym} 1200 230 0 0 {name=l_RQ13_b sig_type=std_logic lab=Q13}
C {lab_pin.sym} 1180 200 0 0 {name=l_RQ13_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 200 0 0 {name=RQ14 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 0 {name=l_RQ14_a sig_type=std_logic lab=Q13}
C {lab_pin.sym} 1300 230 0 0 {name=l_RQ14_b sig_type=std_logic lab=Q14}
C {lab_pin.sym} 1280 200 0 0 {name=l_RQ14_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 200 0 0 {name=RQ15 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 0 {name=l_RQ15_a sig_type=std_logic lab=Q14}
C {lab_pin.sym} 1400 230 0 0 {name=l_RQ15_b sig_type=std_logic lab=Q15}
C {lab_pin.sym} 1380 200 0 0 {name=l_RQ15_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 200 0 0 {name=RQ16 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 0 {name=l_RQ16_a sig_type=std_logic lab=Q15}
C {lab_pin.sym} 1500 230 0 0 {name=l_RQ16_b sig_type=std_logic lab=Q16}
C {lab_pin.sym} 1480 200 0 0 {name=l_RQ16_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 200 0 0 {name=RQ17 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 0 {name=l_RQ17_a sig_type=std_logic lab=Q16}
C {lab_pin.sym} 1600 230 0 0 {name=l_RQ17_b sig_type=std_logic lab=Q17}
C {lab_pin.sym} 1580 200 0 0 {name=l_RQ17_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1700 200 0 0 {name=RQ18 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 170 0 0 {name=l_RQ18_a sig_type=std_logic lab=Q17}
C {lab_pin.sym} 1700 230 0 0 {name=l_RQ18_b sig_type=std_logic lab=Q18}
C {lab_pin.sym} 1680 200 0 0 {name=l_RQ18_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 200 0 0 {name=RQ19 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 170 0 0 {name=l_RQ19_a sig_type=std_logic lab=Q18}
C {lab_pin.sym} 1800 230 0 0 {name=l_RQ19_b sig_type=std_logic lab=Q19}
C {lab_pin.sym} 1780 200 0 0 {name=l_RQ19_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1900 200 0 0 {name=RQ20 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 170 0 0 {name=l_RQ20_a sig_type=std_logic lab=Q19}
C {lab_pin.sym} 1900 230 0 0 {name=l_RQ20_b sig_type=std_logic lab=Q20}
C {lab_pin.sym} 1880 200 0 0 {name=l_RQ20_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 200 0 0 {name=RQ21 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 0 {name=l_RQ21_a sig_type=std_logic lab=Q20}
C {lab_pin.sym} 2000 230 0 0 {name=l_RQ21_b sig_type=std_logic lab=Q21}
C {lab_pin.sym} 1980 200 0 0 {name=l_RQ21_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 2100 200 0 0 {name=RQ22 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 170 0 0 {name=l_RQ22_a sig_type=std_logic lab=Q21}
C {lab_pin.sym} 2100 230 0 0 {name=l_RQ22_b sig_type=std_logic lab=Q22}
C {lab_pin.sym} 2080 200 0 0 {name=l_RQ22_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 2200 200 0 0 {name=RQ23 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 170 0 0 {name=l_RQ23_a sig_type=std_logic lab=Q22}
C {lab_pin.sym} 2200 230 0 0 {name=l_RQ23_b sig_type=std_logic lab=Q23}
C {lab_pin.sym} 2180 200 0 0 {name=l_RQ23_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 2300 200 0 0 {name=RQ24 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 170 0 0 {name=l_RQ24_a sig_type=std_logic lab=Q23}
C {lab_pin.sym} 2300 230 0 0 {name=l_RQ24_b sig_type=std_logic lab=Q24}
C {lab_pin.sym} 2280 200 0 0 {name=l_RQ24_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 200 0 0 {name=RQ25 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 170 0 0 {name=l_RQ25_a sig_type=std_logic lab=Q24}
C {lab_pin.sym} 2400 230 0 0 {name=l_RQ25_b sig_type=std_logic lab=Q25}
C {lab_pin.sym} 2380 200 0 0 {name=l_RQ25_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 2500 200 0 0 {name=RQ26 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 170 0 0 {name=l_RQ26_a sig_type=std_logic lab=Q25}
C {lab_pin.sym} 2500 230 0 0 {name=l_RQ26_b sig_type=std_logic lab=Q26}
C {lab_pin.sym} 2480 200 0 0 {name=l_RQ26_w sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 2600 200 0 0 {name=RQ27 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 170 0 0 {name=l_RQ27_a sig_type=std_logic lab=Q26}
C {lab_pin.sym} 2600 230 0 0 {name=l_RQ27_b sig_type=std_logic lab=NQ}
C {lab_pin.sym} 2580 200 0 0 {name=l_RQ27_w sig_type=std_logic lab=GND}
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
T {---- outputs: long-L inverters (crossing current about 1 uA, for microseconds at a threshold) ----} 0 750 0 0 0.2 0.2 {}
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
