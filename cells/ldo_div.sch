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
C {sky130_fd_pr/res_xhigh_po.sym} 0 100 0 1 {name=R1 W=0.35 L=271 model=res_xhigh_po spiceprefix=X mult=1}
T {18 MOhm in all: 50 nA at 0.9 V} 60 40 0 0 0.2 0.2 {}
T {unit 2 MOhm (0.35 x 271)} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 220 0 1 {name=R2 W=0.35 L=271 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 0 340 0 1 {name=R3 W=0.35 L=271 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 0 460 0 1 {name=R4 W=0.35 L=187.9 model=res_xhigh_po spiceprefix=X mult=1}
T {Rb: 1.387 MOhm (L in proportion)} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 580 0 1 {name=R5 W=0.35 L=93.7 model=res_xhigh_po spiceprefix=X mult=1}
T {PGS = 0.5/0.848 VOUT: PG rises near 0.853 V, 3 sigma above 0.81 V at every corner (C5, D4; 0.5/0.84 left 0.806 V at ff_hot)} 60 520 0 0 0.2 0.2 {}
T {Ra: 0.691 MOhm, PGS - FB} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 700 0 1 {name=R6 W=0.35 L=271 model=res_xhigh_po spiceprefix=X mult=1}
T {unit; FB - GND: 4 units + R10 = 9.922 MOhm} 60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 820 0 1 {name=R7 W=0.35 L=271 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 0 940 0 1 {name=R8 W=0.35 L=271 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1060 0 1 {name=R9 W=0.35 L=271 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1180 0 1 {name=R10 W=0.35 L=260.4 model=res_xhigh_po spiceprefix=X mult=1}
T {R10: 1.922 MOhm; FB = 0.5512 VOUT: 0.9 V at tt with ldo_ea's offset (-3.9 mV at FB)} 60 1140 0 0 0.2 0.2 {}
C {capa.sym} -840 100 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -440 690 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -520 570 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -760 210 0 0 {name=Cw4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -680 330 0 0 {name=Cw5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -600 450 0 0 {name=Cw6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -360 810 0 0 {name=Cw7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -280 930 0 0 {name=Cw8
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -200 1050 0 0 {name=Cw9
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -120 1170 0 0 {name=Cw10
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate (each Cw)} -900 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CFF model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
T {CFF 2.9 pF, VOUT to FB: FB no longer lags VOUT by about 10 us, and a released short peaks at 0.968 V, not 1.154 V, at sf, 27 C (D3)
C(FB) about 1.6 pF at 1 kHz, nearly all of it M2's gate (Cgg 2.75 pF, its source following through RS2, tt): CFF x 8.08 MOhm
is 1.5 times C(FB) x 9.92 MOhm, so FB leads VOUT on fast edges and the EA acts before the limit carries VOUT on} 1060 160 0 0 0.2 0.2 {}
N 0 70 0 50 {lab=VOUT}
N 0 130 0 150 {lab=N1}
N 20 100 40 100 {lab=GND}
N 0 190 0 170 {lab=N1}
N 0 250 0 270 {lab=N2}
N 20 220 40 220 {lab=GND}
N 0 310 0 290 {lab=N2}
N 0 370 0 390 {lab=N3}
N 20 340 40 340 {lab=GND}
N 0 430 0 410 {lab=N3}
N 0 490 0 510 {lab=PGS}
N 20 460 40 460 {lab=GND}
N 0 550 0 530 {lab=PGS}
N 0 610 0 630 {lab=FB}
N 20 580 40 580 {lab=GND}
N 0 670 0 650 {lab=FB}
N 0 730 0 750 {lab=N5}
N 20 700 40 700 {lab=GND}
N 0 790 0 770 {lab=N5}
N 0 850 0 870 {lab=N6}
N 20 820 40 820 {lab=GND}
N 0 910 0 890 {lab=N6}
N 0 970 0 990 {lab=N7}
N 20 940 40 940 {lab=GND}
N 0 1030 0 1010 {lab=N7}
N 0 1090 0 1110 {lab=N8}
N 20 1060 40 1060 {lab=GND}
N 0 1150 0 1130 {lab=N8}
N 0 1210 0 1230 {lab=GND}
N 20 1180 40 1180 {lab=GND}
N -840 70 -840 50 {lab=VOUT}
N -840 130 -840 150 {lab=GND}
N -440 660 -440 640 {lab=FB}
N -440 720 -440 740 {lab=GND}
N -520 540 -520 520 {lab=PGS}
N -520 600 -520 620 {lab=GND}
N -760 180 -760 160 {lab=N1}
N -760 240 -760 260 {lab=GND}
N -680 300 -680 280 {lab=N2}
N -680 360 -680 380 {lab=GND}
N -600 420 -600 400 {lab=N3}
N -600 480 -600 500 {lab=GND}
N -360 780 -360 760 {lab=N5}
N -360 840 -360 860 {lab=GND}
N -280 900 -280 880 {lab=N6}
N -280 960 -280 980 {lab=GND}
N -200 1020 -200 1000 {lab=N7}
N -200 1080 -200 1100 {lab=GND}
N -120 1140 -120 1120 {lab=N8}
N -120 1200 -120 1220 {lab=GND}
N 1000 170 1000 150 {lab=VOUT}
N 1000 230 1000 250 {lab=FB}
N -900 1300 100 1300 {lab=GND}
N 0 1230 0 1300 {lab=GND}
N -120 1220 -120 1300 {lab=GND}
N 40 100 40 220 {lab=GND}
N 40 220 40 340 {lab=GND}
N 40 340 40 460 {lab=GND}
N 40 460 40 580 {lab=GND}
N 40 580 40 700 {lab=GND}
N 40 700 40 820 {lab=GND}
N 40 820 40 940 {lab=GND}
N 40 940 40 1060 {lab=GND}
N 40 1060 40 1180 {lab=GND}
N 40 1180 40 1300 {lab=GND}
N -200 1100 -200 1300 {lab=GND}
N -280 980 -280 1300 {lab=GND}
N -360 860 -360 1300 {lab=GND}
N -440 740 -440 1300 {lab=GND}
N -520 620 -520 1300 {lab=GND}
N -600 500 -600 1300 {lab=GND}
N -680 380 -680 1300 {lab=GND}
N -760 260 -760 1300 {lab=GND}
N -840 150 -840 1300 {lab=GND}
N 0 150 0 170 {lab=N1}
N 0 170 -760 170 {lab=N1}
N 0 270 0 290 {lab=N2}
N 0 290 -680 290 {lab=N2}
N 0 390 0 410 {lab=N3}
N 0 410 -600 410 {lab=N3}
N 0 750 0 770 {lab=N5}
N 0 770 -360 770 {lab=N5}
N 0 870 0 890 {lab=N6}
N 0 890 -280 890 {lab=N6}
N 0 990 0 1010 {lab=N7}
N 0 1010 -200 1010 {lab=N7}
N 0 1110 0 1130 {lab=N8}
N 0 1130 -120 1130 {lab=N8}
N 0 510 0 530 {lab=PGS}
N 0 530 -520 530 {lab=PGS}
N 0 50 -840 50 {lab=VOUT}
N 0 50 1000 50 {lab=VOUT}
N 1000 50 1000 150 {lab=VOUT}
N 0 630 0 650 {lab=FB}
N 0 650 -440 650 {lab=FB}
C {lab_pin.sym} 0 630 0 1 {name=lw1 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1000 250 0 1 {name=lw2 sig_type=std_logic lab=FB}
C {lab_pin.sym} -900 1300 0 0 {name=lw3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 0 150 0 1 {name=lw4 sig_type=std_logic lab=N1}
C {lab_pin.sym} 0 270 0 1 {name=lw5 sig_type=std_logic lab=N2}
C {lab_pin.sym} 0 390 0 1 {name=lw6 sig_type=std_logic lab=N3}
C {lab_pin.sym} 0 750 0 1 {name=lw7 sig_type=std_logic lab=N5}
C {lab_pin.sym} 0 870 0 1 {name=lw8 sig_type=std_logic lab=N6}
C {lab_pin.sym} 0 990 0 1 {name=lw9 sig_type=std_logic lab=N7}
C {lab_pin.sym} 0 1110 0 1 {name=lw10 sig_type=std_logic lab=N8}
C {lab_pin.sym} 0 510 0 1 {name=lw11 sig_type=std_logic lab=PGS}
C {lab_pin.sym} 0 50 0 1 {name=lw12 sig_type=std_logic lab=VOUT}
