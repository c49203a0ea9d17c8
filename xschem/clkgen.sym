v {xschem version=3.4.5 file_version=1.2
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
T {@symname} -40 205 0 0 0.3 0.3 {}
T {@name} 80 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
L 4 -100 0 -80 0 {}
T {CLK} -75 -4 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=P1 dir=out}
L 4 80 0 100 0 {}
T {P1} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=P1B dir=out}
L 4 80 20 100 20 {}
T {P1B} 75 16 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=P1D dir=out}
L 4 80 40 100 40 {}
T {P1D} 75 36 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=P1DB dir=out}
L 4 80 60 100 60 {}
T {P1DB} 75 56 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=P2 dir=out}
L 4 80 80 100 80 {}
T {P2} 75 76 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=P2B dir=out}
L 4 80 100 100 100 {}
T {P2B} 75 96 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=P2D dir=out}
L 4 80 120 100 120 {}
T {P2D} 75 116 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=P2DB dir=out}
L 4 80 140 100 140 {}
T {P2DB} 75 136 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=VDD dir=inout}
L 4 80 160 100 160 {}
T {VDD} 75 156 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=VSS dir=inout}
L 4 80 180 100 180 {}
T {VSS} 75 176 0 1 0.2 0.2 {}
