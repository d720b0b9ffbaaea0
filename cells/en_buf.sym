v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 100 60 100 {}
L 4 -60 -20 -60 100 {}
L 4 60 -20 60 100 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VIN dir=inout}
T {VIN} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=GND dir=inout}
T {GND} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=EN dir=in}
T {EN} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=REF_OK dir=in}
T {REF_OK} -55 54 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=ENI dir=out}
T {ENI} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=EN_B dir=out}
T {EN_B} 55 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=RDY dir=out}
T {RDY} 55 34 0 1 0.2 0.2 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=RDY_B dir=out}
T {RDY_B} 55 54 0 1 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=UV_OK dir=in}
T {UV_OK} -55 74 0 0 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.2 0.2 {}
T {@name} -60 105 0 0 0.2 0.2 {}
