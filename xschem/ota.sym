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
L 4 80 -20 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=CMC dir=in}
B 5 97.5 37.5 102.5 42.5 {name=CMREF dir=out}
B 5 97.5 57.5 102.5 62.5 {name=IB dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=VDD dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {INN} -75 14 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {OUTP} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {OUTN} 75 14 0 1 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {CMC} -75 34 0 0 0.2 0.2 {}
L 4 80 40 100 40 {}
T {CMREF} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {IB} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {VDD} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {VSS} 75 94 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 125 0 0 0.2 0.2 {}
