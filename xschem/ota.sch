v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -300 -520 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -300 -480 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=CMC}
C {devices/opin.sym} -300 -400 0 0 {name=p6 lab=CMREF}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=IB}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=VSS}
T {Folded-cascode OTA} -420 -760 0 0 0.5 0.5 {}
T {Reference and nmos cascode bias} -40 -80 0 0 0.4 0.4 {}
T {Pmos cascode bias} 580 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MREF
W=10
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=IB}
T {IB diode, four 2.5/2 fingers, 0.5 uA each at IB 2 uA} 150 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MBIASN
W=2.5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 180 0 1 {name=l5 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 150 0 0 {name=l8 sig_type=std_logic lab=IB}
T {one unit, 0.5 uA into the nmos cascode bias stack} 150 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSTACKN
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 20 330 0 1 {name=l10 sig_type=std_logic lab=stack_n}
C {devices/lab_pin.sym} 20 300 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l12 sig_type=std_logic lab=cascode_n}
T {cascode copy at the same current density} 150 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MDROPN
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 420 0 1 {name=l13 sig_type=std_logic lab=stack_n}
C {devices/lab_pin.sym} 20 480 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 450 0 0 {name=l16 sig_type=std_logic lab=cascode_n}
T {long triode device holds the sink drains near 0.2 V} 150 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MDROPP
W=0.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 30 0 1 {name=l17 sig_type=std_logic lab=stack_p}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 0 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 0 0 0 {name=l20 sig_type=std_logic lab=cascode_p}
T {long triode device holds the fold nodes near 0.25 V below VDD} 770 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 150 0 0 {name=MSTACKP
W=2.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 180 0 1 {name=l21 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 640 120 0 1 {name=l22 sig_type=std_logic lab=stack_p}
C {devices/lab_pin.sym} 640 150 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 150 0 0 {name=l24 sig_type=std_logic lab=cascode_p}
T {cascode copy at the same current density} 770 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=MSINKBIAS
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 270 0 1 {name=l25 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 640 330 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 300 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 300 0 0 {name=l28 sig_type=std_logic lab=diode_n}
T {one sink finger, 0.5 uA, saturated down to 0.1 V at slow_cold} 770 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 450 0 0 {name=MDIODEN
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 420 0 1 {name=l29 sig_type=std_logic lab=diode_n}
C {devices/lab_pin.sym} 640 480 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 450 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 450 0 0 {name=l32 sig_type=std_logic lab=diode_n}
T {one sink finger as a diode, kept apart from CMREF to avoid a zero-current state} 770 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 600 0 0 {name=MBIASP
W=2.5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 630 0 1 {name=l33 sig_type=std_logic lab=diode_n}
C {devices/lab_pin.sym} 640 570 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 600 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 600 0 0 {name=l36 sig_type=std_logic lab=IB}
T {one unit, 0.5 uA into the diode} 770 590 0 0 0.25 0.25 {}
T {CMREF replica} 1200 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=MREPSRC
W=2.5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l37 sig_type=std_logic lab=replica_fold}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l40 sig_type=std_logic lab=IB}
T {one folding source finger, 0.5 uA} 1390 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 150 0 0 {name=MREPCASP
W=2.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 180 0 1 {name=l41 sig_type=std_logic lab=CMREF}
C {devices/lab_pin.sym} 1260 120 0 1 {name=l42 sig_type=std_logic lab=replica_fold}
C {devices/lab_pin.sym} 1260 150 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l44 sig_type=std_logic lab=cascode_p}
T {one pmos cascode finger} 1390 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=MREPCASN
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l45 sig_type=std_logic lab=CMREF}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l46 sig_type=std_logic lab=replica_sink}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l48 sig_type=std_logic lab=cascode_n}
T {one nmos cascode finger} 1390 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 450 0 0 {name=MREPSINK
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 420 0 1 {name=l49 sig_type=std_logic lab=replica_sink}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l52 sig_type=std_logic lab=CMREF}
T {one sink finger, its gate sets CMREF at the sink drain voltage} 1390 440 0 0 0.25 0.25 {}
T {OUTN branch} 1820 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 0 0 0 {name=MSRCN
W=20
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 30 0 1 {name=l53 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 1880 -30 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l56 sig_type=std_logic lab=IB}
T {folding source 4 uA, eight unit fingers, L 2 for output resistance} 2010 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 150 0 0 {name=MCASPN
W=10
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 180 0 1 {name=l57 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1880 120 0 1 {name=l58 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 1880 150 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 150 0 0 {name=l60 sig_type=std_logic lab=cascode_p}
T {pmos cascode 2 uA, weak inversion for headroom} 2010 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 300 0 0 {name=MCASNN
W=4
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 270 0 1 {name=l61 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1880 330 0 1 {name=l62 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} 1880 300 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l64 sig_type=std_logic lab=cascode_n}
T {nmos cascode 2 uA, weak inversion for headroom} 2010 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 450 0 0 {name=MSINKN
W=4
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 420 0 1 {name=l65 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} 1880 480 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 450 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 450 0 0 {name=l68 sig_type=std_logic lab=CMC}
T {sink 2 uA, four replica fingers, all of it steered by CMC} 2010 440 0 0 0.25 0.25 {}
T {OUTP branch} 2440 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 0 0 0 {name=MSRCP
W=20
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 30 0 1 {name=l69 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 2500 -30 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 0 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l72 sig_type=std_logic lab=IB}
T {folding source 4 uA, eight unit fingers, L 2 for output resistance} 2630 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 150 0 0 {name=MCASPP
W=10
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 180 0 1 {name=l73 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2500 120 0 1 {name=l74 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 2500 150 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2460 150 0 0 {name=l76 sig_type=std_logic lab=cascode_p}
T {pmos cascode 2 uA, weak inversion for headroom} 2630 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 300 0 0 {name=MCASNP
W=4
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 270 0 1 {name=l77 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2500 330 0 1 {name=l78 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 2500 300 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2460 300 0 0 {name=l80 sig_type=std_logic lab=cascode_n}
T {nmos cascode 2 uA, weak inversion for headroom} 2630 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 450 0 0 {name=MSINKP
W=4
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 420 0 1 {name=l81 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 2500 480 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2500 450 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2460 450 0 0 {name=l84 sig_type=std_logic lab=CMC}
T {sink 2 uA, four replica fingers, all of it steered by CMC} 2630 440 0 0 0.25 0.25 {}
T {Input pair and tail} 1820 670 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 750 0 0 {name=MINP
W=6
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 720 0 1 {name=l85 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 1880 780 0 1 {name=l86 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1880 750 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 750 0 0 {name=l88 sig_type=std_logic lab=INP}
T {input pair 2 uA, gm about 40 uS in moderate inversion, L 1.5 for offset} 2010 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 750 0 0 {name=MINN
W=6
L=1.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 720 0 1 {name=l89 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 2500 780 0 1 {name=l90 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2500 750 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2460 750 0 0 {name=l92 sig_type=std_logic lab=INN}
T {input pair 2 uA, gm about 40 uS in moderate inversion, L 1.5 for offset} 2630 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 750 0 0 {name=MTAIL
W=8
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 720 0 1 {name=l93 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3120 780 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 750 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3080 750 0 0 {name=l96 sig_type=std_logic lab=CMREF}
T {tail 4 uA, eight replica fingers} 3250 740 0 0 0.25 0.25 {}
