v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBIAS dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=IB1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=IB2 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {IBIAS} -75 -6 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {IB1} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {IB2} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {VDD} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {VSS} 75 54 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 85 0 0 0.2 0.2 {}
