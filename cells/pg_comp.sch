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
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MB0 L=8 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {IB diode: 10 nA in 4 units of W=1 L=8 (mult=4)
bias copies in whole units: one W bin
V(IB) < 0.5 V, far below VIN - 0.4 V} 60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=MB1 L=8 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {comparator tail, 2 units = 5 nA at IB = 10 nA:
sets stage-1 gm, the lag on a 1 ms INP ramp
L=8 for mirror accuracy at nA} 1060 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 960 0 1 {name=MB2 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {delay sink, IB/4 = 2.5 nA discharges CDLY} -340 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=M1A L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
T {input pair, INP side: lvt, weak inversion
(IC ~0.005); 16 um^2 for offset, as two 2/4 units
(M1A, M1B) for the layout's common centroid} 660 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 1 {name=M2A L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
T {input pair, INN (VREF) side, M2A and M2B matched to M1A, M1B
drain on a diode node: small swing, kickback} 1460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=M1B L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 1 {name=M2B L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 550 0 0 {name=MPDA L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {INP-side diode load; symmetrical loads:
no high-swing node, no switch on INN} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 550 0 0 {name=MPOA L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {mirror of I(INP side) into OUTA, 1:1} 2260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 550 0 0 {name=MPOH L=5.7 W=2 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {hysteresis: k = 5 x 8/5.7 = 7, five units of MPOA's width, shorter
(nA mirrors match only in one W bin; L, not mult, sets k: each added unit loads DA
and slowed PG's fall on a short, 43 -> 63 us at tt with seven)
while PG is high it adds k*I(INP side) to OUTA:
PG falls at INP-INN = -n*VT*ln(1+k), n*VT = 32 mV
k = 7: -67 mV by this formula (k = 5: -57 mV, about -63 mV at tt in pg_thr)
(k = 5: PG fell at VOUT 0.731 V at tt with PGS = VOUT * 0.5/0.84)
(k = 2 left the fall at 0.773 V at mean + 3 sigma at tt, C5;
k = 5 left it at 0.769 V at ss_cold, D4; k = 8 put the nominal fall at 0.700 V at ff_hot)} 2660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 750 0 0 {name=MSH L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {hysteresis switch, on while PG is high
(PG never rises below INN); at OUTA, away
from the pair and INN; NMOS: its charge
pushes OUTA the way PG is going} 2660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 550 0 1 {name=MPDB L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {INN-side diode load, as MPDA} 1460 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 550 0 0 {name=MPOB L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {mirror of I(INN side), 1:1} 1860 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MNNB L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {NMOS diode turning I(INN side) around} 1860 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 960 0 0 {name=MNOA L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {OUTA high when I(INP side) > I(INN side)} 2260 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 960 0 0 {name=MN2S L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {stage 2: trips at OUTA ~ V(NB), where stage 1
is balanced (no systematic offset); small gate
(~3 fF): OUTA slews fast at nA; mismatch
divided by stage-1 gain (~250)} 3060 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 550 0 0 {name=MP2L L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {stage-2 load, copy of I(INN side) as MPOB} 3060 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 960 0 0 {name=MN3S L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {stage 3: CMP high when INP above INN} 3860 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 550 0 0 {name=MP3L L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {stage-3 load, copy of I(INP side): ~0.4 nA
only while INP < INN} 3860 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 960 0 0 {name=MNRI L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {local RDY inverter} 4260 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 550 0 0 {name=MPRI L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 960 0 0 {name=MNRO L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {RDY low: OUTA to GND ...} 2660 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 550 0 0 {name=MPRO L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {... CMPB to VIN, so CMP low} 3460 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MNA1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {NAND3: PGB = NOT(CMP AND RDY AND DLY)} 860 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1740 0 0 {name=MNA2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {RDY input: PG falls at once with RDY} 860 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1880 0 0 {name=MNA3 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPA1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MPA2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MPA3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1880 0 0 {name=MNO L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {push-pull output, 1 pF in ~10 ns
L=0.5: off leakage ~10 pA at ff_hot} 1460 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=MPO L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1880 0 0 {name=MNRD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {local RDY buffer for the reset switch
(keeps MRST's gate off the RDY net)} 2060 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=MPRD L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=MRST L=0.5 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {resets CDLY to VIN at once while RDY is low:
2 pF in < 20 ns at ss_cold (20 ns EN glitch)
L=0.5: ~60 pA off leakage at ff_hot} 60 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2840 0 0 {name=MDR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {forces DLY low while RDY is low: a partly
reset CDLY never lets PG back at once} 2060 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2700 0 0 {name=MCAP L=15 W=15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
T {CDLY: lvt MOS capacitor, in inversion to ~0.5 V
225 um^2 ~ 2.1 pF: IB/4 takes it from VIN
to the Schmitt threshold in ~1 ms at tt} 460 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2300 0 0 {name=MS0 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {Schmitt trigger on DC: DLY rises when DC falls
below its low threshold; DC falls at ~1 V/ms:
MS0+MS1 (L=40 in all) hold the crossing
current near 0.3 uA at most} 1260 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2420 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2540 0 0 {name=MS2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2540 0 1 {name=MS3 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {Schmitt feedback: lowers the falling threshold} 1660 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2840 0 0 {name=MS4 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2720 0 0 {name=MS5 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2840 0 1 {name=MS6 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {Schmitt feedback: raises the rising threshold} 1660 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1650 0 0 {name=CPGB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {CPGB: 0.2 pF VIN to PGB, ten times its own: on a 1 us VIN ramp from 0 V the NAND's PMOS cannot conduct yet;
without it PGB stayed low and MPO drove PG high (a PG pulse at VOUT = 0.02 V, pg_seq at ss_cold)} 260 1690 0 0 0.2 0.2 {}
N 20 930 20 910 {lab=IB}
N -20 960 -40 960 {lab=IB}
N 20 990 20 1010 {lab=GND}
N 20 960 40 960 {lab=GND}
N 1020 930 1020 910 {lab=TAIL}
N 980 960 960 960 {lab=IB}
N 1020 990 1020 1010 {lab=GND}
N 1020 960 1040 960 {lab=GND}
N -420 930 -420 910 {lab=DC}
N -380 960 -360 960 {lab=IB}
N -420 990 -420 1010 {lab=GND}
N -420 960 -440 960 {lab=GND}
N 620 770 620 750 {lab=DA}
N 580 800 560 800 {lab=INP}
N 620 830 620 850 {lab=TAIL}
N 620 800 640 800 {lab=GND}
N 1380 770 1380 750 {lab=DB}
N 1420 800 1440 800 {lab=INN}
N 1380 830 1380 850 {lab=TAIL}
N 1380 800 1360 800 {lab=GND}
N 620 580 620 600 {lab=DA}
N 580 550 560 550 {lab=DA}
N 620 520 620 500 {lab=VIN}
N 620 550 640 550 {lab=VIN}
N 2220 580 2220 600 {lab=OUTA}
N 2180 550 2160 550 {lab=DA}
N 2220 520 2220 500 {lab=VIN}
N 2220 550 2240 550 {lab=VIN}
N 2620 580 2620 600 {lab=DH}
N 2580 550 2560 550 {lab=DA}
N 2620 520 2620 500 {lab=VIN}
N 2620 550 2640 550 {lab=VIN}
N 2620 720 2620 700 {lab=DH}
N 2580 750 2560 750 {lab=PG}
N 2620 780 2620 800 {lab=OUTA}
N 2620 750 2640 750 {lab=GND}
N 1380 580 1380 600 {lab=DB}
N 1420 550 1440 550 {lab=DB}
N 1380 520 1380 500 {lab=VIN}
N 1380 550 1360 550 {lab=VIN}
N 1820 580 1820 600 {lab=NB}
N 1780 550 1760 550 {lab=DB}
N 1820 520 1820 500 {lab=VIN}
N 1820 550 1840 550 {lab=VIN}
N 1820 930 1820 910 {lab=NB}
N 1780 960 1760 960 {lab=NB}
N 1820 990 1820 1010 {lab=GND}
N 1820 960 1840 960 {lab=GND}
N 2220 930 2220 910 {lab=OUTA}
N 2180 960 2160 960 {lab=NB}
N 2220 990 2220 1010 {lab=GND}
N 2220 960 2240 960 {lab=GND}
N 3020 930 3020 910 {lab=CMPB}
N 2980 960 2960 960 {lab=OUTA}
N 3020 990 3020 1010 {lab=GND}
N 3020 960 3040 960 {lab=GND}
N 3020 580 3020 600 {lab=CMPB}
N 2980 550 2960 550 {lab=DB}
N 3020 520 3020 500 {lab=VIN}
N 3020 550 3040 550 {lab=VIN}
N 3820 930 3820 910 {lab=CMP}
N 3780 960 3760 960 {lab=CMPB}
N 3820 990 3820 1010 {lab=GND}
N 3820 960 3840 960 {lab=GND}
N 3820 580 3820 600 {lab=CMP}
N 3780 550 3760 550 {lab=DA}
N 3820 520 3820 500 {lab=VIN}
N 3820 550 3840 550 {lab=VIN}
N 4220 930 4220 910 {lab=RDYN}
N 4180 960 4160 960 {lab=RDY}
N 4220 990 4220 1010 {lab=GND}
N 4220 960 4240 960 {lab=GND}
N 4220 580 4220 600 {lab=RDYN}
N 4180 550 4160 550 {lab=RDY}
N 4220 520 4220 500 {lab=VIN}
N 4220 550 4240 550 {lab=VIN}
N 2620 930 2620 910 {lab=OUTA}
N 2580 960 2560 960 {lab=RDYN}
N 2620 990 2620 1010 {lab=GND}
N 2620 960 2640 960 {lab=GND}
N 3420 580 3420 600 {lab=CMPB}
N 3380 550 3360 550 {lab=RDY}
N 3420 520 3420 500 {lab=VIN}
N 3420 550 3440 550 {lab=VIN}
N 820 1570 820 1550 {lab=PGB}
N 780 1600 760 1600 {lab=CMP}
N 820 1630 820 1650 {lab=X1}
N 820 1600 840 1600 {lab=GND}
N 820 1710 820 1690 {lab=X1}
N 780 1740 760 1740 {lab=RDY}
N 820 1770 820 1790 {lab=X2}
N 820 1740 840 1740 {lab=GND}
N 820 1850 820 1830 {lab=X2}
N 780 1880 760 1880 {lab=DLY}
N 820 1910 820 1930 {lab=GND}
N 820 1880 840 1880 {lab=GND}
N 20 1430 20 1450 {lab=PGB}
N -20 1400 -40 1400 {lab=CMP}
N 20 1370 20 1350 {lab=VIN}
N 20 1400 40 1400 {lab=VIN}
N 420 1430 420 1450 {lab=PGB}
N 380 1400 360 1400 {lab=RDY}
N 420 1370 420 1350 {lab=VIN}
N 420 1400 440 1400 {lab=VIN}
N 820 1430 820 1450 {lab=PGB}
N 780 1400 760 1400 {lab=DLY}
N 820 1370 820 1350 {lab=VIN}
N 820 1400 840 1400 {lab=VIN}
N 1420 1850 1420 1830 {lab=PG}
N 1380 1880 1360 1880 {lab=PGB}
N 1420 1910 1420 1930 {lab=GND}
N 1420 1880 1440 1880 {lab=GND}
N 1420 1430 1420 1450 {lab=PG}
N 1380 1400 1360 1400 {lab=PGB}
N 1420 1370 1420 1350 {lab=VIN}
N 1420 1400 1440 1400 {lab=VIN}
N 2020 1850 2020 1830 {lab=RDYD}
N 1980 1880 1960 1880 {lab=RDYN}
N 2020 1910 2020 1930 {lab=GND}
N 2020 1880 2040 1880 {lab=GND}
N 2020 1430 2020 1450 {lab=RDYD}
N 1980 1400 1960 1400 {lab=RDYN}
N 2020 1370 2020 1350 {lab=VIN}
N 2020 1400 2040 1400 {lab=VIN}
N 20 2330 20 2350 {lab=DC}
N -20 2300 -40 2300 {lab=RDYD}
N 20 2270 20 2250 {lab=VIN}
N 20 2300 40 2300 {lab=VIN}
N 2020 2810 2020 2790 {lab=DLY}
N 1980 2840 1960 2840 {lab=RDYN}
N 2020 2870 2020 2890 {lab=GND}
N 2020 2840 2040 2840 {lab=GND}
N 420 2670 420 2650 {lab=GND}
N 380 2700 360 2700 {lab=DC}
N 420 2730 420 2750 {lab=GND}
N 420 2700 440 2700 {lab=GND}
N 1220 2330 1220 2350 {lab=SW}
N 1180 2300 1160 2300 {lab=DC}
N 1220 2270 1220 2250 {lab=VIN}
N 1220 2300 1240 2300 {lab=VIN}
N 1220 2450 1220 2470 {lab=SX}
N 1180 2420 1160 2420 {lab=DC}
N 1220 2390 1220 2370 {lab=SW}
N 1220 2420 1240 2420 {lab=VIN}
N 1220 2570 1220 2590 {lab=DLY}
N 1180 2540 1160 2540 {lab=DC}
N 1220 2510 1220 2490 {lab=SX}
N 1220 2540 1240 2540 {lab=VIN}
N 1580 2570 1580 2590 {lab=GND}
N 1620 2540 1640 2540 {lab=DLY}
N 1580 2510 1580 2490 {lab=SX}
N 1580 2540 1560 2540 {lab=VIN}
N 1220 2810 1220 2790 {lab=SY}
N 1180 2840 1160 2840 {lab=DC}
N 1220 2870 1220 2890 {lab=GND}
N 1220 2840 1240 2840 {lab=GND}
N 1220 2690 1220 2670 {lab=DLY}
N 1180 2720 1160 2720 {lab=DC}
N 1220 2750 1220 2770 {lab=SY}
N 1220 2720 1240 2720 {lab=GND}
N 1580 2810 1580 2790 {lab=VIN}
N 1620 2840 1640 2840 {lab=DLY}
N 1580 2870 1580 2890 {lab=SY}
N 1580 2840 1560 2840 {lab=GND}
N 200 1620 200 1600 {lab=VIN}
N 200 1680 200 1700 {lab=PGB}
N -500 400 4600 400 {lab=VIN}
N -500 1100 4600 1100 {lab=GND}
N -500 1300 2400 1300 {lab=VIN}
N -500 2000 2400 2000 {lab=GND}
N -500 2200 2400 2200 {lab=VIN}
N -500 3000 2400 3000 {lab=GND}
N 20 1350 20 1300 {lab=VIN}
N 420 1350 420 1300 {lab=VIN}
N 820 1350 820 1300 {lab=VIN}
N 1420 1350 1420 1300 {lab=VIN}
N 2020 1350 2020 1300 {lab=VIN}
N 20 2250 20 2200 {lab=VIN}
N 1220 2250 1220 2200 {lab=VIN}
N 620 500 620 400 {lab=VIN}
N 2220 500 2220 400 {lab=VIN}
N 2620 500 2620 400 {lab=VIN}
N 1380 500 1380 400 {lab=VIN}
N 1820 500 1820 400 {lab=VIN}
N 3020 500 3020 400 {lab=VIN}
N 3820 500 3820 400 {lab=VIN}
N 4220 500 4220 400 {lab=VIN}
N 3420 500 3420 400 {lab=VIN}
N 40 1400 40 1300 {lab=VIN}
N 440 1400 440 1300 {lab=VIN}
N 840 1400 840 1300 {lab=VIN}
N 1440 1400 1440 1300 {lab=VIN}
N 2040 1400 2040 1300 {lab=VIN}
N 40 2300 40 2200 {lab=VIN}
N 1240 2300 1240 2200 {lab=VIN}
N 1240 2300 1240 2420 {lab=VIN}
N 1240 2420 1240 2540 {lab=VIN}
N 640 550 640 400 {lab=VIN}
N 2240 550 2240 400 {lab=VIN}
N 2640 550 2640 400 {lab=VIN}
N 1360 550 1360 400 {lab=VIN}
N 1840 550 1840 400 {lab=VIN}
N 3040 550 3040 400 {lab=VIN}
N 3840 550 3840 400 {lab=VIN}
N 4240 550 4240 400 {lab=VIN}
N 3440 550 3440 400 {lab=VIN}
N 820 1930 820 2000 {lab=GND}
N 1420 1930 1420 2000 {lab=GND}
N 2020 1930 2020 2000 {lab=GND}
N 20 1010 20 1100 {lab=GND}
N 1020 1010 1020 1100 {lab=GND}
N -420 1010 -420 1100 {lab=GND}
N 1820 1010 1820 1100 {lab=GND}
N 2220 1010 2220 1100 {lab=GND}
N 3020 1010 3020 1100 {lab=GND}
N 3820 1010 3820 1100 {lab=GND}
N 4220 1010 4220 1100 {lab=GND}
N 2620 1010 2620 1100 {lab=GND}
N 2020 2890 2020 3000 {lab=GND}
N 1220 2890 1220 3000 {lab=GND}
N 840 1880 840 2000 {lab=GND}
N 1440 1880 1440 2000 {lab=GND}
N 2040 1880 2040 2000 {lab=GND}
N 1240 2840 1240 2720 {lab=GND}
N 40 960 40 1100 {lab=GND}
N 1040 960 1040 1100 {lab=GND}
N -440 960 -440 1100 {lab=GND}
N 1840 960 1840 1100 {lab=GND}
N 2240 960 2240 1100 {lab=GND}
N 3040 960 3040 1100 {lab=GND}
N 3840 960 3840 1100 {lab=GND}
N 4240 960 4240 1100 {lab=GND}
N 2640 960 2640 1100 {lab=GND}
N 840 1600 840 1740 {lab=GND}
N 840 1740 840 1880 {lab=GND}
N 2040 2840 2040 3000 {lab=GND}
N 1240 2840 1240 3000 {lab=GND}
N 1560 2840 1560 3000 {lab=GND}
N 1220 2790 1220 2770 {lab=SY}
N 1220 2470 1220 2490 {lab=SX}
N 1220 2350 1220 2370 {lab=SW}
N 820 1790 820 1830 {lab=X2}
N 820 1650 820 1690 {lab=X1}
N 1220 2590 1220 2670 {lab=DLY}
N 1640 2540 1640 2840 {lab=DLY}
N 2020 2790 1640 2790 {lab=DLY}
N 1220 2670 1640 2670 {lab=DLY}
N 760 1880 740 1880 {lab=DLY}
N 740 1880 740 1400 {lab=DLY}
N 740 1400 760 1400 {lab=DLY}
N 1020 910 1020 850 {lab=TAIL}
N 1020 850 1180 850 {lab=TAIL}
N 1180 850 1380 850 {lab=TAIL}
N 620 850 820 850 {lab=TAIL}
N 820 850 1020 850 {lab=TAIL}
N 820 1550 820 1450 {lab=PGB}
N 20 1450 420 1450 {lab=PGB}
N 20 1450 20 1700 {lab=PGB}
N 20 1700 200 1700 {lab=PGB}
N 1360 1880 1360 1400 {lab=PGB}
N 820 1550 1360 1550 {lab=PGB}
N 1820 910 1760 910 {lab=NB}
N 1760 910 1760 960 {lab=NB}
N 1820 600 1820 910 {lab=NB}
N 1820 910 2160 910 {lab=NB}
N 2160 910 2160 960 {lab=NB}
N 20 910 -40 910 {lab=IB}
N -40 910 -40 960 {lab=IB}
N -40 960 -360 960 {lab=IB}
N 20 910 960 910 {lab=IB}
N 960 910 960 960 {lab=IB}
N 2020 1830 2020 1450 {lab=RDYD}
N 1160 2300 1160 2420 {lab=DC}
N 1160 2420 1160 2540 {lab=DC}
N 1160 2840 1160 2720 {lab=DC}
N 1160 2540 1160 2720 {lab=DC}
N 20 2350 20 2700 {lab=DC}
N 20 2700 360 2700 {lab=DC}
N 360 2700 360 2840 {lab=DC}
N 360 2840 1160 2840 {lab=DC}
N 2620 600 2620 700 {lab=DH}
N 1420 1830 1420 1450 {lab=PG}
N 2620 800 2620 910 {lab=OUTA}
N 2220 600 2220 910 {lab=OUTA}
N 2620 910 2960 910 {lab=OUTA}
N 2960 910 2960 960 {lab=OUTA}
N 2220 910 2620 910 {lab=OUTA}
N 1380 600 1440 600 {lab=DB}
N 1440 600 1440 550 {lab=DB}
N 1380 750 1380 600 {lab=DB}
N 1440 550 1760 550 {lab=DB}
N 3020 910 3020 600 {lab=CMPB}
N 3020 600 3420 600 {lab=CMPB}
N 3420 600 3420 960 {lab=CMPB}
N 3420 960 3760 960 {lab=CMPB}
N 4220 910 4220 600 {lab=RDYN}
N 1960 1880 1960 1400 {lab=RDYN}
N 620 600 560 600 {lab=DA}
N 560 600 560 550 {lab=DA}
N 620 750 620 600 {lab=DA}
N 3820 910 3820 600 {lab=CMP}
N 4160 960 4160 550 {lab=RDY}
N 420 2650 440 2650 {lab=GND}
N 440 2650 440 2700 {lab=GND}
N 440 2700 440 2750 {lab=GND}
N 440 2750 420 2750 {lab=GND}
C {lab_pin.sym} 3820 910 0 1 {name=lw1 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 760 1600 0 0 {name=lw2 sig_type=std_logic lab=CMP}
C {lab_pin.sym} -40 1400 0 0 {name=lw3 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 3020 910 0 1 {name=lw5 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 620 750 0 1 {name=lw7 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2160 550 0 0 {name=lw8 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2560 550 0 0 {name=lw9 sig_type=std_logic lab=DA}
C {lab_pin.sym} 3760 550 0 0 {name=lw10 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1380 750 0 1 {name=lw12 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2960 550 0 0 {name=lw13 sig_type=std_logic lab=DB}
C {lab_pin.sym} -420 910 0 1 {name=lw15 sig_type=std_logic lab=DC}
C {lab_pin.sym} 20 2350 0 1 {name=lw16 sig_type=std_logic lab=DC}
C {lab_pin.sym} 2620 600 0 1 {name=lw18 sig_type=std_logic lab=DH}
C {lab_pin.sym} 760 1880 0 0 {name=lw20 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 2020 2790 0 1 {name=lw21 sig_type=std_logic lab=DLY}
C {lab_pin.sym} -500 1100 0 0 {name=lw23 sig_type=std_logic lab=GND}
C {lab_pin.sym} -500 2000 0 0 {name=lw24 sig_type=std_logic lab=GND}
C {lab_pin.sym} -500 3000 0 0 {name=lw25 sig_type=std_logic lab=GND}
C {lab_pin.sym} 640 800 0 1 {name=lw26 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1360 800 0 0 {name=lw27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2640 750 0 1 {name=lw28 sig_type=std_logic lab=GND}
C {lab_pin.sym} 420 2650 0 1 {name=lw29 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1580 2590 0 1 {name=lw30 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 910 0 1 {name=lw32 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1440 800 0 1 {name=lw34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 560 800 0 0 {name=lw36 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1820 600 0 1 {name=lw38 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2220 600 0 1 {name=lw40 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 2560 750 0 0 {name=lw42 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1420 1830 0 1 {name=lw43 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 1550 0 1 {name=lw45 sig_type=std_logic lab=PGB}
C {lab_pin.sym} 20 1450 0 1 {name=lw46 sig_type=std_logic lab=PGB}
C {lab_pin.sym} 4160 960 0 0 {name=lw48 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 3360 550 0 0 {name=lw49 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 760 1740 0 0 {name=lw50 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 360 1400 0 0 {name=lw51 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 2020 1830 0 1 {name=lw53 sig_type=std_logic lab=RDYD}
C {lab_pin.sym} -40 2300 0 0 {name=lw54 sig_type=std_logic lab=RDYD}
C {lab_pin.sym} 4220 910 0 1 {name=lw56 sig_type=std_logic lab=RDYN}
C {lab_pin.sym} 2560 960 0 0 {name=lw57 sig_type=std_logic lab=RDYN}
C {lab_pin.sym} 1960 1880 0 0 {name=lw58 sig_type=std_logic lab=RDYN}
C {lab_pin.sym} 1960 2840 0 0 {name=lw59 sig_type=std_logic lab=RDYN}
C {lab_pin.sym} 1220 2350 0 1 {name=lw61 sig_type=std_logic lab=SW}
C {lab_pin.sym} 1220 2470 0 1 {name=lw63 sig_type=std_logic lab=SX}
C {lab_pin.sym} 1580 2490 0 1 {name=lw64 sig_type=std_logic lab=SX}
C {lab_pin.sym} 1220 2790 0 1 {name=lw66 sig_type=std_logic lab=SY}
C {lab_pin.sym} 1580 2890 0 1 {name=lw67 sig_type=std_logic lab=SY}
C {lab_pin.sym} 1020 910 0 1 {name=lw69 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -500 400 0 0 {name=lw71 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -500 1300 0 0 {name=lw72 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -500 2200 0 0 {name=lw73 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1560 2540 0 0 {name=lw74 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1580 2790 0 1 {name=lw75 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 200 1600 0 1 {name=lw77 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 820 1650 0 1 {name=lw78 sig_type=std_logic lab=X1}
C {lab_pin.sym} 820 1790 0 1 {name=lw80 sig_type=std_logic lab=X2}
N 820 770 820 750 {lab=DA}
N 620 750 820 750 {lab=DA}
N 780 800 760 800 {lab=INP}
N 820 830 820 850 {lab=TAIL}
N 820 800 840 800 {lab=GND}
N 1180 770 1180 750 {lab=DB}
N 1180 750 1380 750 {lab=DB}
N 1220 800 1240 800 {lab=INN}
N 1180 830 1180 850 {lab=TAIL}
N 1180 800 1160 800 {lab=GND}
C {lab_pin.sym} 760 800 0 0 {name=lw82 sig_type=std_logic lab=INP}
C {lab_pin.sym} 840 800 0 1 {name=lw83 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1240 800 0 1 {name=lw84 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1160 800 0 0 {name=lw85 sig_type=std_logic lab=GND}
