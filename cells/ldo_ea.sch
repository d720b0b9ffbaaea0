v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
ldo_ea  single-stage NMOS-input OTA of the 0.9 V regulator
======================================================================} -400 -470 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=GND}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=RDY}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=REF}
C {ipin.sym} -400 0 0 0 {name=p6 lab=FB}
C {opin.sym} -400 40 0 0 {name=p7 lab=GATE}
C {iopin.sym} -400 80 0 0 {name=p8 lab=CX}
C {ipin.sym} -400 120 0 0 {name=p9 lab=ENI}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MB L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {IB diode (lower), 10 nA: long L for matching to the tail; V(IBM) 0.38-0.49 V} 60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MT1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail unit, 1 of 4 (4:1 from IBM: 40 nA)} 460 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 1400 0 0 {name=MT2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail unit} 710 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MT3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail unit} 960 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 1400 0 0 {name=MT4 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail unit} 1210 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1200 0 0 {name=MS L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ENI switch in the drain (a few mV, tail mirror unshifted). On with the reference, not with RDY:
M1's channel charge is then drawn while VREF still rises, not from a settled VREF at RDY} 640 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 1000 0 0 {name=RS1 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
T {Rs 3.7 MOhm (W 0.35, L 500): 1 + gm Rs = 3.2, Gm = gm/(1 + gm Rs) 0.15-0.18 uS over corners (R5); drop 74 mV} 360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 900 1000 0 0 {name=RS2 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
T {Rs, matched to XRS1; drawn as whole 500 um strips, RL1 RS1 RS2 RL2 between dummies} 960 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 800 0 0 {name=M1 L=6 W=160 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {REF input 160/6, 960 um2 for mismatch; W/L 27: low VGS, tail headroom at ss_cold; L 6 for gain
drawn as eight 20/6 units, ABBA ABBA ABBA ABBA with XM2} 340 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 800 0 1 {name=M2 L=6 W=160 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {FB input, matched to XM1 (own instance); feeds the mirror diode: FB up raises GATE} 980 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 550 0 0 {name=MP1 L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror diode 16/4; lvt: GATE still driven up at VIN near 1 V (a standard-Vt load starved below 1.2 V: VOUT followed a slow VIN ramp, R8)} 940 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 550 0 1 {name=MP2 L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror output to GATE, matched to XMP1} 380 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 900 350 0 0 {name=RL1 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
T {load degeneration 3.7 MOhm: load mismatch at the input about x1, not x3} 960 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 350 0 0 {name=RL2 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
T {matched to XRL1; drawn as whole 500 um strips, RL1 RS1 RS2 RL2 between dummies} 360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1250 0 0 {name=MB2 L=2 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {IB diode (upper), cascode bias: W/L 1.5x MC1 at half its current, CX about 40 mV below V(IBM)} 60 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 680 0 1 {name=MC1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode of the GATE side, 20 nA: M1 at VDS >= 0.15 V, GATE down to CX + 0.1 V (0.55 V at ss_cold)
Cc returns to CX: GATE carries no Miller charge, follows VIN} 380 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 680 0 0 {name=MC2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode of the FB side, matched to XMC1: both pair drains at the same VDS (no systematic offset)} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 550 0 0 {name=MSN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sense: 1/1000 of the pass (W/L 0.42 against 400); drawn unrotated, gates vertical as the pass fingers} 1460 510 0 0 0.2 0.2 {}
T {---- current limit: MSN senses the pass current, MPU lifts GATE ----} 1400 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MT5 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {limit threshold, 10 nA (a tail unit): below it Y near GND, the limit draws nothing} 1460 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MYD L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {excess of the sensed current over 10 nA} 2060 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MY L=2 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of the excess, x2} 2460 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 550 0 0 {name=MPD L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {turn-around diode} 2460 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 550 0 0 {name=MPU L=2 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lifts GATE, x2: the whole tail (40 nA) at 20 nA sensed, pass current stops near 20 uA} 2860 510 0 0 0.2 0.2 {}
T {---- CX catch: the surplus out of CX above R only (failures note 42-47) ----
a fast VOUT rise (released short, start from 0 V) drives CX up through Cc: without the catch MC1 cuts off, GATE undriven} -200 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1950 0 0 {name=MCR L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {replica of MC1 at 2 nA: R = the CX level at which MC1 is nearly cut off (about 60-80 mV above CX in regulation)} 60 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=MTR L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 nA (1/5 of IBM, 0.42/4 against 2/4)} 60 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2100 0 0 {name=MA L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {catch pair, CX side: CX at its gate, no current from it; lvt: QT clear of GND for the tail (0.13-0.16 V at tt, pg_ramp)
2/2: MCR sets the threshold, not this pair's offset} 360 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2100 0 1 {name=MBB L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {catch pair, R side, matched to XMA; its current goes to VIN} 760 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2600 0 0 {name=MTT L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {catch tail, 10 nA (a tail unit); through MSC and MHS} 540 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1900 0 0 {name=MPA L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {CX-side current, about 1 nA in regulation (CX 80 mV below R); 0.42/1: small gates, PA and P fast at nA
(P 0 -> 0.45 V in about 1 us when RDY rose, pg_ramp at tt)} 360 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1900 0 0 {name=MPK L=1 W=0.42 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {x5 copy into P (five 0.42/1, as MPA)} 1060 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2300 0 0 {name=MTS L=4 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {threshold: 25 nA (half the tail x 5); P stays at GND until CX passes R} 1060 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2300 0 0 {name=MNX L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {excess over the threshold; 0.42/1, the unit that MCL copies x40} 1560 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2300 0 0 {name=MCL L=1 W=0.42 nf=1 mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {x40: up to 1 uA out of CX, the charge that Cc brings when VOUT rises fast; off (pA) in regulation} 2060 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2300 0 0 {name=MSC L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {RDY switch of the catch, as MS; RDY low: catch off, else it pulls GATE down through MC1
against the RDY clamp while CX floats up (pass on, VOUT = VIN at low VIN)} 540 2260 0 0 0.2 0.2 {}
T {---- catch hold: the catch runs for about 1 ms after RDY rises and after the current limit acts (D8) ----
its tail is off in regulation; a start from 0 V, a brown-out and a released short are covered} 2700 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1900 0 0 {name=MHU L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of the limit's excess (as MPD): H charged within about 20 us once the limit acts} 2860 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2300 0 0 {name=MHD L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {about 1 nA: H back below MHS's threshold about 1 ms after the limit lets go} 2860 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2450 0 0 {name=MHC L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {hold capacitor on H, about 0.85 pF (MOS, in inversion while H is high)} 3260 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2450 0 0 {name=MHS L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {catch tail switch: on while H is high, off in regulation (saves the tail and its x5 copy, about 15 nA)} 540 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1900 0 0 {name=MHR L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {RDY low: H at VIN, so the catch is ready when RDY rises (the limit alone missed the wake-up: VOUT dipped 0.63 -> 0.57 V, tt)} 3260 1860 0 0 0.2 0.2 {}
N 20 1370 20 1350 {lab=IBM}
N -20 1400 -40 1400 {lab=IBM}
N 20 1430 20 1450 {lab=GND}
N 20 1400 40 1400 {lab=GND}
N 420 1370 420 1350 {lab=TD}
N 380 1400 360 1400 {lab=IBM}
N 420 1430 420 1450 {lab=GND}
N 420 1400 440 1400 {lab=GND}
N 670 1370 670 1350 {lab=TD}
N 630 1400 610 1400 {lab=IBM}
N 670 1430 670 1450 {lab=GND}
N 670 1400 690 1400 {lab=GND}
N 920 1370 920 1350 {lab=TD}
N 880 1400 860 1400 {lab=IBM}
N 920 1430 920 1450 {lab=GND}
N 920 1400 940 1400 {lab=GND}
N 1170 1370 1170 1350 {lab=TD}
N 1130 1400 1110 1400 {lab=IBM}
N 1170 1430 1170 1450 {lab=GND}
N 1170 1400 1190 1400 {lab=GND}
N 600 1170 600 1150 {lab=TS}
N 560 1200 540 1200 {lab=ENI}
N 600 1230 600 1250 {lab=TD}
N 600 1200 620 1200 {lab=GND}
N 300 970 300 950 {lab=S1}
N 300 1030 300 1050 {lab=TS}
N 280 1000 260 1000 {lab=GND}
N 900 970 900 950 {lab=S2}
N 900 1030 900 1050 {lab=TS}
N 880 1000 860 1000 {lab=GND}
N 300 770 300 750 {lab=CX}
N 300 830 300 850 {lab=S1}
N 300 800 320 800 {lab=GND}
N 900 770 900 750 {lab=XD}
N 940 800 960 800 {lab=FB}
N 900 830 900 850 {lab=S2}
N 900 800 880 800 {lab=GND}
N 900 580 900 600 {lab=DM}
N 860 550 840 550 {lab=DM}
N 900 520 900 500 {lab=P1S}
N 900 550 920 550 {lab=VIN}
N 300 580 300 600 {lab=GATE}
N 340 550 360 550 {lab=DM}
N 300 520 300 500 {lab=P2S}
N 300 550 280 550 {lab=VIN}
N 900 320 900 300 {lab=VIN}
N 900 380 900 400 {lab=P1S}
N 880 350 860 350 {lab=GND}
N 300 320 300 300 {lab=VIN}
N 300 380 300 400 {lab=P2S}
N 280 350 260 350 {lab=GND}
N 20 1220 20 1200 {lab=IB}
N -20 1250 -40 1250 {lab=IB}
N 20 1280 20 1300 {lab=IBM}
N 20 1250 40 1250 {lab=GND}
N 300 650 300 630 {lab=GATE}
N 340 680 360 680 {lab=IB}
N 300 710 300 730 {lab=CX}
N 300 680 280 680 {lab=GND}
N 900 650 900 630 {lab=DM}
N 860 680 840 680 {lab=IB}
N 900 710 900 730 {lab=XD}
N 900 680 920 680 {lab=GND}
N 1420 520 1420 500 {lab=VIN}
N 1380 550 1360 550 {lab=GATE}
N 1420 580 1420 600 {lab=Y}
N 1420 550 1440 550 {lab=VIN}
N 1420 770 1420 750 {lab=Y}
N 1380 800 1360 800 {lab=IBM}
N 1420 830 1420 850 {lab=GND}
N 1420 800 1440 800 {lab=GND}
N 2020 770 2020 750 {lab=Y}
N 1980 800 1960 800 {lab=Y}
N 2020 830 2020 850 {lab=GND}
N 2020 800 2040 800 {lab=GND}
N 2420 770 2420 750 {lab=Z}
N 2380 800 2360 800 {lab=Y}
N 2420 830 2420 850 {lab=GND}
N 2420 800 2440 800 {lab=GND}
N 2420 520 2420 500 {lab=VIN}
N 2380 550 2360 550 {lab=Z}
N 2420 580 2420 600 {lab=Z}
N 2420 550 2440 550 {lab=VIN}
N 2820 520 2820 500 {lab=VIN}
N 2780 550 2760 550 {lab=Z}
N 2820 580 2820 600 {lab=GATE}
N 2820 550 2840 550 {lab=VIN}
N 20 1920 20 1900 {lab=VIN}
N -20 1950 -40 1950 {lab=IB}
N 20 1980 20 2000 {lab=R}
N 20 1950 40 1950 {lab=GND}
N 20 2270 20 2250 {lab=R}
N -20 2300 -40 2300 {lab=IBM}
N 20 2330 20 2350 {lab=GND}
N 20 2300 40 2300 {lab=GND}
N 320 2070 320 2050 {lab=PA}
N 280 2100 260 2100 {lab=CX}
N 320 2130 320 2150 {lab=QT}
N 320 2100 340 2100 {lab=GND}
N 680 2070 680 2050 {lab=VIN}
N 720 2100 740 2100 {lab=R}
N 680 2130 680 2150 {lab=QT}
N 680 2100 660 2100 {lab=GND}
N 500 2570 500 2550 {lab=QD}
N 460 2600 440 2600 {lab=IBM}
N 500 2630 500 2650 {lab=GND}
N 500 2600 520 2600 {lab=GND}
N 320 1870 320 1850 {lab=VIN}
N 280 1900 260 1900 {lab=PA}
N 320 1930 320 1950 {lab=PA}
N 320 1900 340 1900 {lab=VIN}
N 1020 1870 1020 1850 {lab=VIN}
N 980 1900 960 1900 {lab=PA}
N 1020 1930 1020 1950 {lab=P}
N 1020 1900 1040 1900 {lab=VIN}
N 1020 2270 1020 2250 {lab=P}
N 980 2300 960 2300 {lab=IBM}
N 1020 2330 1020 2350 {lab=GND}
N 1020 2300 1040 2300 {lab=GND}
N 1520 2270 1520 2250 {lab=P}
N 1480 2300 1460 2300 {lab=P}
N 1520 2330 1520 2350 {lab=GND}
N 1520 2300 1540 2300 {lab=GND}
N 2020 2270 2020 2250 {lab=CX}
N 1980 2300 1960 2300 {lab=P}
N 2020 2330 2020 2350 {lab=GND}
N 2020 2300 2040 2300 {lab=GND}
N 500 2270 500 2250 {lab=QT}
N 460 2300 440 2300 {lab=RDY}
N 500 2330 500 2350 {lab=QE}
N 500 2300 520 2300 {lab=GND}
N 2820 1870 2820 1850 {lab=VIN}
N 2780 1900 2760 1900 {lab=Z}
N 2820 1930 2820 1950 {lab=H}
N 2820 1900 2840 1900 {lab=VIN}
N 2820 2270 2820 2250 {lab=H}
N 2780 2300 2760 2300 {lab=IBM}
N 2820 2330 2820 2350 {lab=GND}
N 2820 2300 2840 2300 {lab=GND}
N 3220 2420 3220 2400 {lab=GND}
N 3180 2450 3160 2450 {lab=H}
N 3220 2480 3220 2500 {lab=GND}
N 3220 2450 3240 2450 {lab=GND}
N 500 2420 500 2400 {lab=QE}
N 460 2450 440 2450 {lab=H}
N 500 2480 500 2500 {lab=QD}
N 500 2450 520 2450 {lab=GND}
N 3220 1870 3220 1850 {lab=VIN}
N 3180 1900 3160 1900 {lab=RDY}
N 3220 1930 3220 1950 {lab=H}
N 3220 1900 3240 1900 {lab=VIN}
N -200 200 3600 200 {lab=VIN}
N -200 1550 3600 1550 {lab=GND}
N -200 1800 3600 1800 {lab=VIN}
N -200 2800 3600 2800 {lab=GND}
N 320 1850 320 1800 {lab=VIN}
N 1020 1850 1020 1800 {lab=VIN}
N 2820 1850 2820 1800 {lab=VIN}
N 3220 1850 3220 1800 {lab=VIN}
N 900 300 900 200 {lab=VIN}
N 300 300 300 200 {lab=VIN}
N 20 1900 20 1800 {lab=VIN}
N 340 1900 340 1800 {lab=VIN}
N 1040 1900 1040 1800 {lab=VIN}
N 2840 1900 2840 1800 {lab=VIN}
N 3240 1900 3240 1800 {lab=VIN}
N 20 1450 20 1550 {lab=GND}
N 420 1450 420 1550 {lab=GND}
N 670 1450 670 1550 {lab=GND}
N 920 1450 920 1550 {lab=GND}
N 1170 1450 1170 1550 {lab=GND}
N 40 1400 40 1550 {lab=GND}
N 40 1400 40 1250 {lab=GND}
N 440 1400 440 1550 {lab=GND}
N 690 1400 690 1550 {lab=GND}
N 940 1400 940 1550 {lab=GND}
N 1190 1400 1190 1550 {lab=GND}
N 500 2650 500 2800 {lab=GND}
N 520 2600 520 2450 {lab=GND}
N 520 2450 520 2300 {lab=GND}
N 520 2600 520 2800 {lab=GND}
N 900 750 900 730 {lab=XD}
N 500 2550 500 2500 {lab=QD}
N 500 2350 500 2400 {lab=QE}
N 900 500 900 400 {lab=P1S}
N 300 500 300 400 {lab=P2S}
N 300 950 300 850 {lab=S1}
N 900 950 900 850 {lab=S2}
N 320 2150 320 2250 {lab=QT}
N 320 2250 500 2250 {lab=QT}
N 500 2250 500 2150 {lab=QT}
N 500 2150 680 2150 {lab=QT}
N 900 600 900 630 {lab=DM}
N 900 600 840 600 {lab=DM}
N 840 600 840 550 {lab=DM}
N 840 550 360 550 {lab=DM}
N 600 1150 600 1050 {lab=TS}
N 600 1050 300 1050 {lab=TS}
N 900 1050 600 1050 {lab=TS}
N 320 2050 320 1950 {lab=PA}
N 320 1950 260 1950 {lab=PA}
N 260 1950 260 1900 {lab=PA}
N 320 1950 960 1950 {lab=PA}
N 960 1950 960 1900 {lab=PA}
N 670 1350 670 1250 {lab=TD}
N 670 1250 600 1250 {lab=TD}
N 420 1350 670 1350 {lab=TD}
N 670 1350 920 1350 {lab=TD}
N 920 1350 1170 1350 {lab=TD}
N 20 2000 20 2250 {lab=R}
N 2020 750 1960 750 {lab=Y}
N 1960 750 1960 800 {lab=Y}
N 1420 600 1420 750 {lab=Y}
N 2020 750 2360 750 {lab=Y}
N 2360 750 2360 800 {lab=Y}
N 1420 750 1960 750 {lab=Y}
N 1520 2250 1460 2250 {lab=P}
N 1460 2250 1460 2300 {lab=P}
N 1020 1950 1020 2250 {lab=P}
N 1020 2250 1460 2250 {lab=P}
N 1520 2250 1960 2250 {lab=P}
N 1960 2250 1960 2300 {lab=P}
N 2360 550 2360 600 {lab=Z}
N 2360 600 2420 600 {lab=Z}
N 2420 750 2420 600 {lab=Z}
N 2420 600 2760 600 {lab=Z}
N 2760 600 2760 550 {lab=Z}
N 20 1200 -40 1200 {lab=IB}
N -40 1200 -40 1250 {lab=IB}
N 360 680 840 680 {lab=IB}
N 300 600 300 630 {lab=GATE}
N 300 750 300 730 {lab=CX}
N 2820 1950 2820 2250 {lab=H}
N 2820 1950 3220 1950 {lab=H}
N 3160 2450 3160 1950 {lab=H}
N 20 1350 20 1300 {lab=IBM}
N 20 1350 -40 1350 {lab=IBM}
N -40 1350 -40 1400 {lab=IBM}
N -40 2300 -40 2600 {lab=IBM}
N -40 2600 440 2600 {lab=IBM}
N 960 2300 960 2360 {lab=IBM}
N 960 2360 2760 2360 {lab=IBM}
N 2760 2360 2760 2300 {lab=IBM}
N 1420 500 1440 500 {lab=VIN}
N 1440 500 1440 550 {lab=VIN}
N 2420 500 2440 500 {lab=VIN}
N 2440 500 2440 550 {lab=VIN}
N 2820 500 2840 500 {lab=VIN}
N 2840 500 2840 550 {lab=VIN}
N 1420 850 1440 850 {lab=GND}
N 1440 850 1440 800 {lab=GND}
N 2020 850 2040 850 {lab=GND}
N 2040 850 2040 800 {lab=GND}
N 2420 850 2440 850 {lab=GND}
N 2440 850 2440 800 {lab=GND}
N 20 2350 40 2350 {lab=GND}
N 40 2350 40 2300 {lab=GND}
N 1020 2350 1040 2350 {lab=GND}
N 1040 2350 1040 2300 {lab=GND}
N 1520 2350 1540 2350 {lab=GND}
N 1540 2350 1540 2300 {lab=GND}
N 2020 2350 2040 2350 {lab=GND}
N 2040 2350 2040 2300 {lab=GND}
N 2820 2350 2840 2350 {lab=GND}
N 2840 2350 2840 2300 {lab=GND}
N 3220 2400 3240 2400 {lab=GND}
N 3240 2400 3240 2450 {lab=GND}
N 3240 2450 3240 2500 {lab=GND}
N 3240 2500 3220 2500 {lab=GND}
C {lab_pin.sym} 300 750 0 1 {name=lw1 sig_type=std_logic lab=CX}
C {lab_pin.sym} 260 2100 0 0 {name=lw3 sig_type=std_logic lab=CX}
C {lab_pin.sym} 2020 2250 0 1 {name=lw4 sig_type=std_logic lab=CX}
C {lab_pin.sym} 900 600 0 1 {name=lw5 sig_type=std_logic lab=DM}
C {lab_pin.sym} 540 1200 0 0 {name=lw7 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 960 800 0 1 {name=lw9 sig_type=std_logic lab=FB}
C {lab_pin.sym} 300 600 0 1 {name=lw11 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1360 550 0 0 {name=lw13 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2820 600 0 1 {name=lw14 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -200 1550 0 0 {name=lw15 sig_type=std_logic lab=GND}
C {lab_pin.sym} -200 2800 0 0 {name=lw16 sig_type=std_logic lab=GND}
C {lab_pin.sym} 620 1200 0 1 {name=lw17 sig_type=std_logic lab=GND}
C {lab_pin.sym} 260 1000 0 0 {name=lw18 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 1000 0 0 {name=lw19 sig_type=std_logic lab=GND}
C {lab_pin.sym} 320 800 0 1 {name=lw20 sig_type=std_logic lab=GND}
C {lab_pin.sym} 880 800 0 0 {name=lw21 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 350 0 0 {name=lw22 sig_type=std_logic lab=GND}
C {lab_pin.sym} 260 350 0 0 {name=lw23 sig_type=std_logic lab=GND}
C {lab_pin.sym} 280 680 0 0 {name=lw25 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 680 0 1 {name=lw26 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1420 850 0 1 {name=lw27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2020 850 0 1 {name=lw28 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2420 850 0 1 {name=lw29 sig_type=std_logic lab=GND}
C {lab_pin.sym} 40 1950 0 1 {name=lw30 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 2350 0 1 {name=lw31 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 2100 0 1 {name=lw32 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 2100 0 0 {name=lw33 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1020 2350 0 1 {name=lw34 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1520 2350 0 1 {name=lw35 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2020 2350 0 1 {name=lw36 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2820 2350 0 1 {name=lw37 sig_type=std_logic lab=GND}
C {lab_pin.sym} 3220 2400 0 1 {name=lw38 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2820 1950 0 1 {name=lw39 sig_type=std_logic lab=H}
C {lab_pin.sym} 440 2450 0 0 {name=lw40 sig_type=std_logic lab=H}
C {lab_pin.sym} 20 1200 0 1 {name=lw43 sig_type=std_logic lab=IB}
C {lab_pin.sym} 360 680 0 1 {name=lw44 sig_type=std_logic lab=IB}
C {lab_pin.sym} -40 1950 0 0 {name=lw45 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 1350 0 1 {name=lw46 sig_type=std_logic lab=IBM}
C {lab_pin.sym} 360 1400 0 0 {name=lw47 sig_type=std_logic lab=IBM}
C {lab_pin.sym} 610 1400 0 0 {name=lw48 sig_type=std_logic lab=IBM}
C {lab_pin.sym} 860 1400 0 0 {name=lw49 sig_type=std_logic lab=IBM}
C {lab_pin.sym} 1110 1400 0 0 {name=lw50 sig_type=std_logic lab=IBM}
C {lab_pin.sym} 1360 800 0 0 {name=lw51 sig_type=std_logic lab=IBM}
C {lab_pin.sym} -40 2300 0 0 {name=lw53 sig_type=std_logic lab=IBM}
C {lab_pin.sym} 960 2300 0 0 {name=lw54 sig_type=std_logic lab=IBM}
C {lab_pin.sym} 1020 1950 0 1 {name=lw55 sig_type=std_logic lab=P}
C {lab_pin.sym} 900 500 0 1 {name=lw56 sig_type=std_logic lab=P1S}
C {lab_pin.sym} 300 500 0 1 {name=lw58 sig_type=std_logic lab=P2S}
C {lab_pin.sym} 320 2050 0 1 {name=lw60 sig_type=std_logic lab=PA}
C {lab_pin.sym} 500 2550 0 1 {name=lw61 sig_type=std_logic lab=QD}
C {lab_pin.sym} 500 2350 0 1 {name=lw62 sig_type=std_logic lab=QE}
C {lab_pin.sym} 320 2150 0 1 {name=lw64 sig_type=std_logic lab=QT}
C {lab_pin.sym} 20 2000 0 1 {name=lw65 sig_type=std_logic lab=R}
C {lab_pin.sym} 740 2100 0 1 {name=lw66 sig_type=std_logic lab=R}
C {lab_pin.sym} 440 2300 0 0 {name=lw68 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 3160 1900 0 0 {name=lw69 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 300 950 0 1 {name=lw72 sig_type=std_logic lab=S1}
C {lab_pin.sym} 900 950 0 1 {name=lw74 sig_type=std_logic lab=S2}
C {lab_pin.sym} 420 1350 0 1 {name=lw76 sig_type=std_logic lab=TD}
C {lab_pin.sym} 600 1150 0 1 {name=lw78 sig_type=std_logic lab=TS}
C {lab_pin.sym} -200 200 0 0 {name=lw80 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -200 1800 0 0 {name=lw81 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 920 550 0 1 {name=lw82 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 550 0 0 {name=lw83 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1420 500 0 1 {name=lw85 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2420 500 0 1 {name=lw86 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2820 500 0 1 {name=lw87 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 680 2050 0 1 {name=lw88 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 900 750 0 1 {name=lw89 sig_type=std_logic lab=XD}
C {lab_pin.sym} 1420 600 0 1 {name=lw91 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2420 750 0 1 {name=lw93 sig_type=std_logic lab=Z}
C {lab_pin.sym} 2760 1900 0 0 {name=lw95 sig_type=std_logic lab=Z}
T {RF 130 MOhm (35 strips of 500 um in a guard ring of their own): M1's gate charge, taken as FB reaches REF,
stays on M1's own gate capacitance and leaks back slowly; VREF moves 1.6-2.9 mV as the loop closes, not 3.4-7.6 (D2)} -760 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 160 800 0 0 {name=RF W=0.35 L=17500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 140 800 0 0 {name=lrf1 sig_type=std_logic lab=GND}
C {lab_pin.sym} 160 770 0 0 {name=lrf0 sig_type=std_logic lab=REF}
N 160 830 230 830 {}
N 230 830 230 800 {}
N 230 800 260 800 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 480 0 0 {name=MIP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 580 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {RDY inverter for MRS, no static current; L 0.5 as en_buf's gates (leakage)} -560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 530 0 0 {name=MRS L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {RF bypass while RDY is low: M1's gate follows VREF at start-up, so VREF rises as fast as before
(a 130 MOhm RF alone slowed it and opened the lock-out at 1.35 V, tt); off once RDY rises.
Smallest NMOS: its channel charge at turn-off steps VREF down by about 0.45 mV (ff_hot)} 180 440 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 450 0 0 {name=lrs1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -280 480 0 0 {name=lrs2 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -280 610 0 0 {name=lrs3 sig_type=std_logic lab=GND}
C {lab_pin.sym} -280 580 0 0 {name=lrs4 sig_type=std_logic lab=GND}
C {lab_pin.sym} -360 530 0 0 {name=lrs5 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 140 500 0 0 {name=lrs6 sig_type=std_logic lab=REF}
C {lab_pin.sym} 140 530 0 0 {name=lrs7 sig_type=std_logic lab=GND}
N -320 480 -320 530 {}
N -320 530 -320 580 {}
N -360 530 -320 530 {}
N -280 510 -280 530 {}
N -280 530 -280 550 {}
N -280 530 100 530 {}
N 140 560 230 560 {}
N 230 560 230 800 {}
C {lab_pin.sym} 230 830 0 1 {name=lrg sig_type=std_logic lab=RG}
C {lab_pin.sym} 40 530 0 1 {name=lrdyb sig_type=std_logic lab=RDYB}
