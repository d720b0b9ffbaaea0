v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 7 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VIN dir=inout}
T {VIN} -55 -66 0 0 0.2 0.2 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=GND dir=inout}
T {GND} -55 -46 0 0 0.2 0.2 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=EN_B dir=in}
T {EN_B} -55 -26 0 0 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=INP dir=in}
T {INP} -55 -6 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
T {INN} -55 14 0 0 0.2 0.2 {}
L 7 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=OUT dir=out}
T {OUT} 55 34 0 1 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=IB dir=in}
T {IB} -55 54 0 0 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.25 0.25 {}
T {@name} -60 85 0 0 0.2 0.2 {}
