v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 120 -60 120 -60 -10 {}
L 4 -80 10 -60 10 {}
T {REF} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {FB} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {IB} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
T {RDY} -55 64 0 0 0.15 0.15 {}
L 4 60 10 80 10 {}
T {VIN} 55 4 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
T {GATE} 55 24 0 1 0.15 0.15 {}
L 4 60 50 80 50 {}
T {GND} 55 44 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=VIN dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=GND dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=RDY dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=IB dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=REF dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=FB dir=in}
B 5 77.5 27.5 82.5 32.5 {name=GATE dir=out}
L 4 60 70 80 70 {}
T {CX} 55 64 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=CX dir=inout}
L 4 -80 90 -60 90 {}
T {ENI} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=ENI dir=in}
T {@symname} -60 -30 0 0 0.2 0.2 {}
T {@name} -60 125 0 0 0.2 0.2 {}
