v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
ldo_div  18 MOhm feedback and power-good divider
======================================================================} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VOUT}
C {opin.sym} -400 -160 0 0 {name=p2 lab=FB}
C {opin.sym} -400 -120 0 0 {name=p3 lab=PGS}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R1 W=0.35 L=271 model=res_xhigh_po spiceprefix=X mult=1}
T {18 MOhm in all: 50 nA at 0.9 V} 60 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=GND}
T {unit 2 MOhm (0.35 x 271)} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 150 0 0 0 {name=R2 W=0.35 L=271 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -30 0 0 {name=l4 sig_type=std_logic lab=N1}
C {lab_pin.sym} 150 30 0 0 {name=l5 sig_type=std_logic lab=N2}
C {lab_pin.sym} 130 0 0 0 {name=l6 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 300 0 0 0 {name=R3 W=0.35 L=271 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l7 sig_type=std_logic lab=N2}
C {lab_pin.sym} 300 30 0 0 {name=l8 sig_type=std_logic lab=N3}
C {lab_pin.sym} 280 0 0 0 {name=l9 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 450 0 0 0 {name=R4 W=0.35 L=187.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 -30 0 0 {name=l10 sig_type=std_logic lab=N3}
C {lab_pin.sym} 450 30 0 0 {name=l11 sig_type=std_logic lab=PGS}
C {lab_pin.sym} 430 0 0 0 {name=l12 sig_type=std_logic lab=GND}
T {Rb: 1.387 MOhm (L in proportion)} 510 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 0 0 0 {name=R5 W=0.35 L=93.7 model=res_xhigh_po spiceprefix=X mult=1}
T {PGS = 0.5/0.848 VOUT: PG rises near 0.853 V, 3 sigma above 0.81 V at every corner (C5, D4; 0.5/0.84 left 0.806 V at ff_hot)} 660 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=PGS}
C {lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=FB}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=GND}
T {Ra: 0.691 MOhm, PGS - FB} 660 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 750 0 0 0 {name=R6 W=0.35 L=271 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 -30 0 0 {name=l16 sig_type=std_logic lab=FB}
C {lab_pin.sym} 750 30 0 0 {name=l17 sig_type=std_logic lab=N5}
C {lab_pin.sym} 730 0 0 0 {name=l18 sig_type=std_logic lab=GND}
T {unit; FB - GND: 4 units + R10 = 9.922 MOhm} 810 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 900 0 0 0 {name=R7 W=0.35 L=271 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l19 sig_type=std_logic lab=N5}
C {lab_pin.sym} 900 30 0 0 {name=l20 sig_type=std_logic lab=N6}
C {lab_pin.sym} 880 0 0 0 {name=l21 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1050 0 0 0 {name=R8 W=0.35 L=271 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 -30 0 0 {name=l22 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1050 30 0 0 {name=l23 sig_type=std_logic lab=N7}
C {lab_pin.sym} 1030 0 0 0 {name=l24 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 0 0 0 {name=R9 W=0.35 L=271 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l25 sig_type=std_logic lab=N7}
C {lab_pin.sym} 1200 30 0 0 {name=l26 sig_type=std_logic lab=N8}
C {lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 1350 0 0 0 {name=R10 W=0.35 L=260.4 model=res_xhigh_po spiceprefix=X mult=1}
T {R10: 1.922 MOhm; FB = 0.5512 VOUT: 0.9 V at tt with ldo_ea's offset (-3.9 mV at FB)} 1410 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 -30 0 0 {name=l28 sig_type=std_logic lab=N8}
C {lab_pin.sym} 1350 30 0 0 {name=l29 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1330 0 0 0 {name=l30 sig_type=std_logic lab=GND}
C {capa.sym} -400 300 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -400 270 0 0 {name=l31 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -400 330 0 0 {name=l32 sig_type=std_logic lab=GND}
C {capa.sym} -320 300 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -320 270 0 0 {name=l33 sig_type=std_logic lab=FB}
C {lab_pin.sym} -320 330 0 0 {name=l34 sig_type=std_logic lab=GND}
C {capa.sym} -240 300 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -240 270 0 0 {name=l35 sig_type=std_logic lab=PGS}
C {lab_pin.sym} -240 330 0 0 {name=l36 sig_type=std_logic lab=GND}
C {capa.sym} -160 300 0 0 {name=Cw4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -160 270 0 0 {name=l37 sig_type=std_logic lab=N1}
C {lab_pin.sym} -160 330 0 0 {name=l38 sig_type=std_logic lab=GND}
C {capa.sym} -80 300 0 0 {name=Cw5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -80 270 0 0 {name=l39 sig_type=std_logic lab=N2}
C {lab_pin.sym} -80 330 0 0 {name=l40 sig_type=std_logic lab=GND}
C {capa.sym} 0 300 0 0 {name=Cw6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 270 0 0 {name=l41 sig_type=std_logic lab=N3}
C {lab_pin.sym} 0 330 0 0 {name=l42 sig_type=std_logic lab=GND}
C {capa.sym} 80 300 0 0 {name=Cw7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 80 270 0 0 {name=l43 sig_type=std_logic lab=N5}
C {lab_pin.sym} 80 330 0 0 {name=l44 sig_type=std_logic lab=GND}
C {capa.sym} 160 300 0 0 {name=Cw8
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 160 270 0 0 {name=l45 sig_type=std_logic lab=N6}
C {lab_pin.sym} 160 330 0 0 {name=l46 sig_type=std_logic lab=GND}
C {capa.sym} 240 300 0 0 {name=Cw9
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 240 270 0 0 {name=l47 sig_type=std_logic lab=N7}
C {lab_pin.sym} 240 330 0 0 {name=l48 sig_type=std_logic lab=GND}
C {capa.sym} 320 300 0 0 {name=Cw10
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 320 270 0 0 {name=l49 sig_type=std_logic lab=N8}
C {lab_pin.sym} 320 330 0 0 {name=l50 sig_type=std_logic lab=GND}
T {wire load estimate (each Cw)} -400 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 200 0 0 {name=CFF model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 170 0 0 {name=l_cff_t sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 750 230 0 0 {name=l_cff_b sig_type=std_logic lab=FB}
T {CFF 2.9 pF, VOUT to FB: FB no longer lags VOUT by about 10 us, and a released short peaks at 0.968 V, not 1.154 V, at sf, 27 C (D3)
C(FB) about 1.6 pF at 1 kHz, nearly all of it M2's gate (Cgg 2.75 pF, its source following through RS2, tt): CFF x 8.08 MOhm
is 1.5 times C(FB) x 9.92 MOhm, so FB leads VOUT on fast edges and the EA acts before the limit carries VOUT on} 810 160 0 0 0.2 0.2 {}
