v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 360 100 360 {}
L 4 -100 -10 -100 360 {}
L 4 100 -10 100 360 {}
B 5 -102.5 7.5 -97.5 12.5 {name=INP dir=in}
L 7 -120 10 -100 10 {}
T {INP} -95 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=INN dir=in}
L 7 -120 30 -100 30 {}
T {INN} -95 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VCM dir=in}
L 7 -120 50 -100 50 {}
T {VCM} -95 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=SP dir=inout}
L 7 -120 70 -100 70 {}
T {SP} -95 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=SN dir=inout}
L 7 -120 90 -100 90 {}
T {SN} -95 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=OUTP dir=inout}
L 7 -120 110 -100 110 {}
T {OUTP} -95 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=OUTN dir=inout}
L 7 -120 130 -100 130 {}
T {OUTN} -95 124 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=P1 dir=in}
L 7 -120 150 -100 150 {}
T {P1} -95 144 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=P1B dir=in}
L 7 -120 170 -100 170 {}
T {P1B} -95 164 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=P1D dir=in}
L 7 -120 190 -100 190 {}
T {P1D} -95 184 0 0 0.15 0.15 {}
B 5 -102.5 207.5 -97.5 212.5 {name=P1DB dir=in}
L 7 -120 210 -100 210 {}
T {P1DB} -95 204 0 0 0.15 0.15 {}
B 5 -102.5 227.5 -97.5 232.5 {name=P2 dir=in}
L 7 -120 230 -100 230 {}
T {P2} -95 224 0 0 0.15 0.15 {}
B 5 -102.5 247.5 -97.5 252.5 {name=P2B dir=in}
L 7 -120 250 -100 250 {}
T {P2B} -95 244 0 0 0.15 0.15 {}
B 5 -102.5 267.5 -97.5 272.5 {name=P2D dir=in}
L 7 -120 270 -100 270 {}
T {P2D} -95 264 0 0 0.15 0.15 {}
B 5 -102.5 287.5 -97.5 292.5 {name=P2DB dir=in}
L 7 -120 290 -100 290 {}
T {P2DB} -95 284 0 0 0.15 0.15 {}
B 5 -102.5 307.5 -97.5 312.5 {name=VDD dir=inout}
L 7 -120 310 -100 310 {}
T {VDD} -95 304 0 0 0.15 0.15 {}
B 5 -102.5 327.5 -97.5 332.5 {name=VSS dir=inout}
L 7 -120 330 -100 330 {}
T {VSS} -95 324 0 0 0.15 0.15 {}
T {@symname} -40 365 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
