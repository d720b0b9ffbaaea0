v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
ldo_div  18 MOhm feedback and power-good divider
======================================================================} 0 -360 0 0 0.3 0.3 {}
C {iopin.sym} 100 100 0 1 {name=p1 lab=VOUT}
C {opin.sym} 980 -30 0 0 {name=p2 lab=FB}
C {opin.sym} 1900 550 0 0 {name=p3 lab=PGS}
C {iopin.sym} 100 810 0 1 {name=p4 lab=GND}
C {sky130_fd_pr/res_xhigh_po.sym} 300 200 0 0 {name=R1 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 300 300 0 0 {name=R2 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 300 400 0 0 {name=R3 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 300 500 0 0 {name=R4 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 300 600 0 0 {name=R5 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 300 700 0 0 {name=R6 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 420 200 0 1 {name=R12 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 420 300 0 1 {name=R11 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 420 400 0 1 {name=R10 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 420 500 0 1 {name=R9 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 420 600 0 1 {name=R8 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 420 700 0 1 {name=R7 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 540 200 0 0 {name=R13 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 540 300 0 0 {name=R14 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 540 400 0 0 {name=R15 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 540 500 0 0 {name=R16 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 540 600 0 0 {name=R17 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 540 700 0 0 {name=R18 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 660 200 0 1 {name=R24 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 660 300 0 1 {name=R23 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 660 400 0 1 {name=R22 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 660 500 0 1 {name=R21 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 660 600 0 1 {name=R20 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 660 700 0 1 {name=R19 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 780 200 0 0 {name=R25 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 780 300 0 0 {name=R26 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 780 400 0 0 {name=R27 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 780 500 0 0 {name=R28 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 780 600 0 0 {name=R29 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 780 700 0 0 {name=R30 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 900 200 0 1 {name=R36 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 900 300 0 1 {name=R35 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 900 400 0 1 {name=R34 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 900 500 0 1 {name=R33 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 900 600 0 1 {name=R32 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 900 700 0 1 {name=R31 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 200 0 0 {name=R37 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 300 0 0 {name=R38 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 400 0 0 {name=R39 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 500 0 0 {name=R40 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 600 0 0 {name=R41 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 700 0 0 {name=R42 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1140 200 0 1 {name=R48 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1140 300 0 1 {name=R47 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1140 400 0 1 {name=R46 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1140 500 0 1 {name=R45 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1140 600 0 1 {name=R44 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1140 700 0 1 {name=R43 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1260 200 0 0 {name=R49 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1260 300 0 0 {name=R50 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1260 400 0 0 {name=R51 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1260 500 0 0 {name=R52 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1260 600 0 0 {name=R53 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1260 700 0 0 {name=R54 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1380 200 0 1 {name=R60 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1380 300 0 1 {name=R59 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1380 400 0 1 {name=R58 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1380 500 0 1 {name=R57 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1380 600 0 1 {name=R56 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1380 700 0 1 {name=R55 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 200 0 0 {name=R61 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 300 0 0 {name=R62 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 400 0 0 {name=R63 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 500 0 0 {name=R64 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 600 0 0 {name=R65 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 700 0 0 {name=R66 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1620 200 0 1 {name=R72 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1620 300 0 1 {name=R71 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1620 400 0 1 {name=R70 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1620 500 0 1 {name=R69 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1620 600 0 1 {name=R68 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1620 700 0 1 {name=R67 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1740 200 0 0 {name=R73 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1740 300 0 0 {name=R74 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1740 400 0 0 {name=R75 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1740 500 0 0 {name=R76 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1740 600 0 0 {name=R77 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1740 700 0 0 {name=R78 W=0.35 L=31.3 model=res_xhigh_po spiceprefix=X mult=1}
N 300 230 300 270 {lab=N1}
N 300 330 300 370 {lab=N2}
N 300 430 300 470 {lab=N3}
N 300 530 300 570 {lab=N4}
N 300 630 300 670 {lab=N5}
N 300 730 300 750 {lab=N6}
N 300 750 420 750 {lab=N6}
N 420 750 420 730 {lab=N6}
N 420 230 420 270 {lab=N11}
N 420 330 420 370 {lab=N10}
N 420 430 420 470 {lab=N9}
N 420 530 420 570 {lab=N8}
N 420 630 420 670 {lab=N7}
N 420 170 420 150 {lab=N12}
N 420 150 540 150 {lab=N12}
N 540 150 540 170 {lab=N12}
N 540 230 540 270 {lab=N13}
N 540 330 540 370 {lab=N14}
N 540 430 540 470 {lab=N15}
N 540 530 540 570 {lab=N16}
N 540 630 540 670 {lab=N17}
N 540 730 540 750 {lab=N18}
N 540 750 660 750 {lab=N18}
N 660 750 660 730 {lab=N18}
N 660 230 660 270 {lab=N23}
N 660 330 660 370 {lab=N22}
N 660 430 660 470 {lab=N21}
N 660 530 660 570 {lab=N20}
N 660 630 660 670 {lab=N19}
N 660 170 660 150 {lab=N24}
N 660 150 780 150 {lab=N24}
N 780 150 780 170 {lab=N24}
N 780 230 780 270 {lab=N25}
N 780 330 780 370 {lab=N26}
N 780 430 780 470 {lab=N27}
N 780 530 780 570 {lab=N28}
N 780 630 780 670 {lab=N29}
N 780 730 780 750 {lab=N30}
N 780 750 900 750 {lab=N30}
N 900 750 900 730 {lab=N30}
N 900 230 900 250 {lab=FB}
N 900 250 900 270 {lab=FB}
N 900 330 900 370 {lab=N34}
N 900 430 900 470 {lab=N33}
N 900 530 900 550 {lab=PGS}
N 900 550 900 570 {lab=PGS}
N 900 630 900 670 {lab=N31}
N 900 170 900 150 {lab=N36}
N 900 150 1020 150 {lab=N36}
N 1020 150 1020 170 {lab=N36}
N 1020 230 1020 270 {lab=N37}
N 1020 330 1020 370 {lab=N38}
N 1020 430 1020 470 {lab=N39}
N 1020 530 1020 570 {lab=N40}
N 1020 630 1020 670 {lab=N41}
N 1020 730 1020 750 {lab=N42}
N 1020 750 1140 750 {lab=N42}
N 1140 750 1140 730 {lab=N42}
N 1140 230 1140 270 {lab=N47}
N 1140 330 1140 370 {lab=N46}
N 1140 430 1140 470 {lab=N45}
N 1140 530 1140 570 {lab=N44}
N 1140 630 1140 670 {lab=N43}
N 1140 170 1140 150 {lab=N48}
N 1140 150 1260 150 {lab=N48}
N 1260 150 1260 170 {lab=N48}
N 1260 230 1260 270 {lab=N49}
N 1260 330 1260 370 {lab=N50}
N 1260 430 1260 470 {lab=N51}
N 1260 530 1260 570 {lab=N52}
N 1260 630 1260 670 {lab=N53}
N 1260 730 1260 750 {lab=N54}
N 1260 750 1380 750 {lab=N54}
N 1380 750 1380 730 {lab=N54}
N 1380 230 1380 270 {lab=N59}
N 1380 330 1380 370 {lab=N58}
N 1380 430 1380 470 {lab=N57}
N 1380 530 1380 570 {lab=N56}
N 1380 630 1380 670 {lab=N55}
N 1380 170 1380 150 {lab=N60}
N 1380 150 1500 150 {lab=N60}
N 1500 150 1500 170 {lab=N60}
N 1500 230 1500 270 {lab=N61}
N 1500 330 1500 370 {lab=N62}
N 1500 430 1500 470 {lab=N63}
N 1500 530 1500 570 {lab=N64}
N 1500 630 1500 670 {lab=N65}
N 1500 730 1500 750 {lab=N66}
N 1500 750 1620 750 {lab=N66}
N 1620 750 1620 730 {lab=N66}
N 1620 230 1620 270 {lab=N71}
N 1620 330 1620 370 {lab=N70}
N 1620 430 1620 470 {lab=N69}
N 1620 530 1620 570 {lab=N68}
N 1620 630 1620 670 {lab=N67}
N 1620 170 1620 150 {lab=N72}
N 1620 150 1740 150 {lab=N72}
N 1740 150 1740 170 {lab=N72}
N 1740 230 1740 270 {lab=N73}
N 1740 330 1740 370 {lab=N74}
N 1740 430 1740 470 {lab=N75}
N 1740 530 1740 570 {lab=N76}
N 1740 630 1740 670 {lab=N77}
N 280 200 280 300 {lab=GND}
N 280 300 280 400 {lab=GND}
N 280 400 280 500 {lab=GND}
N 280 500 280 600 {lab=GND}
N 280 600 280 700 {lab=GND}
N 280 700 280 810 {lab=GND}
N 440 200 440 300 {lab=GND}
N 440 300 440 400 {lab=GND}
N 440 400 440 500 {lab=GND}
N 440 500 440 600 {lab=GND}
N 440 600 440 700 {lab=GND}
N 440 700 440 810 {lab=GND}
N 520 200 520 300 {lab=GND}
N 520 300 520 400 {lab=GND}
N 520 400 520 500 {lab=GND}
N 520 500 520 600 {lab=GND}
N 520 600 520 700 {lab=GND}
N 520 700 520 810 {lab=GND}
N 680 200 680 300 {lab=GND}
N 680 300 680 400 {lab=GND}
N 680 400 680 500 {lab=GND}
N 680 500 680 600 {lab=GND}
N 680 600 680 700 {lab=GND}
N 680 700 680 810 {lab=GND}
N 760 200 760 300 {lab=GND}
N 760 300 760 400 {lab=GND}
N 760 400 760 500 {lab=GND}
N 760 500 760 600 {lab=GND}
N 760 600 760 700 {lab=GND}
N 760 700 760 810 {lab=GND}
N 920 200 920 300 {lab=GND}
N 920 300 920 400 {lab=GND}
N 920 400 920 500 {lab=GND}
N 920 500 920 600 {lab=GND}
N 920 600 920 700 {lab=GND}
N 920 700 920 810 {lab=GND}
N 1000 200 1000 300 {lab=GND}
N 1000 300 1000 400 {lab=GND}
N 1000 400 1000 500 {lab=GND}
N 1000 500 1000 600 {lab=GND}
N 1000 600 1000 700 {lab=GND}
N 1000 700 1000 810 {lab=GND}
N 1160 200 1160 300 {lab=GND}
N 1160 300 1160 400 {lab=GND}
N 1160 400 1160 500 {lab=GND}
N 1160 500 1160 600 {lab=GND}
N 1160 600 1160 700 {lab=GND}
N 1160 700 1160 810 {lab=GND}
N 1240 200 1240 300 {lab=GND}
N 1240 300 1240 400 {lab=GND}
N 1240 400 1240 500 {lab=GND}
N 1240 500 1240 600 {lab=GND}
N 1240 600 1240 700 {lab=GND}
N 1240 700 1240 810 {lab=GND}
N 1400 200 1400 300 {lab=GND}
N 1400 300 1400 400 {lab=GND}
N 1400 400 1400 500 {lab=GND}
N 1400 500 1400 600 {lab=GND}
N 1400 600 1400 700 {lab=GND}
N 1400 700 1400 810 {lab=GND}
N 1480 200 1480 300 {lab=GND}
N 1480 300 1480 400 {lab=GND}
N 1480 400 1480 500 {lab=GND}
N 1480 500 1480 600 {lab=GND}
N 1480 600 1480 700 {lab=GND}
N 1480 700 1480 810 {lab=GND}
N 1640 200 1640 300 {lab=GND}
N 1640 300 1640 400 {lab=GND}
N 1640 400 1640 500 {lab=GND}
N 1640 500 1640 600 {lab=GND}
N 1640 600 1640 700 {lab=GND}
N 1640 700 1640 810 {lab=GND}
N 1720 200 1720 300 {lab=GND}
N 1720 300 1720 400 {lab=GND}
N 1720 400 1720 500 {lab=GND}
N 1720 500 1720 600 {lab=GND}
N 1720 600 1720 700 {lab=GND}
N 1720 700 1720 810 {lab=GND}
N 1740 730 1740 810 {lab=GND}
N 100 810 280 810 {lab=GND}
N 280 810 440 810 {lab=GND}
N 440 810 520 810 {lab=GND}
N 520 810 680 810 {lab=GND}
N 680 810 760 810 {lab=GND}
N 760 810 920 810 {lab=GND}
N 920 810 1000 810 {lab=GND}
N 1000 810 1160 810 {lab=GND}
N 1160 810 1240 810 {lab=GND}
N 1240 810 1400 810 {lab=GND}
N 1400 810 1480 810 {lab=GND}
N 1480 810 1640 810 {lab=GND}
N 1640 810 1720 810 {lab=GND}
N 1720 810 1740 810 {lab=GND}
N 100 100 300 100 {lab=VOUT}
N 300 100 300 170 {lab=VOUT}
N 300 100 300 30 {lab=VOUT}
N 300 30 420 30 {lab=VOUT}
N 300 -30 420 -30 {lab=FB}
N 420 30 540 30 {lab=VOUT}
N 420 -30 540 -30 {lab=FB}
N 540 30 660 30 {lab=VOUT}
N 540 -30 660 -30 {lab=FB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CFF1 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=CFF2 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 0 0 0 {name=CFF3 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 0 0 0 {name=CFF4 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
N 660 -30 860 -30 {lab=FB}
N 860 -30 860 250 {lab=FB}
N 860 250 900 250 {lab=FB}
N 860 -30 980 -30 {lab=FB}
C {lab_pin.sym} 900 550 0 0 {name=l1 sig_type=std_logic lab=PGS}
C {lab_pin.sym} 1900 550 2 0 {name=l2 sig_type=std_logic lab=PGS}
T {78 units of 0.35 x 31.3 um (230.6 kOhm with heads):
18 MOhm in all, 50 nA at 0.9 V} 300 -200 0 0 0.2 0.2 {}
T {equal units carry equal heads: every ratio is a count of units
the layout adds a dummy bar at each end, both heads on GND} 300 -140 0 0 0.2 0.2 {}
T {PGS 46/78 of VOUT (0.5/0.848): PG rises near 0.853 V,
3 sigma above 0.81 V at every corner (C5, D4)} 940 610 0 0 0.2 0.2 {}
T {FB 43/78 = 0.5513 of VOUT: 0.9 V at tt
with ldo_ea's offset (-3.9 mV at FB)} 940 160 0 0 0.2 0.2 {}
T {CFF 2.9 pF, VOUT to FB, as four 19 x 19 um units (the kit's MIM is at most 30 um a side):
FB no longer lags VOUT by about 10 us, and a released short peaks at 0.968 V, not 1.154 V, at sf, 27 C (D3)
C(FB) about 1.6 pF, nearly all of it ldo_ea's M2 gate: CFF x 8.08 MOhm is 1.5 times C(FB) x 9.92 MOhm,
so FB leads VOUT on fast edges; top plates on FB, so that the bottom plates' substrate capacitance falls on VOUT} 1020 -130 0 0 0.2 0.2 {}
