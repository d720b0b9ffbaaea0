v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
L 7 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VIN dir=inout}
T {VIN} -55 -106 0 0 0.2 0.2 {}
L 7 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=GND dir=inout}
T {GND} -55 -86 0 0 0.2 0.2 {}
L 7 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=ENI dir=in}
T {ENI} -55 -66 0 0 0.2 0.2 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VG dir=inout}
T {VG} -55 -46 0 0 0.2 0.2 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VA dir=inout}
T {VA} -55 -26 0 0 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VB dir=inout}
T {VB} -55 -6 0 0 0.2 0.2 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VREF dir=out}
T {VREF} 55 14 0 1 0.2 0.2 {}
L 7 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=IB_EA dir=out}
T {IB_EA} 55 34 0 1 0.2 0.2 {}
L 7 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=IB_PG dir=out}
T {IB_PG} 55 54 0 1 0.2 0.2 {}
L 7 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=IB_AMP dir=out}
T {IB_AMP} 55 74 0 1 0.2 0.2 {}
L 7 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=IB_DET dir=out}
T {IB_DET} 55 94 0 1 0.2 0.2 {}
T {@symname} -60 -150 0 0 0.25 0.25 {}
T {@name} -60 125 0 0 0.2 0.2 {}
