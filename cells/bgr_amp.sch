v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bgr_amp: self-biased NMOS-input amplifier closing the bandgap loop (VA = VB); OUT = VG} 0 -160 0 0 0.35 0.35 {}
C {iopin.sym} -200 -310 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=GND}
C {ipin.sym} -200 -250 0 0 {name=p3 lab=EN_B}
C {ipin.sym} -200 -220 0 0 {name=p4 lab=INP}
C {ipin.sym} -200 -190 0 0 {name=p5 lab=INN}
C {opin.sym} -200 -160 0 0 {name=p6 lab=OUT}
C {ipin.sym} -200 -130 0 0 {name=p7 lab=IB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=16 L=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {M1: lvt pair in weak inversion, 256 um2 a side for 0.36 mV sigma (R3)} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=16 L=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=DIO}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=GND}
T {M2: as M1, separate instance} 360 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3 W=2 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=DIO}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=DIO}
C {lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VIN}
T {M3: load at the density of P1 so DIO sits at VG (no systematic offset)} 660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4 W=2 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=DIO}
C {lab_pin.sym} 920 -30 0 1 {name=l15 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VIN}
T {M4: mirror output; degenerated, high output resistance} 960 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 260 0 0 {name=RL1 W=0.35 L=4288 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l17 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 290 0 0 {name=l18 sig_type=std_logic lab=SL1}
C {lab_pin.sym} -20 260 0 0 {name=l19 sig_type=std_logic lab=GND}
T {RL1: twice P1 degeneration at half its current} 60 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 260 0 0 {name=RL2 W=0.35 L=4288 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 230 0 0 {name=l20 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 300 290 0 0 {name=l21 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 280 260 0 0 {name=l22 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M5 W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 260 0 0 {name=l24 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 290 0 1 {name=l25 sig_type=std_logic lab=GND}
C {lab_pin.sym} 620 260 0 1 {name=l26 sig_type=std_logic lab=GND}
T {M5: tail, 1:1 copy of the core current IB (R4), not VIN - Vtp - Vtn} 660 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M6 W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l27 sig_type=std_logic lab=IB}
C {lab_pin.sym} 880 260 0 0 {name=l28 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 290 0 1 {name=l29 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 260 0 1 {name=l30 sig_type=std_logic lab=GND}
T {M6: diode for IB} 960 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l31 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 520 0 0 {name=l32 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 20 550 0 1 {name=l33 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 520 0 1 {name=l34 sig_type=std_logic lab=GND}
T {M8: grounds the tail bias while off} 60 560 0 0 0.15 0.15 {}
C {capa.sym} 300 520 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 300 490 0 0 {name=l35 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 300 550 0 0 {name=l36 sig_type=std_logic lab=GND}
T {wire load estimate} 360 560 0 0 0.15 0.15 {}
C {capa.sym} 600 520 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 600 490 0 0 {name=l37 sig_type=std_logic lab=DIO}
C {lab_pin.sym} 600 550 0 0 {name=l38 sig_type=std_logic lab=GND}
C {capa.sym} 900 520 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 900 490 0 0 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 900 550 0 0 {name=l40 sig_type=std_logic lab=GND}
C {capa.sym} 0 780 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 750 0 0 {name=l41 sig_type=std_logic lab=IB}
C {lab_pin.sym} 0 810 0 0 {name=l42 sig_type=std_logic lab=GND}
