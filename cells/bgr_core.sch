v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bgr_core: nanoamp current-mode (Banba) bandgap core, 0.5 V, about 10 nA a branch} 0 -160 0 0 0.35 0.35 {}
C {iopin.sym} -200 -430 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -400 0 0 {name=p2 lab=GND}
C {ipin.sym} -200 -370 0 0 {name=p3 lab=ENI}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=VG}
C {iopin.sym} -200 -310 0 0 {name=p5 lab=VA}
C {iopin.sym} -200 -280 0 0 {name=p6 lab=VB}
C {opin.sym} -200 -250 0 0 {name=p7 lab=VREF}
C {opin.sym} -200 -220 0 0 {name=p8 lab=IB_EA}
C {opin.sym} -200 -190 0 0 {name=p9 lab=IB_PG}
C {opin.sym} -200 -160 0 0 {name=p10 lab=IB_AMP}
C {opin.sym} -200 -130 0 0 {name=p11 lab=IB_DET}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=P1 W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=VA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=S1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {P1: 80 um2, lvt for headroom at ss_cold (R2)} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=P2 W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=VB}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=VG}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=S2}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VIN}
T {P2: as P1, separate instance (own mismatch draw)} 360 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=P3 W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=VG}
C {lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=S3}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VIN}
T {P3: copy into R3 gives VREF} 660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=P4 W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=IB_EA}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=VG}
C {lab_pin.sym} 920 -30 0 1 {name=l15 sig_type=std_logic lab=S4}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VIN}
T {P4: bias copy for ldo_ea (about 10 nA)} 960 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=P5 W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 sig_type=std_logic lab=IB_PG}
C {lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=S5}
C {lab_pin.sym} 20 260 0 1 {name=l20 sig_type=std_logic lab=VIN}
T {P5: bias copy for pg_comp} 60 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 260 0 0 {name=P6 W=4 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l21 sig_type=std_logic lab=IB_AMP}
C {lab_pin.sym} 280 260 0 0 {name=l22 sig_type=std_logic lab=VG}
C {lab_pin.sym} 320 230 0 1 {name=l23 sig_type=std_logic lab=S6}
C {lab_pin.sym} 320 260 0 1 {name=l24 sig_type=std_logic lab=VIN}
T {P6: tail of bgr_amp from the core (R4)} 360 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 260 0 0 {name=P7 W=8 L=20 nf=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l25 sig_type=std_logic lab=IB_DET}
C {lab_pin.sym} 580 260 0 0 {name=l26 sig_type=std_logic lab=VG}
C {lab_pin.sym} 620 230 0 1 {name=l27 sig_type=std_logic lab=S7}
C {lab_pin.sym} 620 260 0 1 {name=l28 sig_type=std_logic lab=VIN}
T {P7: two units, 20 nA into the start-up detector} 660 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 900 260 0 0 {name=RS1 W=0.35 L=2144 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 230 0 0 {name=l29 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 900 290 0 0 {name=l30 sig_type=std_logic lab=S1}
C {lab_pin.sym} 880 260 0 0 {name=l31 sig_type=std_logic lab=GND}
T {RS1: 15.8 MOhm, I*Rs about 0.2 V cuts mirror mismatch fivefold (R3)} 960 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 520 0 0 {name=RS2 W=0.35 L=2144 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 0 0 {name=l32 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 550 0 0 {name=l33 sig_type=std_logic lab=S2}
C {lab_pin.sym} -20 520 0 0 {name=l34 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 300 520 0 0 {name=RS3 W=0.35 L=2144 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 490 0 0 {name=l35 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 300 550 0 0 {name=l36 sig_type=std_logic lab=S3}
C {lab_pin.sym} 280 520 0 0 {name=l37 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 600 520 0 0 {name=RS4 W=0.35 L=2144 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 490 0 0 {name=l38 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 600 550 0 0 {name=l39 sig_type=std_logic lab=S4}
C {lab_pin.sym} 580 520 0 0 {name=l40 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 900 520 0 0 {name=RS5 W=0.35 L=2144 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 490 0 0 {name=l41 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 900 550 0 0 {name=l42 sig_type=std_logic lab=S5}
C {lab_pin.sym} 880 520 0 0 {name=l43 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 0 780 0 0 {name=RS6 W=0.35 L=2144 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l44 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 810 0 0 {name=l45 sig_type=std_logic lab=S6}
C {lab_pin.sym} -20 780 0 0 {name=l46 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 300 780 0 0 {name=RS7 W=0.35 L=1072 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 750 0 0 {name=l47 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 300 810 0 0 {name=l48 sig_type=std_logic lab=S7}
C {lab_pin.sym} 280 780 0 0 {name=l49 sig_type=std_logic lab=GND}
T {RS7: 7.9 MOhm, I*Rs about 0.2 V cuts mirror mismatch fivefold (R3)} 360 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 600 780 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l50 sig_type=std_logic lab=VA}
C {lab_pin.sym} 580 780 0 0 {name=l51 sig_type=std_logic lab=GND}
C {lab_pin.sym} 620 810 0 1 {name=l52 sig_type=std_logic lab=GND}
T {Q1: one unit, centre of the 3x3 array} 660 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 900 780 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l53 sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 880 780 0 0 {name=l54 sig_type=std_logic lab=GND}
C {lab_pin.sym} 920 810 0 1 {name=l55 sig_type=std_logic lab=GND}
T {Q2: eight units around Q1; dVbe = VT ln 8} 960 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1040 0 0 {name=R1 W=0.35 L=1316 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1010 0 0 {name=l56 sig_type=std_logic lab=VB}
C {lab_pin.sym} 0 1070 0 0 {name=l57 sig_type=std_logic lab=VQ2}
C {lab_pin.sym} -20 1040 0 0 {name=l58 sig_type=std_logic lab=GND}
T {R1: 9.7 MOhm, VT ln8 / R1 = 5.5 nA PTAT} 60 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 1040 0 0 {name=R2A W=0.35 L=16790 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1010 0 0 {name=l59 sig_type=std_logic lab=VA}
C {lab_pin.sym} 300 1070 0 0 {name=l60 sig_type=std_logic lab=GND}
C {lab_pin.sym} 280 1040 0 0 {name=l61 sig_type=std_logic lab=GND}
T {R2A: 124 MOhm, Vbe / R2 CTAT; R2/R1 set for a flat VREF with the kit TC restored (R6)} 360 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1040 0 0 {name=R2B W=0.35 L=16790 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1010 0 0 {name=l62 sig_type=std_logic lab=VB}
C {lab_pin.sym} 600 1070 0 0 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 580 1040 0 0 {name=l64 sig_type=std_logic lab=GND}
T {R2B: equal to R2A} 660 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 900 1040 0 0 {name=R3 W=0.35 L=6712 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1010 0 0 {name=l65 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 900 1070 0 0 {name=l66 sig_type=std_logic lab=GND}
C {lab_pin.sym} 880 1040 0 0 {name=l67 sig_type=std_logic lab=GND}
T {R3: 49.5 MOhm, VREF = 0.5 V at the branch current} 960 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=PEN W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l68 sig_type=std_logic lab=VG}
C {lab_pin.sym} -20 1300 0 0 {name=l69 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 20 1270 0 1 {name=l70 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 1300 0 1 {name=l71 sig_type=std_logic lab=VIN}
T {PEN: pulls VG to VIN while ENI is low (off state; PMOS so that it reaches the rail, R9)} 60 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1300 0 0 {name=CVG model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1270 0 0 {name=l72 sig_type=std_logic lab=VG}
C {lab_pin.sym} 300 1330 0 0 {name=l73 sig_type=std_logic lab=VIN}
T {CVG: 5 pF, dominant pole of the bandgap loop (margin 80 deg)} 360 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=CREF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l74 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 600 1330 0 0 {name=l75 sig_type=std_logic lab=GND}
T {CREF: 1.8 pF, holds VREF against kickback from the gates it feeds} 660 1340 0 0 0.15 0.15 {}
C {capa.sym} 900 1300 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 900 1270 0 0 {name=l76 sig_type=std_logic lab=VG}
C {lab_pin.sym} 900 1330 0 0 {name=l77 sig_type=std_logic lab=GND}
T {wire load estimate} 960 1340 0 0 0.15 0.15 {}
C {capa.sym} 0 1560 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 1530 0 0 {name=l78 sig_type=std_logic lab=VA}
C {lab_pin.sym} 0 1590 0 0 {name=l79 sig_type=std_logic lab=GND}
C {capa.sym} 300 1560 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 300 1530 0 0 {name=l80 sig_type=std_logic lab=VB}
C {lab_pin.sym} 300 1590 0 0 {name=l81 sig_type=std_logic lab=GND}
C {capa.sym} 600 1560 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 600 1530 0 0 {name=l82 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 600 1590 0 0 {name=l83 sig_type=std_logic lab=GND}
C {capa.sym} 900 1560 0 0 {name=CW5 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 900 1530 0 0 {name=l84 sig_type=std_logic lab=IB_EA}
C {lab_pin.sym} 900 1590 0 0 {name=l85 sig_type=std_logic lab=GND}
C {capa.sym} 0 1820 0 0 {name=CW6 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 1790 0 0 {name=l86 sig_type=std_logic lab=IB_PG}
C {lab_pin.sym} 0 1850 0 0 {name=l87 sig_type=std_logic lab=GND}
C {capa.sym} 300 1820 0 0 {name=CW7 m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 300 1790 0 0 {name=l88 sig_type=std_logic lab=IB_AMP}
C {lab_pin.sym} 300 1850 0 0 {name=l89 sig_type=std_logic lab=GND}
C {capa.sym} 600 1820 0 0 {name=CW8 m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 600 1790 0 0 {name=l90 sig_type=std_logic lab=IB_DET}
C {lab_pin.sym} 600 1850 0 0 {name=l91 sig_type=std_logic lab=GND}
C {capa.sym} 900 1820 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 900 1790 0 0 {name=l92 sig_type=std_logic lab=VQ2}
C {lab_pin.sym} 900 1850 0 0 {name=l93 sig_type=std_logic lab=GND}
