v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
pg_comp  power-good comparator with delay
======================================================================} -400 -320 0 0 0.35 0.35 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=GND}
C {ipin.sym} -400 80 0 0 {name=p3 lab=RDY}
C {ipin.sym} -400 120 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=INN}
C {opin.sym} -400 240 0 0 {name=p7 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=8 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {IB diode: 10 nA in 4 units of W=1 L=8 (mult=4)
bias copies in whole units: one W bin
V(IB) < 0.5 V, far below VIN - 0.4 V} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MB1 L=8 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 430 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 470 30 0 1 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 470 0 0 1 {name=l8 sig_type=std_logic lab=GND}
T {comparator tail, 2 units = 5 nA at IB = 10 nA:
sets stage-1 gm, the lag on a 1 ms INP ramp
L=8 for mirror accuracy at nA} 510 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MB2 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l9 sig_type=std_logic lab=DC}
C {lab_pin.sym} 880 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 30 0 1 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=GND}
T {delay sink, IB/4 = 2.5 nA discharges CDLY} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 0 0 0 {name=M1A L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 1 {name=l13 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1330 0 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1370 30 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1370 0 0 1 {name=l16 sig_type=std_logic lab=GND}
T {input pair, INP side: lvt, weak inversion
(IC ~0.005); 16 um^2 for offset} 1410 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1820 30 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1820 0 0 1 {name=l20 sig_type=std_logic lab=GND}
T {input pair, INN (VREF) side, matched to M1A
drain on a diode node: small swing, kickback} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=MPDA L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 30 0 1 {name=l21 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2230 0 0 0 {name=l22 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2270 -30 0 1 {name=l23 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2270 0 0 1 {name=l24 sig_type=std_logic lab=VIN}
T {INP-side diode load; symmetrical loads:
no high-swing node, no switch on INN} 2310 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPOA L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VIN}
T {mirror of I(INP side) into OUTA, 1:1} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 300 0 0 {name=MPOH L=5.7 W=2 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 330 0 1 {name=l29 sig_type=std_logic lab=DH}
C {lab_pin.sym} 430 300 0 0 {name=l30 sig_type=std_logic lab=DA}
C {lab_pin.sym} 470 270 0 1 {name=l31 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 470 300 0 1 {name=l32 sig_type=std_logic lab=VIN}
T {hysteresis: k = 5 x 8/5.7 = 7, five units of MPOA's width, shorter
(nA mirrors match only in one W bin; L, not mult, sets k: each added unit loads DA
and slowed PG's fall on a short, 43 -> 63 us at tt with seven)
while PG is high it adds k*I(INP side) to OUTA:
PG falls at INP-INN = -n*VT*ln(1+k), n*VT = 32 mV
k = 7: -67 mV by this formula (k = 5: -57 mV, about -63 mV at tt in pg_thr)
(k = 5: PG fell at VOUT 0.731 V at tt with PGS = VOUT * 0.5/0.84)
(k = 2 left the fall at 0.773 V at mean + 3 sigma at tt, C5;
k = 5 left it at 0.769 V at ss_cold, D4; k = 8 put the nominal fall at 0.700 V at ff_hot)} 510 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MSH L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l33 sig_type=std_logic lab=DH}
C {lab_pin.sym} 880 300 0 0 {name=l34 sig_type=std_logic lab=PG}
C {lab_pin.sym} 920 330 0 1 {name=l35 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 920 300 0 1 {name=l36 sig_type=std_logic lab=GND}
T {hysteresis switch, on while PG is high
(PG never rises below INN); at OUTA, away
from the pair and INN; NMOS: its charge
pushes OUTA the way PG is going} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 300 0 0 {name=MPDB L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 330 0 1 {name=l37 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1330 300 0 0 {name=l38 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1370 270 0 1 {name=l39 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1370 300 0 1 {name=l40 sig_type=std_logic lab=VIN}
T {INN-side diode load, as MPDA} 1410 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MPOB L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l41 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1780 300 0 0 {name=l42 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1820 270 0 1 {name=l43 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1820 300 0 1 {name=l44 sig_type=std_logic lab=VIN}
T {mirror of I(INN side), 1:1} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 300 0 0 {name=MNNB L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 270 0 1 {name=l45 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2230 300 0 0 {name=l46 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2270 330 0 1 {name=l47 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2270 300 0 1 {name=l48 sig_type=std_logic lab=GND}
T {NMOS diode turning I(INN side) around} 2310 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNOA L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=GND}
T {OUTA high when I(INP side) > I(INN side)} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 600 0 0 {name=MN2S L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 570 0 1 {name=l53 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 430 600 0 0 {name=l54 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 470 630 0 1 {name=l55 sig_type=std_logic lab=GND}
C {lab_pin.sym} 470 600 0 1 {name=l56 sig_type=std_logic lab=GND}
T {stage 2: trips at OUTA ~ V(NB), where stage 1
is balanced (no systematic offset); small gate
(~3 fF): OUTA slews fast at nA; mismatch
divided by stage-1 gain (~250)} 510 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MP2L L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l57 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 880 600 0 0 {name=l58 sig_type=std_logic lab=DB}
C {lab_pin.sym} 920 570 0 1 {name=l59 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 920 600 0 1 {name=l60 sig_type=std_logic lab=VIN}
T {stage-2 load, copy of I(INN side) as MPOB} 960 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 600 0 0 {name=MN3S L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 570 0 1 {name=l61 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1330 600 0 0 {name=l62 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 1370 630 0 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1370 600 0 1 {name=l64 sig_type=std_logic lab=GND}
T {stage 3: CMP high when INP above INN} 1410 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MP3L L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l65 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1780 600 0 0 {name=l66 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1820 570 0 1 {name=l67 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1820 600 0 1 {name=l68 sig_type=std_logic lab=VIN}
T {stage-3 load, copy of I(INP side): ~0.4 nA
only while INP < INN} 1860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 600 0 0 {name=MNRI L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 570 0 1 {name=l69 sig_type=std_logic lab=RDYN}
C {lab_pin.sym} 2230 600 0 0 {name=l70 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 2270 630 0 1 {name=l71 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2270 600 0 1 {name=l72 sig_type=std_logic lab=GND}
T {local RDY inverter} 2310 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPRI L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=RDYN}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 20 870 0 1 {name=l75 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 900 0 1 {name=l76 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 450 900 0 0 {name=MNRO L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 870 0 1 {name=l77 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 430 900 0 0 {name=l78 sig_type=std_logic lab=RDYN}
C {lab_pin.sym} 470 930 0 1 {name=l79 sig_type=std_logic lab=GND}
C {lab_pin.sym} 470 900 0 1 {name=l80 sig_type=std_logic lab=GND}
T {RDY low: OUTA to GND ...} 510 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MPRO L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l81 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 880 900 0 0 {name=l82 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 920 870 0 1 {name=l83 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 920 900 0 1 {name=l84 sig_type=std_logic lab=VIN}
T {... CMPB to VIN, so CMP low} 960 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 900 0 0 {name=MNA1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 870 0 1 {name=l85 sig_type=std_logic lab=PGB}
C {lab_pin.sym} 1330 900 0 0 {name=l86 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1370 930 0 1 {name=l87 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1370 900 0 1 {name=l88 sig_type=std_logic lab=GND}
T {NAND3: PGB = NOT(CMP AND RDY AND DLY)} 1410 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MNA2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l89 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1780 900 0 0 {name=l90 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 1820 930 0 1 {name=l91 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1820 900 0 1 {name=l92 sig_type=std_logic lab=GND}
T {RDY input: PG falls at once with RDY} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 900 0 0 {name=MNA3 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 870 0 1 {name=l93 sig_type=std_logic lab=X2}
C {lab_pin.sym} 2230 900 0 0 {name=l94 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 2270 930 0 1 {name=l95 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2270 900 0 1 {name=l96 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPA1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l97 sig_type=std_logic lab=PGB}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 20 1170 0 1 {name=l99 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 450 1200 0 0 {name=MPA2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1230 0 1 {name=l101 sig_type=std_logic lab=PGB}
C {lab_pin.sym} 430 1200 0 0 {name=l102 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 470 1170 0 1 {name=l103 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 470 1200 0 1 {name=l104 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MPA3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1230 0 1 {name=l105 sig_type=std_logic lab=PGB}
C {lab_pin.sym} 880 1200 0 0 {name=l106 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 920 1170 0 1 {name=l107 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 920 1200 0 1 {name=l108 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1200 0 0 {name=MNO L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 1170 0 1 {name=l109 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1330 1200 0 0 {name=l110 sig_type=std_logic lab=PGB}
C {lab_pin.sym} 1370 1230 0 1 {name=l111 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1370 1200 0 1 {name=l112 sig_type=std_logic lab=GND}
T {push-pull output, 1 pF in ~10 ns
L=0.5: off leakage ~10 pA at ff_hot} 1410 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MPO L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l113 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1780 1200 0 0 {name=l114 sig_type=std_logic lab=PGB}
C {lab_pin.sym} 1820 1170 0 1 {name=l115 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1820 1200 0 1 {name=l116 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1200 0 0 {name=MNRD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 1170 0 1 {name=l117 sig_type=std_logic lab=RDYD}
C {lab_pin.sym} 2230 1200 0 0 {name=l118 sig_type=std_logic lab=RDYN}
C {lab_pin.sym} 2270 1230 0 1 {name=l119 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2270 1200 0 1 {name=l120 sig_type=std_logic lab=GND}
T {local RDY buffer for the reset switch
(keeps MRST's gate off the RDY net)} 2310 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPRD L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l121 sig_type=std_logic lab=RDYD}
C {lab_pin.sym} -20 1500 0 0 {name=l122 sig_type=std_logic lab=RDYN}
C {lab_pin.sym} 20 1470 0 1 {name=l123 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 1500 0 1 {name=l124 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 450 1500 0 0 {name=MRST L=0.5 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1530 0 1 {name=l125 sig_type=std_logic lab=DC}
C {lab_pin.sym} 430 1500 0 0 {name=l126 sig_type=std_logic lab=RDYD}
C {lab_pin.sym} 470 1470 0 1 {name=l127 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 470 1500 0 1 {name=l128 sig_type=std_logic lab=VIN}
T {resets CDLY to VIN at once while RDY is low:
2 pF in < 20 ns at ss_cold (20 ns EN glitch)
L=0.5: ~60 pA off leakage at ff_hot} 510 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MDR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l129 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 880 1500 0 0 {name=l130 sig_type=std_logic lab=RDYN}
C {lab_pin.sym} 920 1530 0 1 {name=l131 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 1500 0 1 {name=l132 sig_type=std_logic lab=GND}
T {forces DLY low while RDY is low: a partly
reset CDLY never lets PG back at once} 960 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 1500 0 0 {name=MCAP L=15 W=15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 1470 0 1 {name=l133 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1330 1500 0 0 {name=l134 sig_type=std_logic lab=DC}
C {lab_pin.sym} 1370 1530 0 1 {name=l135 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1370 1500 0 1 {name=l136 sig_type=std_logic lab=GND}
T {CDLY: lvt MOS capacitor, in inversion to ~0.5 V
225 um^2 ~ 2.1 pF: IB/4 takes it from VIN
to the Schmitt threshold in ~1 ms at tt} 1410 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MS0 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l137 sig_type=std_logic lab=SW}
C {lab_pin.sym} 1780 1500 0 0 {name=l138 sig_type=std_logic lab=DC}
C {lab_pin.sym} 1820 1470 0 1 {name=l139 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1820 1500 0 1 {name=l140 sig_type=std_logic lab=VIN}
T {Schmitt trigger on DC: DLY rises when DC falls
below its low threshold; DC falls at ~1 V/ms:
MS0+MS1 (L=40 in all) hold the crossing
current near 0.3 uA at most} 1860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 1500 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 1530 0 1 {name=l141 sig_type=std_logic lab=SX}
C {lab_pin.sym} 2230 1500 0 0 {name=l142 sig_type=std_logic lab=DC}
C {lab_pin.sym} 2270 1470 0 1 {name=l143 sig_type=std_logic lab=SW}
C {lab_pin.sym} 2270 1500 0 1 {name=l144 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MS2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l145 sig_type=std_logic lab=DLY}
C {lab_pin.sym} -20 1800 0 0 {name=l146 sig_type=std_logic lab=DC}
C {lab_pin.sym} 20 1770 0 1 {name=l147 sig_type=std_logic lab=SX}
C {lab_pin.sym} 20 1800 0 1 {name=l148 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 450 1800 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1830 0 1 {name=l149 sig_type=std_logic lab=GND}
C {lab_pin.sym} 430 1800 0 0 {name=l150 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 470 1770 0 1 {name=l151 sig_type=std_logic lab=SX}
C {lab_pin.sym} 470 1800 0 1 {name=l152 sig_type=std_logic lab=VIN}
T {Schmitt feedback: lowers the falling threshold} 510 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MS4 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l153 sig_type=std_logic lab=SY}
C {lab_pin.sym} 880 1800 0 0 {name=l154 sig_type=std_logic lab=DC}
C {lab_pin.sym} 920 1830 0 1 {name=l155 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 1800 0 1 {name=l156 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1800 0 0 {name=MS5 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 1770 0 1 {name=l157 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1330 1800 0 0 {name=l158 sig_type=std_logic lab=DC}
C {lab_pin.sym} 1370 1830 0 1 {name=l159 sig_type=std_logic lab=SY}
C {lab_pin.sym} 1370 1800 0 1 {name=l160 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MS6 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l161 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1780 1800 0 0 {name=l162 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1820 1830 0 1 {name=l163 sig_type=std_logic lab=SY}
C {lab_pin.sym} 1820 1800 0 1 {name=l164 sig_type=std_logic lab=GND}
T {Schmitt feedback: raises the rising threshold} 1860 1740 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2170 0 0 {name=l165 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 2230 0 0 {name=l166 sig_type=std_logic lab=GND}
T {wire load estimates (each CW)} 15 2235 0 0 0.15 0.15 {}
C {capa.sym} 150 2200 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 150 2170 0 0 {name=l167 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 150 2230 0 0 {name=l168 sig_type=std_logic lab=GND}
C {capa.sym} 300 2200 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 2170 0 0 {name=l169 sig_type=std_logic lab=IB}
C {lab_pin.sym} 300 2230 0 0 {name=l170 sig_type=std_logic lab=GND}
C {capa.sym} 450 2200 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 450 2170 0 0 {name=l171 sig_type=std_logic lab=INP}
C {lab_pin.sym} 450 2230 0 0 {name=l172 sig_type=std_logic lab=GND}
C {capa.sym} 600 2200 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 2170 0 0 {name=l173 sig_type=std_logic lab=INN}
C {lab_pin.sym} 600 2230 0 0 {name=l174 sig_type=std_logic lab=GND}
C {capa.sym} 750 2200 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 750 2170 0 0 {name=l175 sig_type=std_logic lab=PG}
C {lab_pin.sym} 750 2230 0 0 {name=l176 sig_type=std_logic lab=GND}
C {capa.sym} 900 2200 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 2170 0 0 {name=l177 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 900 2230 0 0 {name=l178 sig_type=std_logic lab=GND}
C {capa.sym} 1050 2200 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1050 2170 0 0 {name=l179 sig_type=std_logic lab=DC}
C {lab_pin.sym} 1050 2230 0 0 {name=l180 sig_type=std_logic lab=GND}
C {capa.sym} 1200 2200 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2170 0 0 {name=l181 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1200 2230 0 0 {name=l182 sig_type=std_logic lab=GND}
C {capa.sym} 1350 2200 0 0 {name=CW10 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1350 2170 0 0 {name=l183 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1350 2230 0 0 {name=l184 sig_type=std_logic lab=GND}
C {capa.sym} 0 2350 0 0 {name=CW11 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2320 0 0 {name=l185 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 0 2380 0 0 {name=l186 sig_type=std_logic lab=GND}
C {capa.sym} 150 2350 0 0 {name=CW12 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 150 2320 0 0 {name=l187 sig_type=std_logic lab=DH}
C {lab_pin.sym} 150 2380 0 0 {name=l188 sig_type=std_logic lab=GND}
C {capa.sym} 300 2350 0 0 {name=CW13 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 2320 0 0 {name=l189 sig_type=std_logic lab=NB}
C {lab_pin.sym} 300 2380 0 0 {name=l190 sig_type=std_logic lab=GND}
C {capa.sym} 450 2350 0 0 {name=CW14 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 450 2320 0 0 {name=l191 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 450 2380 0 0 {name=l192 sig_type=std_logic lab=GND}
C {capa.sym} 600 2350 0 0 {name=CW15 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 2320 0 0 {name=l193 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 600 2380 0 0 {name=l194 sig_type=std_logic lab=GND}
C {capa.sym} 750 2350 0 0 {name=CW16 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 750 2320 0 0 {name=l195 sig_type=std_logic lab=RDYN}
C {lab_pin.sym} 750 2380 0 0 {name=l196 sig_type=std_logic lab=GND}
C {capa.sym} 900 2350 0 0 {name=CW17 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 2320 0 0 {name=l197 sig_type=std_logic lab=PGB}
C {lab_pin.sym} 900 2380 0 0 {name=l198 sig_type=std_logic lab=GND}
C {capa.sym} 1050 2350 0 0 {name=CW18 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1050 2320 0 0 {name=l199 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1050 2380 0 0 {name=l200 sig_type=std_logic lab=GND}
C {capa.sym} 1200 2350 0 0 {name=CW19 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2320 0 0 {name=l201 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1200 2380 0 0 {name=l202 sig_type=std_logic lab=GND}
C {capa.sym} 1350 2350 0 0 {name=CW20 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1350 2320 0 0 {name=l203 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1350 2380 0 0 {name=l204 sig_type=std_logic lab=GND}
C {capa.sym} 0 2500 0 0 {name=CW21 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2470 0 0 {name=l205 sig_type=std_logic lab=RDYD}
C {lab_pin.sym} 0 2530 0 0 {name=l206 sig_type=std_logic lab=GND}
C {capa.sym} 150 2500 0 0 {name=CW22 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 150 2470 0 0 {name=l207 sig_type=std_logic lab=SW}
C {lab_pin.sym} 150 2530 0 0 {name=l208 sig_type=std_logic lab=GND}
C {capa.sym} 300 2500 0 0 {name=CW23 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 2470 0 0 {name=l209 sig_type=std_logic lab=SX}
C {lab_pin.sym} 300 2530 0 0 {name=l210 sig_type=std_logic lab=GND}
C {capa.sym} 450 2500 0 0 {name=CW24 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 450 2470 0 0 {name=l211 sig_type=std_logic lab=SY}
C {lab_pin.sym} 450 2530 0 0 {name=l212 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1200 0 0 {name=CPGB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l990 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2100 1230 0 0 {name=l991 sig_type=std_logic lab=PGB}
T {CPGB: 0.2 pF VIN to PGB, ten times its own: on a 1 us VIN ramp from 0 V the NAND's PMOS cannot conduct yet;
without it PGB stayed low and MPO drove PG high (a PG pulse at VOUT = 0.02 V, pg_seq at ss_cold)} 2160 1240 0 0 0.2 0.2 {}
