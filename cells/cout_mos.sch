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
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MC1 L=20 W=168 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MC2 L=20 W=168 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MC3 L=20 W=168 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MC4 L=20 W=168 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MC1-MC4: 168/20 each as eight 21 um fingers (21 um keeps the diffusion within 15 um of a tie); 25 pF each in inversion at 0.9 V (7.5 fF/um2); L 20 = longest binned L; gate on VOUT, the rest on GND} 60 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -100 0 0 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 0 100 0 0 {name=l2 sig_type=std_logic lab=GND}
N 80 0 80 -100 {lab=VOUT}
N 120 -30 120 0 {lab=GND}
N 120 0 120 30 {lab=GND}
N 120 30 120 100 {lab=GND}
N 380 0 380 -100 {lab=VOUT}
N 420 -30 420 0 {lab=GND}
N 420 0 420 30 {lab=GND}
N 420 30 420 100 {lab=GND}
N 680 0 680 -100 {lab=VOUT}
N 720 -30 720 0 {lab=GND}
N 720 0 720 30 {lab=GND}
N 720 30 720 100 {lab=GND}
N 980 0 980 -100 {lab=VOUT}
N 1020 -30 1020 0 {lab=GND}
N 1020 0 1020 30 {lab=GND}
N 1020 30 1020 100 {lab=GND}
N 0 -100 80 -100 {lab=VOUT}
N 80 -100 380 -100 {lab=VOUT}
N 380 -100 680 -100 {lab=VOUT}
N 680 -100 980 -100 {lab=VOUT}
N 0 100 120 100 {lab=GND}
N 120 100 420 100 {lab=GND}
N 420 100 720 100 {lab=GND}
N 720 100 1020 100 {lab=GND}
