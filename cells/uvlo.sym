v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 140 -60 140 -60 -10 {}
L 4 -80 10 -60 10 {}
T {VIN} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VIN dir=inout}
L 4 -80 30 -60 30 {}
T {GND} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=GND dir=inout}
L 4 -80 50 -60 50 {}
T {ENI} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ENI dir=in}
L 4 -80 70 -60 70 {}
T {VREF} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VREF dir=in}
L 4 60 90 80 90 {}
T {UV_OK} 55 84 0 1 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=UV_OK dir=out}
L 4 -80 110 -60 110 {}
T {REF_OK} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=REF_OK dir=in}
L 4 -80 130 -60 130 {}
T {IB} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=IB dir=in}
T {@symname} -60 -30 0 0 0.2 0.2 {}
T {@name} -60 145 0 0 0.2 0.2 {}
