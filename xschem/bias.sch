v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -300 -560 0 0 {name=p2 lab=IB1}
C {devices/opin.sym} -300 -520 0 0 {name=p3 lab=IB2}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=VSS}
T {Bias mirror tree} -420 -760 0 0 0.5 0.5 {}
T {Reference} -40 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREFCAS1
W=2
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=reference_mid}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=cascode}
T {cascode unit, 1 uA} 150 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MREFSINK1
W=4
L=4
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
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=reference_mid}
C {devices/lab_pin.sym} 20 180 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 150 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
T {mirror unit, 1 uA, long for matching} 150 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MREFCAS2
W=2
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l10 sig_type=std_logic lab=reference_mid}
C {devices/lab_pin.sym} 20 300 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l12 sig_type=std_logic lab=cascode}
T {cascode unit, 1 uA} 150 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MREFSINK2
W=4
L=4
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
C {devices/lab_pin.sym} 20 420 0 1 {name=l13 sig_type=std_logic lab=reference_mid}
C {devices/lab_pin.sym} 20 480 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 450 0 0 {name=l16 sig_type=std_logic lab=IBIAS}
T {mirror unit, 1 uA, long for matching} 150 440 0 0 0.25 0.25 {}
T {IB1, 4 uA in four units, so the first OTA tracks the DAC step at p2d} 580 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MOUT1CAS1
W=2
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
C {devices/lab_pin.sym} 640 -30 0 1 {name=l17 sig_type=std_logic lab=IB1}
C {devices/lab_pin.sym} 640 30 0 1 {name=l18 sig_type=std_logic lab=out1_mid}
C {devices/lab_pin.sym} 640 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 0 0 0 {name=l20 sig_type=std_logic lab=cascode}
T {cascode unit, output resistance about 400 MOhm} 770 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 150 0 0 {name=MOUT1SINK1
W=4
L=4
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
C {devices/lab_pin.sym} 640 120 0 1 {name=l21 sig_type=std_logic lab=out1_mid}
C {devices/lab_pin.sym} 640 180 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 150 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 150 0 0 {name=l24 sig_type=std_logic lab=IBIAS}
T {mirror unit, 1 uA} 770 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=MOUT1CAS2
W=2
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
C {devices/lab_pin.sym} 640 270 0 1 {name=l25 sig_type=std_logic lab=IB1}
C {devices/lab_pin.sym} 640 330 0 1 {name=l26 sig_type=std_logic lab=out1_mid}
C {devices/lab_pin.sym} 640 300 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 300 0 0 {name=l28 sig_type=std_logic lab=cascode}
T {cascode unit, output resistance about 400 MOhm} 770 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 450 0 0 {name=MOUT1SINK2
W=4
L=4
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
C {devices/lab_pin.sym} 640 420 0 1 {name=l29 sig_type=std_logic lab=out1_mid}
C {devices/lab_pin.sym} 640 480 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 450 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 450 0 0 {name=l32 sig_type=std_logic lab=IBIAS}
T {mirror unit, 1 uA} 770 440 0 0 0.25 0.25 {}
T {IB1, units 3 and 4} 1820 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 0 0 0 {name=MOUT1CAS3
W=2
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
C {devices/lab_pin.sym} 1880 -30 0 1 {name=l61 sig_type=std_logic lab=IB1}
C {devices/lab_pin.sym} 1880 30 0 1 {name=l62 sig_type=std_logic lab=out1_mid}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l64 sig_type=std_logic lab=cascode}
T {cascode unit, output resistance about 400 MOhm} 2010 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 150 0 0 {name=MOUT1SINK3
W=4
L=4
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
C {devices/lab_pin.sym} 1880 120 0 1 {name=l65 sig_type=std_logic lab=out1_mid}
C {devices/lab_pin.sym} 1880 180 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 150 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 150 0 0 {name=l68 sig_type=std_logic lab=IBIAS}
T {mirror unit, 1 uA} 2010 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 300 0 0 {name=MOUT1CAS4
W=2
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
C {devices/lab_pin.sym} 1880 270 0 1 {name=l69 sig_type=std_logic lab=IB1}
C {devices/lab_pin.sym} 1880 330 0 1 {name=l70 sig_type=std_logic lab=out1_mid}
C {devices/lab_pin.sym} 1880 300 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l72 sig_type=std_logic lab=cascode}
T {cascode unit, output resistance about 400 MOhm} 2010 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 450 0 0 {name=MOUT1SINK4
W=4
L=4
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
C {devices/lab_pin.sym} 1880 420 0 1 {name=l73 sig_type=std_logic lab=out1_mid}
C {devices/lab_pin.sym} 1880 480 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 450 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 450 0 0 {name=l76 sig_type=std_logic lab=IBIAS}
T {mirror unit, 1 uA} 2010 440 0 0 0.25 0.25 {}
T {IB2, 1 uA} 1200 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MOUT2CAS
W=2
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
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l33 sig_type=std_logic lab=IB2}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l34 sig_type=std_logic lab=out2_mid}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l36 sig_type=std_logic lab=cascode}
T {cascode unit} 1390 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 150 0 0 {name=MOUT2SINK
W=4
L=4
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
C {devices/lab_pin.sym} 1260 120 0 1 {name=l37 sig_type=std_logic lab=out2_mid}
C {devices/lab_pin.sym} 1260 180 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 150 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l40 sig_type=std_logic lab=IBIAS}
T {mirror unit, 1 uA} 1390 140 0 0 0.25 0.25 {}
T {Cascode bias} -40 670 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MCOPY
W=2
L=4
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
C {devices/lab_pin.sym} 20 720 0 1 {name=l41 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 780 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 750 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 750 0 0 {name=l44 sig_type=std_logic lab=IBIAS}
T {half unit, 0.5 uA for the cascode bias} 150 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 750 0 0 {name=MPDIODE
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
C {devices/lab_pin.sym} 640 780 0 1 {name=l45 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 640 720 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 750 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 750 0 0 {name=l48 sig_type=std_logic lab=mirror}
T {pmos diode, 0.5 uA} 770 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 750 0 0 {name=MPOUT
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
C {devices/lab_pin.sym} 1260 780 0 1 {name=l49 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1260 720 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 750 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l52 sig_type=std_logic lab=mirror}
T {pmos mirror, 0.5 uA into the stack} 1390 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 750 0 0 {name=MSTACK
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
C {devices/lab_pin.sym} 1880 720 0 1 {name=l53 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1880 780 0 1 {name=l54 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 1880 750 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 750 0 0 {name=l56 sig_type=std_logic lab=cascode}
T {cascode copy at the same current density} 2010 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 900 0 0 {name=MDROP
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
C {devices/lab_pin.sym} 1880 870 0 1 {name=l57 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 1880 930 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 900 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 900 0 0 {name=l60 sig_type=std_logic lab=cascode}
T {long triode device holds the mirror drains near 0.2 V} 2010 890 0 0 0.25 0.25 {}
