v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VIN dir=inout}
T {VIN} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=GND dir=inout}
T {GND} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=RDY dir=in}
T {RDY} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=IB dir=in}
T {IB} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=INP dir=in}
T {INP} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=INN dir=in}
T {INN} -55 94 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=PG dir=out}
T {PG} 55 -6 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.2 0.2 {}
T {@name} -60 145 0 0 0.2 0.2 {}
