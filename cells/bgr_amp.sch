v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
bgr_amp  self-biased NMOS-input amplifier closing the bandgap loop
======================================================================} 0 -230 0 0 0.35 0.35 {}
C {iopin.sym} -200 -310 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=GND}
C {ipin.sym} -200 -250 0 0 {name=p3 lab=EN_B}
C {ipin.sym} -200 -220 0 0 {name=p4 lab=INP}
C {ipin.sym} -200 -190 0 0 {name=p5 lab=INN}
C {opin.sym} -200 -130 0 0 {name=p6 lab=OUT}
C {ipin.sym} -200 -100 0 0 {name=p7 lab=IB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 970 0 0 {name=M1A W=8 L=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
T {M1A-B: lvt pair, weak inversion; two 8/16 fingers, 256 um2 a side: 0.36 mV sigma (R3); ABBA with M2 (4/16 fingers cost 2 dB)} 980 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 970 0 0 {name=M1B W=8 L=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 970 0 0 {name=M2A W=8 L=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
T {M2A-B: as M1, separate instances} 380 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 970 0 0 {name=M2B W=8 L=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 830 0 0 {name=M3 W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
T {M3: load at the density of P1: DIO at VG, no systematic offset; one 4/20 gate, a P1 unit (a 1 um finger moves DIO 13 mV)} 260 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 830 0 0 {name=M4 W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
T {M4: mirror output; degenerated, high output resistance} 860 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 220 0 0 0 {name=RL1A W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
T {RL1: twice P1 degeneration at half its current; 8 x 536 um in series, interdigitated with RL2} 320 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 220 100 0 0 {name=RL1B W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 220 200 0 0 {name=RL1C W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 220 300 0 0 {name=RL1D W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 220 400 0 0 {name=RL1E W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 220 500 0 0 {name=RL1F W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 220 600 0 0 {name=RL1G W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 220 700 0 0 {name=RL1H W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 820 0 0 0 {name=RL2A W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
T {RL2: as RL1, interdigitated with it} 920 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 820 100 0 0 {name=RL2B W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 820 200 0 0 {name=RL2C W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 820 300 0 0 {name=RL2D W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 820 400 0 0 {name=RL2E W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 820 500 0 0 {name=RL2F W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 820 600 0 0 {name=RL2G W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 820 700 0 0 {name=RL2H W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 480 1150 0 0 {name=M5A W=2 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {M5A-B: tail, 1:1 copy of the core current IB (R4), not VIN - Vtp - Vtn} 700 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1150 0 0 {name=M5B W=2 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 1150 0 0 {name=M6A W=2 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {M6A-B: diode for IB} 360 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1150 0 0 {name=M6B W=2 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 1150 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {M8: grounds the tail bias while off} -40 1190 0 0 0.15 0.15 {}
N 220 -70 220 -30 {lab=VIN}
N 220 30 220 50 {lab=RL1_1}
N 220 50 220 70 {lab=RL1_1}
N 220 130 220 150 {lab=RL1_2}
N 220 150 220 170 {lab=RL1_2}
N 220 230 220 250 {lab=RL1_3}
N 220 250 220 270 {lab=RL1_3}
N 220 330 220 350 {lab=RL1_4}
N 220 350 220 370 {lab=RL1_4}
N 220 430 220 450 {lab=RL1_5}
N 220 450 220 470 {lab=RL1_5}
N 220 530 220 550 {lab=RL1_6}
N 220 550 220 570 {lab=RL1_6}
N 220 630 220 650 {lab=RL1_7}
N 220 650 220 670 {lab=RL1_7}
N 180 -40 180 0 {lab=GND}
N 180 0 180 100 {lab=GND}
N 180 100 180 200 {lab=GND}
N 180 200 180 300 {lab=GND}
N 180 300 180 400 {lab=GND}
N 180 400 180 500 {lab=GND}
N 180 500 180 600 {lab=GND}
N 180 600 180 700 {lab=GND}
N 200 0 180 0 {lab=GND}
N 200 100 180 100 {lab=GND}
N 200 200 180 200 {lab=GND}
N 200 300 180 300 {lab=GND}
N 200 400 180 400 {lab=GND}
N 200 500 180 500 {lab=GND}
N 200 600 180 600 {lab=GND}
N 200 700 180 700 {lab=GND}
N 820 -70 820 -30 {lab=VIN}
N 820 30 820 50 {lab=RL2_1}
N 820 50 820 70 {lab=RL2_1}
N 820 130 820 150 {lab=RL2_2}
N 820 150 820 170 {lab=RL2_2}
N 820 230 820 250 {lab=RL2_3}
N 820 250 820 270 {lab=RL2_3}
N 820 330 820 350 {lab=RL2_4}
N 820 350 820 370 {lab=RL2_4}
N 820 430 820 450 {lab=RL2_5}
N 820 450 820 470 {lab=RL2_5}
N 820 530 820 550 {lab=RL2_6}
N 820 550 820 570 {lab=RL2_6}
N 820 630 820 650 {lab=RL2_7}
N 820 650 820 670 {lab=RL2_7}
N 780 -40 780 0 {lab=GND}
N 780 0 780 100 {lab=GND}
N 780 100 780 200 {lab=GND}
N 780 200 780 300 {lab=GND}
N 780 300 780 400 {lab=GND}
N 780 400 780 500 {lab=GND}
N 780 500 780 600 {lab=GND}
N 780 600 780 700 {lab=GND}
N 800 0 780 0 {lab=GND}
N 800 100 780 100 {lab=GND}
N 800 200 780 200 {lab=GND}
N 800 300 780 300 {lab=GND}
N 800 400 780 400 {lab=GND}
N 800 500 780 500 {lab=GND}
N 800 600 780 600 {lab=GND}
N 800 700 780 700 {lab=GND}
N 220 730 220 765 {lab=SL1}
N 220 765 220 800 {lab=SL1}
N 220 830 240 830 {lab=VIN}
N 820 730 820 765 {lab=SL2}
N 820 765 820 800 {lab=SL2}
N 820 830 840 830 {lab=VIN}
N 180 830 160 830 {lab=DIO}
N 160 830 160 890 {lab=DIO}
N 160 890 220 890 {lab=DIO}
N 220 860 220 890 {lab=DIO}
N 220 890 220 940 {lab=DIO}
N 220 890 340 890 {lab=DIO}
N 340 890 340 940 {lab=DIO}
N 340 890 760 890 {lab=DIO}
N 760 890 760 830 {lab=DIO}
N 760 830 780 830 {lab=DIO}
N 820 860 820 890 {lab=OUT}
N 820 890 820 940 {lab=OUT}
N 820 890 940 890 {lab=OUT}
N 940 890 940 940 {lab=OUT}
N 940 890 1040 890 {lab=OUT}
N 220 970 240 970 {lab=GND}
N 340 970 360 970 {lab=GND}
N 820 970 840 970 {lab=GND}
N 940 970 960 970 {lab=GND}
N 220 1050 340 1050 {lab=TAIL}
N 340 1050 500 1050 {lab=TAIL}
N 500 1050 660 1050 {lab=TAIL}
N 660 1050 820 1050 {lab=TAIL}
N 820 1050 940 1050 {lab=TAIL}
N 220 1000 220 1050 {lab=TAIL}
N 340 1000 340 1050 {lab=TAIL}
N 820 1000 820 1050 {lab=TAIL}
N 940 1000 940 1050 {lab=TAIL}
N 500 1120 500 1050 {lab=TAIL}
N 660 1120 660 1050 {lab=TAIL}
N -160 1100 -80 1100 {lab=IB}
N -80 1100 140 1100 {lab=IB}
N 140 1100 180 1100 {lab=IB}
N 180 1100 280 1100 {lab=IB}
N 280 1100 320 1100 {lab=IB}
N 320 1100 440 1100 {lab=IB}
N -80 1120 -80 1100 {lab=IB}
N 140 1150 140 1100 {lab=IB}
N 180 1120 180 1100 {lab=IB}
N 280 1150 280 1100 {lab=IB}
N 320 1120 320 1100 {lab=IB}
N 440 1100 440 1150 {lab=IB}
N 440 1150 460 1150 {lab=IB}
N -80 1180 -80 1250 {lab=GND}
N -80 1150 -60 1150 {lab=GND}
N -60 1150 -60 1250 {lab=GND}
N 180 1180 180 1250 {lab=GND}
N 180 1150 200 1150 {lab=GND}
N 200 1150 200 1250 {lab=GND}
N 320 1180 320 1250 {lab=GND}
N 320 1150 340 1150 {lab=GND}
N 340 1150 340 1250 {lab=GND}
N 500 1180 500 1250 {lab=GND}
N 500 1150 520 1150 {lab=GND}
N 520 1150 520 1250 {lab=GND}
N 660 1180 660 1250 {lab=GND}
N 660 1150 680 1150 {lab=GND}
N 680 1150 680 1250 {lab=GND}
N -200 1250 -80 1250 {lab=GND}
N -80 1250 -60 1250 {lab=GND}
N -60 1250 180 1250 {lab=GND}
N 180 1250 200 1250 {lab=GND}
N 200 1250 320 1250 {lab=GND}
N 320 1250 340 1250 {lab=GND}
N 340 1250 500 1250 {lab=GND}
N 500 1250 520 1250 {lab=GND}
N 520 1250 660 1250 {lab=GND}
N 660 1250 680 1250 {lab=GND}
N 0 -70 220 -70 {lab=VIN}
N 220 -70 820 -70 {lab=VIN}
C {lab_pin.sym} 220 50 0 1 {name=l1 sig_type=std_logic lab=RL1_1}
C {lab_pin.sym} 220 150 0 1 {name=l2 sig_type=std_logic lab=RL1_2}
C {lab_pin.sym} 220 250 0 1 {name=l3 sig_type=std_logic lab=RL1_3}
C {lab_pin.sym} 220 350 0 1 {name=l4 sig_type=std_logic lab=RL1_4}
C {lab_pin.sym} 220 450 0 1 {name=l5 sig_type=std_logic lab=RL1_5}
C {lab_pin.sym} 220 550 0 1 {name=l6 sig_type=std_logic lab=RL1_6}
C {lab_pin.sym} 220 650 0 1 {name=l7 sig_type=std_logic lab=RL1_7}
C {lab_pin.sym} 180 -40 0 0 {name=l8 sig_type=std_logic lab=GND}
C {lab_pin.sym} 820 50 0 1 {name=l9 sig_type=std_logic lab=RL2_1}
C {lab_pin.sym} 820 150 0 1 {name=l10 sig_type=std_logic lab=RL2_2}
C {lab_pin.sym} 820 250 0 1 {name=l11 sig_type=std_logic lab=RL2_3}
C {lab_pin.sym} 820 350 0 1 {name=l12 sig_type=std_logic lab=RL2_4}
C {lab_pin.sym} 820 450 0 1 {name=l13 sig_type=std_logic lab=RL2_5}
C {lab_pin.sym} 820 550 0 1 {name=l14 sig_type=std_logic lab=RL2_6}
C {lab_pin.sym} 820 650 0 1 {name=l15 sig_type=std_logic lab=RL2_7}
C {lab_pin.sym} 780 -40 0 0 {name=l16 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 765 0 1 {name=l17 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 240 830 0 1 {name=l18 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 820 765 0 1 {name=l19 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 840 830 0 1 {name=l20 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 160 890 0 0 {name=l21 sig_type=std_logic lab=DIO}
C {lab_pin.sym} 1040 890 0 1 {name=l22 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 970 0 0 {name=l23 sig_type=std_logic lab=INN}
C {lab_pin.sym} 240 970 0 1 {name=l24 sig_type=std_logic lab=GND}
C {lab_pin.sym} 300 970 0 0 {name=l25 sig_type=std_logic lab=INN}
C {lab_pin.sym} 360 970 0 1 {name=l26 sig_type=std_logic lab=GND}
C {lab_pin.sym} 780 970 0 0 {name=l27 sig_type=std_logic lab=INP}
C {lab_pin.sym} 840 970 0 1 {name=l28 sig_type=std_logic lab=GND}
C {lab_pin.sym} 900 970 0 0 {name=l29 sig_type=std_logic lab=INP}
C {lab_pin.sym} 960 970 0 1 {name=l30 sig_type=std_logic lab=GND}
C {lab_pin.sym} 500 1050 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -160 1100 0 0 {name=l32 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 1150 0 0 {name=l33 sig_type=std_logic lab=IB}
C {lab_pin.sym} -120 1150 0 0 {name=l34 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} -200 1250 0 0 {name=l35 sig_type=std_logic lab=GND}
C {lab_pin.sym} 0 -70 0 0 {name=l36 sig_type=std_logic lab=VIN}
