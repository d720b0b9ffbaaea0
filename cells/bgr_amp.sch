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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1A W=8 L=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {M1A-B: lvt pair, weak inversion; two 8/16 fingers, 256 um2 a side: 0.36 mV sigma (R3); ABBA with M2 (4/16 fingers cost 2 dB)} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1B W=8 L=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M2A W=8 L=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 sig_type=std_logic lab=DIO}
C {lab_pin.sym} -20 260 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 290 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 260 0 1 {name=l12 sig_type=std_logic lab=GND}
T {M2A-B: as M1, separate instances} 60 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 260 0 0 {name=M2B W=8 L=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l13 sig_type=std_logic lab=DIO}
C {lab_pin.sym} 280 260 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 290 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 260 0 1 {name=l16 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=M3 W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l17 sig_type=std_logic lab=DIO}
C {lab_pin.sym} -20 520 0 0 {name=l18 sig_type=std_logic lab=DIO}
C {lab_pin.sym} 20 490 0 1 {name=l19 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 20 520 0 1 {name=l20 sig_type=std_logic lab=VIN}
T {M3: load at the density of P1: DIO at VG, no systematic offset; one 4/20 gate, a P1 unit (a 1 um finger moves DIO 13 mV)} 60 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 520 0 0 {name=M4 W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 550 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 520 0 0 {name=l22 sig_type=std_logic lab=DIO}
C {lab_pin.sym} 620 490 0 1 {name=l23 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 620 520 0 1 {name=l24 sig_type=std_logic lab=VIN}
T {M4: mirror output; degenerated, high output resistance} 660 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 780 0 0 {name=RL1A W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l25 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 810 0 0 {name=l26 sig_type=std_logic lab=RL1_1}
C {lab_pin.sym} -20 780 0 0 {name=l27 sig_type=std_logic lab=GND}
T {RL1: twice P1 degeneration at half its current; 8 x 536 um in series, interdigitated with RL2} 60 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 150 780 0 0 {name=RL1B W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 750 0 0 {name=l28 sig_type=std_logic lab=RL1_1}
C {lab_pin.sym} 150 810 0 0 {name=l29 sig_type=std_logic lab=RL1_2}
C {lab_pin.sym} 130 780 0 0 {name=l30 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 300 780 0 0 {name=RL1C W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 750 0 0 {name=l31 sig_type=std_logic lab=RL1_2}
C {lab_pin.sym} 300 810 0 0 {name=l32 sig_type=std_logic lab=RL1_3}
C {lab_pin.sym} 280 780 0 0 {name=l33 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 450 780 0 0 {name=RL1D W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 750 0 0 {name=l34 sig_type=std_logic lab=RL1_3}
C {lab_pin.sym} 450 810 0 0 {name=l35 sig_type=std_logic lab=RL1_4}
C {lab_pin.sym} 430 780 0 0 {name=l36 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 600 780 0 0 {name=RL1E W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 750 0 0 {name=l37 sig_type=std_logic lab=RL1_4}
C {lab_pin.sym} 600 810 0 0 {name=l38 sig_type=std_logic lab=RL1_5}
C {lab_pin.sym} 580 780 0 0 {name=l39 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 750 780 0 0 {name=RL1F W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 750 0 0 {name=l40 sig_type=std_logic lab=RL1_5}
C {lab_pin.sym} 750 810 0 0 {name=l41 sig_type=std_logic lab=RL1_6}
C {lab_pin.sym} 730 780 0 0 {name=l42 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 900 780 0 0 {name=RL1G W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 750 0 0 {name=l43 sig_type=std_logic lab=RL1_6}
C {lab_pin.sym} 900 810 0 0 {name=l44 sig_type=std_logic lab=RL1_7}
C {lab_pin.sym} 880 780 0 0 {name=l45 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1050 780 0 0 {name=RL1H W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 750 0 0 {name=l46 sig_type=std_logic lab=RL1_7}
C {lab_pin.sym} 1050 810 0 0 {name=l47 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 1030 780 0 0 {name=l48 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1040 0 0 {name=RL2A W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1010 0 0 {name=l49 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 1070 0 0 {name=l50 sig_type=std_logic lab=RL2_1}
C {lab_pin.sym} -20 1040 0 0 {name=l51 sig_type=std_logic lab=GND}
T {RL2: as RL1, interdigitated with it} 60 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 150 1040 0 0 {name=RL2B W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 1010 0 0 {name=l52 sig_type=std_logic lab=RL2_1}
C {lab_pin.sym} 150 1070 0 0 {name=l53 sig_type=std_logic lab=RL2_2}
C {lab_pin.sym} 130 1040 0 0 {name=l54 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 300 1040 0 0 {name=RL2C W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1010 0 0 {name=l55 sig_type=std_logic lab=RL2_2}
C {lab_pin.sym} 300 1070 0 0 {name=l56 sig_type=std_logic lab=RL2_3}
C {lab_pin.sym} 280 1040 0 0 {name=l57 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 450 1040 0 0 {name=RL2D W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 1010 0 0 {name=l58 sig_type=std_logic lab=RL2_3}
C {lab_pin.sym} 450 1070 0 0 {name=l59 sig_type=std_logic lab=RL2_4}
C {lab_pin.sym} 430 1040 0 0 {name=l60 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1040 0 0 {name=RL2E W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1010 0 0 {name=l61 sig_type=std_logic lab=RL2_4}
C {lab_pin.sym} 600 1070 0 0 {name=l62 sig_type=std_logic lab=RL2_5}
C {lab_pin.sym} 580 1040 0 0 {name=l63 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 750 1040 0 0 {name=RL2F W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 1010 0 0 {name=l64 sig_type=std_logic lab=RL2_5}
C {lab_pin.sym} 750 1070 0 0 {name=l65 sig_type=std_logic lab=RL2_6}
C {lab_pin.sym} 730 1040 0 0 {name=l66 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 900 1040 0 0 {name=RL2G W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1010 0 0 {name=l67 sig_type=std_logic lab=RL2_6}
C {lab_pin.sym} 900 1070 0 0 {name=l68 sig_type=std_logic lab=RL2_7}
C {lab_pin.sym} 880 1040 0 0 {name=l69 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1050 1040 0 0 {name=RL2H W=0.35 L=536 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 1010 0 0 {name=l70 sig_type=std_logic lab=RL2_7}
C {lab_pin.sym} 1050 1070 0 0 {name=l71 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 1030 1040 0 0 {name=l72 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M5A W=2 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l73 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 1300 0 0 {name=l74 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 1330 0 1 {name=l75 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1300 0 1 {name=l76 sig_type=std_logic lab=GND}
T {M5A-B: tail, 1:1 copy of the core current IB (R4), not VIN - Vtp - Vtn} 60 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=M5B W=2 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l77 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 1300 0 0 {name=l78 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 1330 0 1 {name=l79 sig_type=std_logic lab=GND}
C {lab_pin.sym} 320 1300 0 1 {name=l80 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=M6A W=2 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l81 sig_type=std_logic lab=IB}
C {lab_pin.sym} 580 1300 0 0 {name=l82 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 1330 0 1 {name=l83 sig_type=std_logic lab=GND}
C {lab_pin.sym} 620 1300 0 1 {name=l84 sig_type=std_logic lab=GND}
T {M6A-B: diode for IB} 660 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=M6B W=2 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l85 sig_type=std_logic lab=IB}
C {lab_pin.sym} 880 1300 0 0 {name=l86 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 1330 0 1 {name=l87 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 1300 0 1 {name=l88 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l89 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 1560 0 0 {name=l90 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 20 1590 0 1 {name=l91 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1560 0 1 {name=l92 sig_type=std_logic lab=GND}
T {M8: grounds the tail bias while off} 60 1600 0 0 0.15 0.15 {}
