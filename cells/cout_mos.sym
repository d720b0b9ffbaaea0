v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 40 -60 40 -60 -10 {}
L 4 -80 10 -60 10 {}
T {VOUT} -55 4 0 0 0.15 0.15 {}
L 4 60 10 80 10 {}
T {GND} 55 4 0 1 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VOUT dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=GND dir=inout}
T {@symname} -60 -30 0 0 0.2 0.2 {}
T {@name} -60 45 0 0 0.2 0.2 {}
