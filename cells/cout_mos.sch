v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
cout_mos  100 pF MOS output capacitor on VOUT
======================================================================} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MC1 L=20 W=168 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=GND}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {168x20 nf 4: 25 pF, in inversion (7.5 fF/um2 at 0.9 V); L 20 = longest binned L} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MC2 L=20 W=168 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=GND}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MC3 L=20 W=168 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=GND}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MC4 L=20 W=168 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=GND}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=GND}
C {capa.sym} -400 300 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -400 270 0 0 {name=l17 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -400 330 0 0 {name=l18 sig_type=std_logic lab=GND}
T {wire load estimate (each Cw)} -400 350 0 0 0.2 0.2 {}
