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
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MB L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l1 sig_type=std_logic lab=IBM}
C {lab_pin.sym} -20 600 0 0 {name=l2 sig_type=std_logic lab=IBM}
C {lab_pin.sym} 20 630 0 1 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 600 0 1 {name=l4 sig_type=std_logic lab=GND}
T {IB diode (lower), 10 nA: long L for matching to the tail; V(IBM) 0.38-0.49 V} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MT1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l5 sig_type=std_logic lab=TD}
C {lab_pin.sym} 380 600 0 0 {name=l6 sig_type=std_logic lab=IBM}
C {lab_pin.sym} 420 630 0 1 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 420 600 0 1 {name=l8 sig_type=std_logic lab=GND}
T {tail unit, 1 of 4 (4:1 from IBM: 40 nA)} 460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MT2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l9 sig_type=std_logic lab=TD}
C {lab_pin.sym} 680 600 0 0 {name=l10 sig_type=std_logic lab=IBM}
C {lab_pin.sym} 720 630 0 1 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 720 600 0 1 {name=l12 sig_type=std_logic lab=GND}
T {tail unit} 760 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MT3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l13 sig_type=std_logic lab=TD}
C {lab_pin.sym} 980 600 0 0 {name=l14 sig_type=std_logic lab=IBM}
C {lab_pin.sym} 1020 630 0 1 {name=l15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1020 600 0 1 {name=l16 sig_type=std_logic lab=GND}
T {tail unit} 1060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MT4 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l17 sig_type=std_logic lab=TD}
C {lab_pin.sym} 1280 600 0 0 {name=l18 sig_type=std_logic lab=IBM}
C {lab_pin.sym} 1320 630 0 1 {name=l19 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1320 600 0 1 {name=l20 sig_type=std_logic lab=GND}
T {tail unit} 1360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MS L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l21 sig_type=std_logic lab=TS}
C {lab_pin.sym} 380 400 0 0 {name=l22 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 420 430 0 1 {name=l23 sig_type=std_logic lab=TD}
C {lab_pin.sym} 420 400 0 1 {name=l24 sig_type=std_logic lab=GND}
T {ENI switch in the drain (a few mV, tail mirror unshifted). On with the reference, not with RDY:
M1's channel charge is then drawn while VREF still rises, not from a settled VREF at RDY} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 200 0 0 {name=RS1 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l25 sig_type=std_logic lab=S1}
C {lab_pin.sym} 300 230 0 0 {name=l26 sig_type=std_logic lab=TS}
C {lab_pin.sym} 280 200 0 0 {name=l27 sig_type=std_logic lab=GND}
T {Rs 3.7 MOhm (W 0.35, L 500): 1 + gm Rs = 3.2, Gm = gm/(1 + gm Rs) 0.15-0.18 uS over corners (R5); drop 74 mV} 360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 700 200 0 0 {name=RS2 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 170 0 0 {name=l28 sig_type=std_logic lab=S2}
C {lab_pin.sym} 700 230 0 0 {name=l29 sig_type=std_logic lab=TS}
C {lab_pin.sym} 680 200 0 0 {name=l30 sig_type=std_logic lab=GND}
T {Rs, matched to XRS1} 760 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 0 0 0 {name=M1 L=6 W=160 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l31 sig_type=std_logic lab=CX}
C {lab_pin.sym} 260 0 0 0 {name=l32 sig_type=std_logic lab=REF}
C {lab_pin.sym} 300 30 0 1 {name=l33 sig_type=std_logic lab=S1}
C {lab_pin.sym} 300 0 0 1 {name=l34 sig_type=std_logic lab=GND}
T {REF input 160/6, 960 um2 for mismatch; W/L 27: low VGS, tail headroom at ss_cold; L 6 for gain} 340 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 0 0 0 {name=M2 L=6 W=160 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l35 sig_type=std_logic lab=XD}
C {lab_pin.sym} 660 0 0 0 {name=l36 sig_type=std_logic lab=FB}
C {lab_pin.sym} 700 30 0 1 {name=l37 sig_type=std_logic lab=S2}
C {lab_pin.sym} 700 0 0 1 {name=l38 sig_type=std_logic lab=GND}
T {FB input, matched to XM1 (own instance); feeds the mirror diode: FB up raises GATE} 740 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -250 0 0 {name=MP1 L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -220 0 1 {name=l39 sig_type=std_logic lab=DM}
C {lab_pin.sym} 660 -250 0 0 {name=l40 sig_type=std_logic lab=DM}
C {lab_pin.sym} 700 -280 0 1 {name=l41 sig_type=std_logic lab=P1S}
C {lab_pin.sym} 700 -250 0 1 {name=l42 sig_type=std_logic lab=VIN}
T {mirror diode 16/4; lvt: GATE still driven up at VIN near 1 V (a standard-Vt load starved below 1.2 V: VOUT followed a slow VIN ramp, R8)} 740 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -250 0 0 {name=MP2 L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -220 0 1 {name=l43 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 260 -250 0 0 {name=l44 sig_type=std_logic lab=DM}
C {lab_pin.sym} 300 -280 0 1 {name=l45 sig_type=std_logic lab=P2S}
C {lab_pin.sym} 300 -250 0 1 {name=l46 sig_type=std_logic lab=VIN}
T {mirror output to GATE, matched to XMP1} 340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 700 -450 0 0 {name=RL1 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -480 0 0 {name=l47 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 700 -420 0 0 {name=l48 sig_type=std_logic lab=P1S}
C {lab_pin.sym} 680 -450 0 0 {name=l49 sig_type=std_logic lab=GND}
T {load degeneration 3.7 MOhm: load mismatch at the input about x1, not x3} 760 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 -450 0 0 {name=RL2 W=0.35 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -480 0 0 {name=l50 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 300 -420 0 0 {name=l51 sig_type=std_logic lab=P2S}
C {lab_pin.sym} 280 -450 0 0 {name=l52 sig_type=std_logic lab=GND}
T {matched to XRL1} 360 -490 0 0 0.2 0.2 {}
C {capa.sym} -400 900 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -400 870 0 0 {name=l53 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -400 930 0 0 {name=l54 sig_type=std_logic lab=GND}
C {capa.sym} -320 900 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -320 870 0 0 {name=l55 sig_type=std_logic lab=RDY}
C {lab_pin.sym} -320 930 0 0 {name=l56 sig_type=std_logic lab=GND}
C {capa.sym} -240 900 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -240 870 0 0 {name=l57 sig_type=std_logic lab=IB}
C {lab_pin.sym} -240 930 0 0 {name=l58 sig_type=std_logic lab=GND}
C {capa.sym} -160 900 0 0 {name=Cw4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -160 870 0 0 {name=l59 sig_type=std_logic lab=REF}
C {lab_pin.sym} -160 930 0 0 {name=l60 sig_type=std_logic lab=GND}
C {capa.sym} -80 900 0 0 {name=Cw5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -80 870 0 0 {name=l61 sig_type=std_logic lab=FB}
C {lab_pin.sym} -80 930 0 0 {name=l62 sig_type=std_logic lab=GND}
C {capa.sym} 0 900 0 0 {name=Cw6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 870 0 0 {name=l63 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 0 930 0 0 {name=l64 sig_type=std_logic lab=GND}
C {capa.sym} 80 900 0 0 {name=Cw7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 80 870 0 0 {name=l65 sig_type=std_logic lab=TD}
C {lab_pin.sym} 80 930 0 0 {name=l66 sig_type=std_logic lab=GND}
C {capa.sym} 160 900 0 0 {name=Cw8
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 160 870 0 0 {name=l67 sig_type=std_logic lab=TS}
C {lab_pin.sym} 160 930 0 0 {name=l68 sig_type=std_logic lab=GND}
C {capa.sym} 240 900 0 0 {name=Cw9
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 240 870 0 0 {name=l69 sig_type=std_logic lab=S1}
C {lab_pin.sym} 240 930 0 0 {name=l70 sig_type=std_logic lab=GND}
C {capa.sym} 320 900 0 0 {name=Cw10
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 320 870 0 0 {name=l71 sig_type=std_logic lab=S2}
C {lab_pin.sym} 320 930 0 0 {name=l72 sig_type=std_logic lab=GND}
C {capa.sym} 400 900 0 0 {name=Cw11
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 870 0 0 {name=l73 sig_type=std_logic lab=DM}
C {lab_pin.sym} 400 930 0 0 {name=l74 sig_type=std_logic lab=GND}
C {capa.sym} 480 900 0 0 {name=Cw12
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 480 870 0 0 {name=l75 sig_type=std_logic lab=P1S}
C {lab_pin.sym} 480 930 0 0 {name=l76 sig_type=std_logic lab=GND}
C {capa.sym} 560 900 0 0 {name=Cw13
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 560 870 0 0 {name=l77 sig_type=std_logic lab=P2S}
C {lab_pin.sym} 560 930 0 0 {name=l78 sig_type=std_logic lab=GND}
C {capa.sym} 1040 900 0 0 {name=Cw25
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1040 870 0 0 {name=l_Cw25_a sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1040 930 0 0 {name=l_Cw25_b sig_type=std_logic lab=GND}
T {wire load estimate (each Cw)} -400 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 450 0 0 {name=MB2 L=2 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l_MB2_d sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 450 0 0 {name=l_MB2_g sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 480 0 1 {name=l_MB2_s sig_type=std_logic lab=IBM}
C {lab_pin.sym} 20 450 0 1 {name=l_MB2_b sig_type=std_logic lab=GND}
T {IB diode (upper), cascode bias: W/L 1.5x MC1 at half its current, CX about 40 mV below V(IBM)} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -120 0 0 {name=MC1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -150 0 1 {name=l_MC1_d sig_type=std_logic lab=GATE}
C {lab_pin.sym} 260 -120 0 0 {name=l_MC1_g sig_type=std_logic lab=IB}
C {lab_pin.sym} 300 -90 0 1 {name=l_MC1_s sig_type=std_logic lab=CX}
C {lab_pin.sym} 300 -120 0 1 {name=l_MC1_b sig_type=std_logic lab=GND}
T {cascode of the GATE side, 20 nA: M1 at VDS >= 0.15 V, GATE down to CX + 0.1 V (0.55 V at ss_cold)
Cc returns to CX: GATE carries no Miller charge, follows VIN} 340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -120 0 0 {name=MC2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -150 0 1 {name=l_MC2_d sig_type=std_logic lab=DM}
C {lab_pin.sym} 660 -120 0 0 {name=l_MC2_g sig_type=std_logic lab=IB}
C {lab_pin.sym} 700 -90 0 1 {name=l_MC2_s sig_type=std_logic lab=XD}
C {lab_pin.sym} 700 -120 0 1 {name=l_MC2_b sig_type=std_logic lab=GND}
T {cascode of the FB side, matched to XMC1: both pair drains at the same VDS (no systematic offset)} 740 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -250 0 0 {name=MSN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {---- current limit: MSN senses the pass current, MPU lifts GATE ----} 1000 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -280 0 1 {name=l_MSN_s sig_type=std_logic lab=VIN}
C {lab_pin.sym} 980 -250 0 0 {name=l_MSN_g sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1020 -220 0 1 {name=l_MSN_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 1020 -250 0 1 {name=l_MSN_b sig_type=std_logic lab=VIN}
T {sense: 1/1000 of the pass (W/L 0.42 against 400)} 1060 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MT5 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l_MT5_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 980 0 0 0 {name=l_MT5_g sig_type=std_logic lab=IBM}
C {lab_pin.sym} 1020 30 0 1 {name=l_MT5_s sig_type=std_logic lab=GND}
C {lab_pin.sym} 1020 0 0 1 {name=l_MT5_b sig_type=std_logic lab=GND}
T {limit threshold, 10 nA (a tail unit): below it Y near GND, the limit draws nothing} 1060 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MYD L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l_MYD_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 1280 0 0 0 {name=l_MYD_g sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 30 0 1 {name=l_MYD_s sig_type=std_logic lab=GND}
C {lab_pin.sym} 1320 0 0 1 {name=l_MYD_b sig_type=std_logic lab=GND}
T {excess of the sensed current over 10 nA} 1360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MY L=2 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l_MY_d sig_type=std_logic lab=Z}
C {lab_pin.sym} 1580 0 0 0 {name=l_MY_g sig_type=std_logic lab=Y}
C {lab_pin.sym} 1620 30 0 1 {name=l_MY_s sig_type=std_logic lab=GND}
C {lab_pin.sym} 1620 0 0 1 {name=l_MY_b sig_type=std_logic lab=GND}
T {copy of the excess, x2} 1660 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -250 0 0 {name=MPD L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 1 {name=l_MPD_s sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1280 -250 0 0 {name=l_MPD_g sig_type=std_logic lab=Z}
C {lab_pin.sym} 1320 -220 0 1 {name=l_MPD_d sig_type=std_logic lab=Z}
C {lab_pin.sym} 1320 -250 0 1 {name=l_MPD_b sig_type=std_logic lab=VIN}
T {turn-around diode} 1360 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=MPU L=2 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 1 {name=l_MPU_s sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1580 -250 0 0 {name=l_MPU_g sig_type=std_logic lab=Z}
C {lab_pin.sym} 1620 -220 0 1 {name=l_MPU_d sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1620 -250 0 1 {name=l_MPU_b sig_type=std_logic lab=VIN}
T {lifts GATE, x2: the whole tail (40 nA) at 20 nA sensed, pass current stops near 20 uA} 1660 -290 0 0 0.2 0.2 {}
C {capa.sym} 640 900 0 0 {name=Cw20
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 640 870 0 0 {name=l_Cw20_p sig_type=std_logic lab=IBM}
C {lab_pin.sym} 640 930 0 0 {name=l_Cw20_n sig_type=std_logic lab=GND}
C {capa.sym} 720 900 0 0 {name=Cw21
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 720 870 0 0 {name=l_Cw21_p sig_type=std_logic lab=CX}
C {lab_pin.sym} 720 930 0 0 {name=l_Cw21_n sig_type=std_logic lab=GND}
C {capa.sym} 800 900 0 0 {name=Cw22
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 870 0 0 {name=l_Cw22_p sig_type=std_logic lab=XD}
C {lab_pin.sym} 800 930 0 0 {name=l_Cw22_n sig_type=std_logic lab=GND}
C {capa.sym} 880 900 0 0 {name=Cw23
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 880 870 0 0 {name=l_Cw23_p sig_type=std_logic lab=Y}
C {lab_pin.sym} 880 930 0 0 {name=l_Cw23_n sig_type=std_logic lab=GND}
C {capa.sym} 960 900 0 0 {name=Cw24
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 960 870 0 0 {name=l_Cw24_p sig_type=std_logic lab=Z}
C {lab_pin.sym} 960 930 0 0 {name=l_Cw24_n sig_type=std_logic lab=GND}
T {---- CX catch: the surplus out of CX above R only (failures note 42-47) ----
a fast VOUT rise (released short, start from 0 V) drives CX up through Cc: without the catch MC1 cuts off, GATE undriven} -400 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1250 0 0 {name=MCR L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l_MCR_d sig_type=std_logic lab=VIN}
C {lab_pin.sym} -20 1250 0 0 {name=l_MCR_g sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 1280 0 1 {name=l_MCR_s sig_type=std_logic lab=R}
C {lab_pin.sym} 20 1250 0 1 {name=l_MCR_b sig_type=std_logic lab=GND}
T {replica of MC1 at 2 nA: R = the CX level at which MC1 is nearly cut off (about 60-80 mV above CX in regulation)} 60 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1250 0 0 {name=MTR L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1220 0 1 {name=l_MTR_d sig_type=std_logic lab=R}
C {lab_pin.sym} 380 1250 0 0 {name=l_MTR_g sig_type=std_logic lab=IBM}
C {lab_pin.sym} 420 1280 0 1 {name=l_MTR_s sig_type=std_logic lab=GND}
C {lab_pin.sym} 420 1250 0 1 {name=l_MTR_b sig_type=std_logic lab=GND}
T {2 nA (1/5 of IBM, 0.42/4 against 2/4)} 460 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1250 0 0 {name=MA L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1220 0 1 {name=l_MA_d sig_type=std_logic lab=PA}
C {lab_pin.sym} 780 1250 0 0 {name=l_MA_g sig_type=std_logic lab=CX}
C {lab_pin.sym} 820 1280 0 1 {name=l_MA_s sig_type=std_logic lab=QT}
C {lab_pin.sym} 820 1250 0 1 {name=l_MA_b sig_type=std_logic lab=GND}
T {catch pair, CX side: CX at its gate, no current from it; lvt: QT clear of GND for the tail (0.13-0.16 V at tt, pg_ramp)
2/2: MCR sets the threshold, not this pair's offset} 860 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1250 0 0 {name=MBB L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l_MBB_d sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1180 1250 0 0 {name=l_MBB_g sig_type=std_logic lab=R}
C {lab_pin.sym} 1220 1280 0 1 {name=l_MBB_s sig_type=std_logic lab=QT}
C {lab_pin.sym} 1220 1250 0 1 {name=l_MBB_b sig_type=std_logic lab=GND}
T {catch pair, R side, matched to XMA; its current goes to VIN} 1260 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1250 0 0 {name=MTT L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1220 0 1 {name=l_MTT_d sig_type=std_logic lab=QD}
C {lab_pin.sym} 1580 1250 0 0 {name=l_MTT_g sig_type=std_logic lab=IBM}
C {lab_pin.sym} 1620 1280 0 1 {name=l_MTT_s sig_type=std_logic lab=GND}
C {lab_pin.sym} 1620 1250 0 1 {name=l_MTT_b sig_type=std_logic lab=GND}
T {catch tail, 10 nA (a tail unit); through MSC and MHS} 1660 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1550 0 0 {name=MPA L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1520 0 1 {name=l_MPA_s sig_type=std_logic lab=VIN}
C {lab_pin.sym} -20 1550 0 0 {name=l_MPA_g sig_type=std_logic lab=PA}
C {lab_pin.sym} 20 1580 0 1 {name=l_MPA_d sig_type=std_logic lab=PA}
C {lab_pin.sym} 20 1550 0 1 {name=l_MPA_b sig_type=std_logic lab=VIN}
T {CX-side current, about 1 nA in regulation (CX 80 mV below R); 0.42/1: small gates, PA and P fast at nA
(P 0 -> 0.45 V in about 1 us when RDY rose, pg_ramp at tt)} 60 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1550 0 0 {name=MPK L=1 W=0.42 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1520 0 1 {name=l_MPK_s sig_type=std_logic lab=VIN}
C {lab_pin.sym} 380 1550 0 0 {name=l_MPK_g sig_type=std_logic lab=PA}
C {lab_pin.sym} 420 1580 0 1 {name=l_MPK_d sig_type=std_logic lab=P}
C {lab_pin.sym} 420 1550 0 1 {name=l_MPK_b sig_type=std_logic lab=VIN}
T {x5 copy into P (five 0.42/1, as MPA)} 460 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1550 0 0 {name=MTS L=4 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1520 0 1 {name=l_MTS_d sig_type=std_logic lab=P}
C {lab_pin.sym} 780 1550 0 0 {name=l_MTS_g sig_type=std_logic lab=IBM}
C {lab_pin.sym} 820 1580 0 1 {name=l_MTS_s sig_type=std_logic lab=GND}
C {lab_pin.sym} 820 1550 0 1 {name=l_MTS_b sig_type=std_logic lab=GND}
T {threshold: 25 nA (half the tail x 5); P stays at GND until CX passes R} 860 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1550 0 0 {name=MNX L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1520 0 1 {name=l_MNX_d sig_type=std_logic lab=P}
C {lab_pin.sym} 1180 1550 0 0 {name=l_MNX_g sig_type=std_logic lab=P}
C {lab_pin.sym} 1220 1580 0 1 {name=l_MNX_s sig_type=std_logic lab=GND}
C {lab_pin.sym} 1220 1550 0 1 {name=l_MNX_b sig_type=std_logic lab=GND}
T {excess over the threshold; 0.42/1, the unit that MCL copies x40} 1260 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1550 0 0 {name=MCL L=1 W=0.42 nf=1 mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1520 0 1 {name=l_MCL_d sig_type=std_logic lab=CX}
C {lab_pin.sym} 1580 1550 0 0 {name=l_MCL_g sig_type=std_logic lab=P}
C {lab_pin.sym} 1620 1580 0 1 {name=l_MCL_s sig_type=std_logic lab=GND}
C {lab_pin.sym} 1620 1550 0 1 {name=l_MCL_b sig_type=std_logic lab=GND}
T {x40: up to 1 uA out of CX, the charge that Cc brings when VOUT rises fast; off (pA) in regulation} 1660 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1550 0 0 {name=MSC L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1520 0 1 {name=l_MSC_d sig_type=std_logic lab=QT}
C {lab_pin.sym} 1980 1550 0 0 {name=l_MSC_g sig_type=std_logic lab=RDY}
C {lab_pin.sym} 2020 1580 0 1 {name=l_MSC_s sig_type=std_logic lab=QE}
C {lab_pin.sym} 2020 1550 0 1 {name=l_MSC_b sig_type=std_logic lab=GND}
T {RDY switch of the catch, as MS; RDY low: catch off, else it pulls GATE down through MC1
against the RDY clamp while CX floats up (pass on, VOUT = VIN at low VIN)} 2060 1510 0 0 0.2 0.2 {}
T {---- catch hold: the catch runs for about 1 ms after RDY rises and after the current limit acts (D8) ----
its tail is off in regulation; a start from 0 V, a brown-out and a released short are covered} -400 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1850 0 0 {name=MHU L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1820 0 1 {name=l_MHU_s sig_type=std_logic lab=VIN}
C {lab_pin.sym} -20 1850 0 0 {name=l_MHU_g sig_type=std_logic lab=Z}
C {lab_pin.sym} 20 1880 0 1 {name=l_MHU_d sig_type=std_logic lab=H}
C {lab_pin.sym} 20 1850 0 1 {name=l_MHU_b sig_type=std_logic lab=VIN}
T {copy of the limit's excess (as MPD): H charged within about 20 us once the limit acts} 60 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1850 0 0 {name=MHD L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1820 0 1 {name=l_MHD_d sig_type=std_logic lab=H}
C {lab_pin.sym} 380 1850 0 0 {name=l_MHD_g sig_type=std_logic lab=IBM}
C {lab_pin.sym} 420 1880 0 1 {name=l_MHD_s sig_type=std_logic lab=GND}
C {lab_pin.sym} 420 1850 0 1 {name=l_MHD_b sig_type=std_logic lab=GND}
T {about 1 nA: H back below MHS's threshold about 1 ms after the limit lets go} 460 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1850 0 0 {name=MHC L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1820 0 1 {name=l_MHC_d sig_type=std_logic lab=GND}
C {lab_pin.sym} 780 1850 0 0 {name=l_MHC_g sig_type=std_logic lab=H}
C {lab_pin.sym} 820 1880 0 1 {name=l_MHC_s sig_type=std_logic lab=GND}
C {lab_pin.sym} 820 1850 0 1 {name=l_MHC_b sig_type=std_logic lab=GND}
T {hold capacitor on H, about 0.85 pF (MOS, in inversion while H is high)} 860 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1850 0 0 {name=MHS L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1820 0 1 {name=l_MHS_d sig_type=std_logic lab=QE}
C {lab_pin.sym} 1180 1850 0 0 {name=l_MHS_g sig_type=std_logic lab=H}
C {lab_pin.sym} 1220 1880 0 1 {name=l_MHS_s sig_type=std_logic lab=QD}
C {lab_pin.sym} 1220 1850 0 1 {name=l_MHS_b sig_type=std_logic lab=GND}
T {catch tail switch: on while H is high, off in regulation (saves the tail and its x5 copy, about 15 nA)} 1260 1810 0 0 0.2 0.2 {}
C {capa.sym} 1200 900 0 0 {name=Cw27
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 870 0 0 {name=l_Cw27_p sig_type=std_logic lab=H}
C {lab_pin.sym} 1200 930 0 0 {name=l_Cw27_n sig_type=std_logic lab=GND}
C {capa.sym} 1280 900 0 0 {name=Cw28
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1280 870 0 0 {name=l_Cw28_p sig_type=std_logic lab=QE}
C {lab_pin.sym} 1280 930 0 0 {name=l_Cw28_n sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1850 0 0 {name=MHR L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1820 0 1 {name=l_MHR_s sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1580 1850 0 0 {name=l_MHR_g sig_type=std_logic lab=RDY}
C {lab_pin.sym} 1620 1880 0 1 {name=l_MHR_d sig_type=std_logic lab=H}
C {lab_pin.sym} 1620 1850 0 1 {name=l_MHR_b sig_type=std_logic lab=VIN}
T {RDY low: H at VIN, so the catch is ready when RDY rises (the limit alone missed the wake-up: VOUT dipped 0.63 -> 0.57 V, tt)} 1660 1810 0 0 0.2 0.2 {}
