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
T {---- divider: res_xhigh_po 0.35 wide, 18500 um in all (137 MOhm, 13 nA at 1.8 V) ----} -100 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 100 0 0 {name=RT W=0.35 L=11500 model=res_xhigh_po spiceprefix=X mult=1}
T {top: 11500 um (23 x 500)} 40 60 0 0 0.2 0.2 {}
T {UV_OK rises at VIN = 0.5 V x 36/13 = 1.385 V, falls at 0.5 V x 37/14 = 1.321 V} 0 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 220 0 0 {name=RB W=0.35 L=6500 model=res_xhigh_po spiceprefix=X mult=1}
T {bottom: 6500 um (13 x 500)} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 340 0 0 {name=RH W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
T {hysteresis, 500 um (1/37 of the divider), shorted while UV} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 340 0 0 {name=MH L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {shorts RH while UVB is high: the threshold rises} 500 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 480 0 1 {name=MEN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {divider off while ENI is low (shutdown current)} 80 440 0 0 0.2 0.2 {}
T {---- comparator: TAP against VREF, its tail a copy of the core current IB (pg_comp's bias) ----} 560 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 260 0 0 {name=M1A L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {pair, TAP side; 16 um2 as pg_comp, as two 2/4 units (M1A, M1B) for the layout's common centroid} 620 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 260 0 1 {name=M2A L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {pair, VREF side, M2A and M2B matched to M1A, M1B} 1100 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 260 0 0 {name=M1B L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 260 0 1 {name=M2B L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=MPA L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode load; lvt for headroom at low VIN} 1060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 1 {name=MPB L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror: OA high while TAP < VREF} 660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPOFF L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {OA to VIN while ENI is low} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 420 0 0 {name=MNT L=8 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, half of IB: gate on pg_comp's bias diode (1/8), so no current of its own;
no core current, no tail: REF_OK holds UV_OK low meanwhile} 820 380 0 0 0.2 0.2 {}
T {---- comparator output and coarse supply detector ----} -100 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 420 0 0 {name=MN1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CMP = not OA: high while TAP > VREF} 1560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MP1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 900 0 0 {name=MPC1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {coarse detector: two source-gate drops against a small copy of IB;
CDQ rises at VIN = 0.97 V (tt), 1.20 V (ss, 0 C), 0.67 V (ff, 70 C), above the VIN where a sagging VREF falls under TAP} 120 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1040 0 0 {name=MPC2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 1180 0 0 {name=MNC1 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {coarse detector load, two in series, about 2 nA;
a single 0.42/20 device stopped every ss_cold run at its first time point} 120 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1300 0 0 {name=MNC2 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MN3 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CDB = not CD} 960 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MP3 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long L: CD is at most VIN - 0.5 V, leak under 0.1 nA} 960 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=MN4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CDQ: high once VIN is above the coarse point} 1360 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=MP4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {---- release timer: UV_OK only after REF_OK, the coarse point and TAP > VREF have held together for about 1.3 ms ----} -100 1500 0 0 0.2 0.2 {}
T {VREF reaches 97.5 % of its value (the rising point at VIN = 1.35 V) 0.45-0.73 ms after REF_OK;
a supply step moves VREF by up to 14 mV for about 0.5 ms, which the timer also waits out
(both measured before RF in ldo_ea, whose capacitance slows VREF by about a fifth)} -100 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1700 0 0 {name=MPR1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset while REF_OK is low} 120 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1700 0 0 {name=MPR2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset while TAP < VREF} 320 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1700 0 0 {name=MPR3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset below the coarse point} 520 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2300 0 0 {name=MND L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {discharge, a copy of IB (1:1)} 520 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2100 0 0 {name=MCAP L=15 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {timer capacitor, MOS (about 3 pF): 24/15, not 18/15, so that after a 1.0 V hold at ss_cold
VREF is within 2 mV of its value at RDY (RF in ldo_ea slows VREF)} 660 2060 0 0 0.2 0.2 {}
T {Schmitt trigger as pg_comp's delay: UV_OK rises once DC falls below its lower point} 860 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1700 0 0 {name=MS0 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 1820 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 1940 0 0 {name=MS2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1940 0 1 {name=MS3 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {feedback} 1160 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2220 0 0 {name=MS4 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 2100 0 0 {name=MS5 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2220 0 1 {name=MS6 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {feedback} 1160 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2300 0 0 {name=MNF L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast fall: OA pulls UV_OK down at once (TAP < VREF);
through DC and the Schmitt trigger a dip to 0.8 V took 40 us, the PMOS resets being weak at 0.8 V} 1360 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2300 0 0 {name=MN2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {UVB for the hysteresis switch} 2160 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1700 0 0 {name=MP2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 0 70 0 50 {lab=VIN}
N 0 130 0 150 {lab=TAP}
N -20 100 -40 100 {lab=GND}
N 0 190 0 170 {lab=TAP}
N 0 250 0 270 {lab=NB}
N -20 220 -40 220 {lab=GND}
N 0 310 0 290 {lab=NB}
N 0 370 0 390 {lab=NH}
N -20 340 -40 340 {lab=GND}
N 460 310 460 290 {lab=NB}
N 420 340 400 340 {lab=UVB}
N 460 370 460 390 {lab=NH}
N 460 340 480 340 {lab=GND}
N 0 450 0 430 {lab=NH}
N 40 480 60 480 {lab=ENI}
N 0 510 0 530 {lab=GND}
N 0 480 -20 480 {lab=GND}
N 580 230 580 210 {lab=OA}
N 540 260 520 260 {lab=TAP}
N 580 290 580 310 {lab=TL}
N 580 260 600 260 {lab=GND}
N 1020 230 1020 210 {lab=DA}
N 1060 260 1080 260 {lab=VREF}
N 1020 290 1020 310 {lab=TL}
N 1020 260 1000 260 {lab=GND}
N 1020 70 1020 50 {lab=VIN}
N 980 100 960 100 {lab=DA}
N 1020 130 1020 150 {lab=DA}
N 1020 100 1040 100 {lab=VIN}
N 580 70 580 50 {lab=VIN}
N 620 100 640 100 {lab=DA}
N 580 130 580 150 {lab=OA}
N 580 100 560 100 {lab=VIN}
N 320 70 320 50 {lab=VIN}
N 280 100 260 100 {lab=ENI}
N 320 130 320 150 {lab=OA}
N 320 100 340 100 {lab=VIN}
N 780 390 780 370 {lab=TL}
N 740 420 720 420 {lab=IB}
N 780 450 780 470 {lab=GND}
N 780 420 800 420 {lab=GND}
N 1520 390 1520 370 {lab=CMP}
N 1480 420 1460 420 {lab=OA}
N 1520 450 1520 470 {lab=GND}
N 1520 420 1540 420 {lab=GND}
N 1520 70 1520 50 {lab=VIN}
N 1480 100 1460 100 {lab=OA}
N 1520 130 1520 150 {lab=CMP}
N 1520 100 1540 100 {lab=VIN}
N 80 870 80 850 {lab=VIN}
N 40 900 20 900 {lab=CA}
N 80 930 80 950 {lab=CA}
N 80 900 100 900 {lab=VIN}
N 80 1010 80 990 {lab=CA}
N 40 1040 20 1040 {lab=GND}
N 80 1070 80 1090 {lab=CD}
N 80 1040 100 1040 {lab=VIN}
N 80 1150 80 1130 {lab=CD}
N 40 1180 20 1180 {lab=IB}
N 80 1210 80 1230 {lab=CN}
N 80 1180 100 1180 {lab=GND}
N 80 1270 80 1250 {lab=CN}
N 40 1300 20 1300 {lab=IB}
N 80 1330 80 1350 {lab=GND}
N 80 1300 100 1300 {lab=GND}
N 920 1270 920 1250 {lab=CDB}
N 880 1300 860 1300 {lab=CD}
N 920 1330 920 1350 {lab=GND}
N 920 1300 940 1300 {lab=GND}
N 920 870 920 850 {lab=VIN}
N 880 900 860 900 {lab=CD}
N 920 930 920 950 {lab=CDB}
N 920 900 940 900 {lab=VIN}
N 1320 1270 1320 1250 {lab=CDQ}
N 1280 1300 1260 1300 {lab=CDB}
N 1320 1330 1320 1350 {lab=GND}
N 1320 1300 1340 1300 {lab=GND}
N 1320 870 1320 850 {lab=VIN}
N 1280 900 1260 900 {lab=CDB}
N 1320 930 1320 950 {lab=CDQ}
N 1320 900 1340 900 {lab=VIN}
N 80 1670 80 1650 {lab=VIN}
N 40 1700 20 1700 {lab=REF_OK}
N 80 1730 80 1750 {lab=DC}
N 80 1700 100 1700 {lab=VIN}
N 280 1670 280 1650 {lab=VIN}
N 240 1700 220 1700 {lab=CMP}
N 280 1730 280 1750 {lab=DC}
N 280 1700 300 1700 {lab=VIN}
N 480 1670 480 1650 {lab=VIN}
N 440 1700 420 1700 {lab=CDQ}
N 480 1730 480 1750 {lab=DC}
N 480 1700 500 1700 {lab=VIN}
N 480 2270 480 2250 {lab=DC}
N 440 2300 420 2300 {lab=IB}
N 480 2330 480 2350 {lab=GND}
N 480 2300 500 2300 {lab=GND}
N 620 2070 620 2050 {lab=GND}
N 580 2100 560 2100 {lab=DC}
N 620 2130 620 2150 {lab=GND}
N 620 2100 640 2100 {lab=GND}
N 920 1670 920 1650 {lab=VIN}
N 880 1700 860 1700 {lab=DC}
N 920 1730 920 1750 {lab=SW}
N 920 1700 940 1700 {lab=VIN}
N 920 1790 920 1770 {lab=SW}
N 880 1820 860 1820 {lab=DC}
N 920 1850 920 1870 {lab=SX}
N 920 1820 940 1820 {lab=VIN}
N 920 1910 920 1890 {lab=SX}
N 880 1940 860 1940 {lab=DC}
N 920 1970 920 1990 {lab=UV_OK}
N 920 1940 940 1940 {lab=VIN}
N 1080 1910 1080 1890 {lab=SX}
N 1120 1940 1140 1940 {lab=UV_OK}
N 1080 1970 1080 1990 {lab=GND}
N 1080 1940 1060 1940 {lab=VIN}
N 920 2190 920 2170 {lab=SY}
N 880 2220 860 2220 {lab=DC}
N 920 2250 920 2270 {lab=GND}
N 920 2220 940 2220 {lab=GND}
N 920 2070 920 2050 {lab=UV_OK}
N 880 2100 860 2100 {lab=DC}
N 920 2130 920 2150 {lab=SY}
N 920 2100 940 2100 {lab=GND}
N 1080 2190 1080 2170 {lab=VIN}
N 1120 2220 1140 2220 {lab=UV_OK}
N 1080 2250 1080 2270 {lab=SY}
N 1080 2220 1060 2220 {lab=GND}
N 1320 2270 1320 2250 {lab=UV_OK}
N 1280 2300 1260 2300 {lab=OA}
N 1320 2330 1320 2350 {lab=GND}
N 1320 2300 1340 2300 {lab=GND}
N 2120 2270 2120 2250 {lab=UVB}
N 2080 2300 2060 2300 {lab=UV_OK}
N 2120 2330 2120 2350 {lab=GND}
N 2120 2300 2140 2300 {lab=GND}
N 2120 1670 2120 1650 {lab=VIN}
N 2080 1700 2060 1700 {lab=UV_OK}
N 2120 1730 2120 1750 {lab=UVB}
N 2120 1700 2140 1700 {lab=VIN}
N -100 0 1700 0 {lab=VIN}
N -100 600 1700 600 {lab=GND}
N -100 800 1500 800 {lab=VIN}
N -100 1400 1500 1400 {lab=GND}
N -100 1600 2300 1600 {lab=VIN}
N -100 2400 2300 2400 {lab=GND}
N 0 50 0 0 {lab=VIN}
N 1020 50 1020 0 {lab=VIN}
N 580 50 580 0 {lab=VIN}
N 320 50 320 0 {lab=VIN}
N 1520 50 1520 0 {lab=VIN}
N 80 850 80 800 {lab=VIN}
N 920 850 920 800 {lab=VIN}
N 1320 850 1320 800 {lab=VIN}
N 80 1650 80 1600 {lab=VIN}
N 280 1650 280 1600 {lab=VIN}
N 480 1650 480 1600 {lab=VIN}
N 920 1650 920 1600 {lab=VIN}
N 2120 1650 2120 1600 {lab=VIN}
N 1040 100 1040 0 {lab=VIN}
N 560 100 560 0 {lab=VIN}
N 340 100 340 0 {lab=VIN}
N 1540 100 1540 0 {lab=VIN}
N 100 900 100 800 {lab=VIN}
N 940 900 940 800 {lab=VIN}
N 1340 900 1340 800 {lab=VIN}
N 100 1700 100 1600 {lab=VIN}
N 300 1700 300 1600 {lab=VIN}
N 500 1700 500 1600 {lab=VIN}
N 940 1700 940 1600 {lab=VIN}
N 2140 1700 2140 1600 {lab=VIN}
N 940 1700 940 1820 {lab=VIN}
N 940 1820 940 1940 {lab=VIN}
N 100 900 100 1040 {lab=VIN}
N 80 1350 80 1400 {lab=GND}
N 920 1350 920 1400 {lab=GND}
N 1320 1350 1320 1400 {lab=GND}
N 480 2350 480 2400 {lab=GND}
N 1320 2350 1320 2400 {lab=GND}
N 2120 2350 2120 2400 {lab=GND}
N 0 530 0 600 {lab=GND}
N 100 1300 100 1400 {lab=GND}
N 940 1300 940 1400 {lab=GND}
N 1340 1300 1340 1400 {lab=GND}
N 500 2300 500 2400 {lab=GND}
N 1340 2300 1340 2400 {lab=GND}
N 2140 2300 2140 2400 {lab=GND}
N -40 100 -40 220 {lab=GND}
N -40 220 -40 340 {lab=GND}
N -20 480 -20 600 {lab=GND}
N 100 1180 100 1300 {lab=GND}
N 940 2220 940 2100 {lab=GND}
N 780 470 780 600 {lab=GND}
N 1520 470 1520 600 {lab=GND}
N 920 2270 920 2400 {lab=GND}
N 800 420 800 600 {lab=GND}
N 1540 420 1540 600 {lab=GND}
N 940 2220 940 2400 {lab=GND}
N 1060 2220 1060 2400 {lab=GND}
N 80 1230 80 1250 {lab=CN}
N 920 1750 920 1770 {lab=SW}
N 80 950 80 990 {lab=CA}
N 20 900 20 950 {lab=CA}
N 20 950 80 950 {lab=CA}
N 920 1870 920 1890 {lab=SX}
N 920 2170 920 2150 {lab=SY}
N 0 270 0 290 {lab=NB}
N 0 290 460 290 {lab=NB}
N 1020 210 1020 150 {lab=DA}
N 1020 150 960 150 {lab=DA}
N 960 150 960 100 {lab=DA}
N 960 100 640 100 {lab=DA}
N 0 390 0 430 {lab=NH}
N 0 390 460 390 {lab=NH}
N 580 310 580 370 {lab=TL}
N 580 370 780 370 {lab=TL}
N 780 370 780 310 {lab=TL}
N 780 310 900 310 {lab=TL}
N 900 310 1020 310 {lab=TL}
N 0 150 0 170 {lab=TAP}
N 0 170 520 170 {lab=TAP}
N 520 170 520 260 {lab=TAP}
N 920 1250 920 950 {lab=CDB}
N 920 1250 1260 1250 {lab=CDB}
N 1260 1250 1260 1300 {lab=CDB}
N 1260 900 1260 1250 {lab=CDB}
N 80 1090 80 1130 {lab=CD}
N 860 1300 860 900 {lab=CD}
N 80 1090 860 1090 {lab=CD}
N 860 1700 860 1820 {lab=DC}
N 860 1820 860 1940 {lab=DC}
N 860 2220 860 2100 {lab=DC}
N 860 1940 860 2100 {lab=DC}
N 80 1750 280 1750 {lab=DC}
N 280 1750 480 1750 {lab=DC}
N 480 2250 480 2100 {lab=DC}
N 480 2100 560 2100 {lab=DC}
N 480 1750 480 2100 {lab=DC}
N 480 1750 860 1750 {lab=DC}
N 1320 1250 1320 950 {lab=CDQ}
N 920 1990 920 2050 {lab=UV_OK}
N 1140 2220 1140 2250 {lab=UV_OK}
N 1140 2250 1320 2250 {lab=UV_OK}
N 1140 1940 1140 2220 {lab=UV_OK}
N 920 2050 1140 2050 {lab=UV_OK}
N 2060 2300 2060 1700 {lab=UV_OK}
N 1320 2250 2060 2250 {lab=UV_OK}
N 20 1180 20 1300 {lab=IB}
N 1520 370 1520 150 {lab=CMP}
N 580 210 580 150 {lab=OA}
N 580 150 320 150 {lab=OA}
N 1460 420 1460 100 {lab=OA}
N 2120 2250 2120 1750 {lab=UVB}
N 940 1940 1060 1940 {lab=VIN}
N 620 2050 640 2050 {lab=GND}
N 640 2050 640 2100 {lab=GND}
N 640 2100 640 2150 {lab=GND}
N 640 2150 620 2150 {lab=GND}
N -40 340 -40 480 {lab=GND}
N -40 480 -20 480 {lab=GND}
C {lab_pin.sym} 20 900 0 0 {name=lw1 sig_type=std_logic lab=CA}
C {lab_pin.sym} 80 1090 0 1 {name=lw3 sig_type=std_logic lab=CD}
C {lab_pin.sym} 920 1250 0 1 {name=lw5 sig_type=std_logic lab=CDB}
C {lab_pin.sym} 1320 1250 0 1 {name=lw7 sig_type=std_logic lab=CDQ}
C {lab_pin.sym} 420 1700 0 0 {name=lw8 sig_type=std_logic lab=CDQ}
C {lab_pin.sym} 1520 370 0 1 {name=lw10 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 220 1700 0 0 {name=lw11 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 80 1230 0 1 {name=lw13 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1020 210 0 1 {name=lw15 sig_type=std_logic lab=DA}
C {lab_pin.sym} 80 1750 0 1 {name=lw17 sig_type=std_logic lab=DC}
C {lab_pin.sym} 60 480 0 1 {name=lw19 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 260 100 0 0 {name=lw20 sig_type=std_logic lab=ENI}
C {lab_pin.sym} -100 600 0 0 {name=lw21 sig_type=std_logic lab=GND}
C {lab_pin.sym} -100 1400 0 0 {name=lw22 sig_type=std_logic lab=GND}
C {lab_pin.sym} -100 2400 0 0 {name=lw23 sig_type=std_logic lab=GND}
C {lab_pin.sym} 480 340 0 1 {name=lw24 sig_type=std_logic lab=GND}
C {lab_pin.sym} 600 260 0 1 {name=lw25 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1000 260 0 0 {name=lw26 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1040 0 0 {name=lw27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 620 2050 0 1 {name=lw28 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1080 1990 0 1 {name=lw29 sig_type=std_logic lab=GND}
C {lab_pin.sym} 720 420 0 0 {name=lw31 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 1180 0 0 {name=lw32 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 2300 0 0 {name=lw33 sig_type=std_logic lab=IB}
C {lab_pin.sym} 0 270 0 1 {name=lw34 sig_type=std_logic lab=NB}
C {lab_pin.sym} 0 390 0 1 {name=lw36 sig_type=std_logic lab=NH}
C {lab_pin.sym} 580 210 0 1 {name=lw38 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1460 420 0 0 {name=lw39 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1260 2300 0 0 {name=lw40 sig_type=std_logic lab=OA}
C {lab_pin.sym} 20 1700 0 0 {name=lw42 sig_type=std_logic lab=REF_OK}
C {lab_pin.sym} 920 1750 0 1 {name=lw43 sig_type=std_logic lab=SW}
C {lab_pin.sym} 920 1870 0 1 {name=lw45 sig_type=std_logic lab=SX}
C {lab_pin.sym} 1080 1890 0 1 {name=lw46 sig_type=std_logic lab=SX}
C {lab_pin.sym} 920 2170 0 1 {name=lw48 sig_type=std_logic lab=SY}
C {lab_pin.sym} 1080 2270 0 1 {name=lw49 sig_type=std_logic lab=SY}
C {lab_pin.sym} 0 150 0 1 {name=lw51 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 580 310 0 1 {name=lw53 sig_type=std_logic lab=TL}
C {lab_pin.sym} 400 340 0 0 {name=lw55 sig_type=std_logic lab=UVB}
C {lab_pin.sym} 2120 2250 0 1 {name=lw56 sig_type=std_logic lab=UVB}
C {lab_pin.sym} 920 1990 0 1 {name=lw58 sig_type=std_logic lab=UV_OK}
C {lab_pin.sym} -100 0 0 0 {name=lw60 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -100 800 0 0 {name=lw61 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -100 1600 0 0 {name=lw62 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1080 2170 0 1 {name=lw63 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1080 260 0 1 {name=lw64 sig_type=std_logic lab=VREF}
N 700 230 700 210 {lab=OA}
N 580 210 700 210 {lab=OA}
N 660 260 640 260 {lab=TAP}
N 700 290 700 310 {lab=TL}
N 580 310 700 310 {lab=TL}
N 700 260 720 260 {lab=GND}
N 900 230 900 210 {lab=DA}
N 900 210 1020 210 {lab=DA}
N 940 260 960 260 {lab=VREF}
N 900 290 900 310 {lab=TL}
N 900 260 880 260 {lab=GND}
C {lab_pin.sym} 640 260 0 0 {name=lw90 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 720 260 0 1 {name=lw91 sig_type=std_logic lab=GND}
C {lab_pin.sym} 960 260 0 1 {name=lw92 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 880 260 0 0 {name=lw93 sig_type=std_logic lab=GND}
