v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CK}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=V}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=VB}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=DOUT}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {StrongARM comparator} -400 -330 0 0 0.5 0.5 {}
T {StrongARM latch} -40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M7
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {precharge, minimum, 250 ns to reset} 120 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 110 0 0 {name=M8
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 20 80 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 110 0 0 {name=l6 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 140 0 1 {name=l7 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 110 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {precharge, minimum, 250 ns to reset} 120 98 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M9
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 20 190 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 220 0 0 {name=l10 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 250 0 1 {name=l11 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {drain precharge, minimum, clears memory} 120 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 330 0 0 {name=M10
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 20 300 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 330 0 0 {name=l14 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 360 0 1 {name=l15 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 330 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {drain precharge, minimum, clears memory} 120 318 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M5
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 20 410 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 440 0 0 {name=l18 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 440 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {cross-coupled pull-up, regenerates in well under 1 ns} 120 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=M6
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 20 520 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 550 0 0 {name=l22 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 580 0 1 {name=l23 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 550 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {cross-coupled pull-up, regenerates in well under 1 ns} 120 538 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M3
W=1
L=0.15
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
C {devices/lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 660 0 0 {name=l26 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 690 0 1 {name=l27 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 20 660 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS, regenerates in well under 1 ns} 120 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 770 0 0 {name=M4
W=1
L=0.15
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
C {devices/lab_pin.sym} 20 740 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 770 0 0 {name=l30 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 800 0 1 {name=l31 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 770 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS, regenerates in well under 1 ns} 120 758 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M1
W=8
L=0.5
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
C {devices/lab_pin.sym} 20 850 0 1 {name=l33 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} -20 880 0 0 {name=l34 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 910 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 880 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {input pair, 4 um2 for about 4 mV offset sigma} 120 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 990 0 0 {name=M2
W=8
L=0.5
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
C {devices/lab_pin.sym} 20 960 0 1 {name=l37 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -20 990 0 0 {name=l38 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l39 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 990 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {input pair, 4 um2 for about 4 mV offset sigma} 120 978 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M0
W=2
L=0.15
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
C {devices/lab_pin.sym} 20 1070 0 1 {name=l41 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l42 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {tail, 1 mV decided in under 1 ns} 120 1088 0 0 0.2 0.2 {}
T {latch buffers} 860 -90 0 0 0.4 0.4 {}
T {Keep these buffers. With the NAND gates on the latch directly, the latch load} 860 -170 0 0 0.2 0.2 {}
T {depends on the held state and gives about 1 mV of hysteresis.} 860 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M23
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l46 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 920 30 0 1 {name=l47 sig_type=std_logic lab=DECP}
C {devices/lab_pin.sym} 920 0 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {minimum, light and even load on the latch} 1020 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 110 0 0 {name=M24
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 920 80 0 1 {name=l49 sig_type=std_logic lab=DECP}
C {devices/lab_pin.sym} 880 110 0 0 {name=l50 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 920 140 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 110 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {minimum, light and even load on the latch} 1020 98 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=M25
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 920 190 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 220 0 0 {name=l54 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 920 250 0 1 {name=l55 sig_type=std_logic lab=DECN}
C {devices/lab_pin.sym} 920 220 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {minimum, light and even load on the latch} 1020 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 330 0 0 {name=M26
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 920 300 0 1 {name=l57 sig_type=std_logic lab=DECN}
C {devices/lab_pin.sym} 880 330 0 0 {name=l58 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 920 360 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 330 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {minimum, light and even load on the latch} 1020 318 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=M27
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 920 410 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 440 0 0 {name=l62 sig_type=std_logic lab=DECP}
C {devices/lab_pin.sym} 920 470 0 1 {name=l63 sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 920 440 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {drives one NAND input} 1020 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=M28
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 920 520 0 1 {name=l65 sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 880 550 0 0 {name=l66 sig_type=std_logic lab=DECP}
C {devices/lab_pin.sym} 920 580 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 550 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {drives one NAND input} 1020 538 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 660 0 0 {name=M29
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 920 630 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 660 0 0 {name=l70 sig_type=std_logic lab=DECN}
C {devices/lab_pin.sym} 920 690 0 1 {name=l71 sig_type=std_logic lab=RESETN}
C {devices/lab_pin.sym} 920 660 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {drives one NAND input} 1020 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 770 0 0 {name=M30
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 920 740 0 1 {name=l73 sig_type=std_logic lab=RESETN}
C {devices/lab_pin.sym} 880 770 0 0 {name=l74 sig_type=std_logic lab=DECN}
C {devices/lab_pin.sym} 920 800 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 770 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {drives one NAND input} 1020 758 0 0 0.2 0.2 {}
T {SR latch} 1760 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M11
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l78 sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l79 sig_type=std_logic lab=V}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {NAND pull-up, drives 15 fF of DAC gating} 1920 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 110 0 0 {name=M12
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 1820 80 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 110 0 0 {name=l82 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1820 140 0 1 {name=l83 sig_type=std_logic lab=V}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {NAND pull-up, drives 15 fF of DAC gating} 1920 98 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=M13
W=1
L=0.15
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
C {devices/lab_pin.sym} 1820 190 0 1 {name=l85 sig_type=std_logic lab=V}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l86 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l87 sig_type=std_logic lab=V_STACK}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {NAND series pull-down} 1920 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 330 0 0 {name=M14
W=1
L=0.15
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
C {devices/lab_pin.sym} 1820 300 0 1 {name=l89 sig_type=std_logic lab=V_STACK}
C {devices/lab_pin.sym} 1780 330 0 0 {name=l90 sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 1820 360 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {NAND series pull-down} 1920 318 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=M15
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 1820 410 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l94 sig_type=std_logic lab=RESETN}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l95 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1820 440 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {NAND pull-up, drives 15 fF of DAC gating} 1920 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 550 0 0 {name=M16
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 1820 520 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l98 sig_type=std_logic lab=V}
C {devices/lab_pin.sym} 1820 580 0 1 {name=l99 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {NAND pull-up, drives 15 fF of DAC gating} 1920 538 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=M17
W=1
L=0.15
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
C {devices/lab_pin.sym} 1820 630 0 1 {name=l101 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l102 sig_type=std_logic lab=V}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l103 sig_type=std_logic lab=VB_STACK}
C {devices/lab_pin.sym} 1820 660 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {NAND series pull-down} 1920 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 770 0 0 {name=M18
W=1
L=0.15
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
C {devices/lab_pin.sym} 1820 740 0 1 {name=l105 sig_type=std_logic lab=VB_STACK}
C {devices/lab_pin.sym} 1780 770 0 0 {name=l106 sig_type=std_logic lab=RESETN}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {NAND series pull-down} 1920 758 0 0 0.2 0.2 {}
T {DOUT buffer} 2660 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M19
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l110 sig_type=std_logic lab=V}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l111 sig_type=std_logic lab=DOUTB}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {minimum, light load on V} 2820 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 110 0 0 {name=M20
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 2720 80 0 1 {name=l113 sig_type=std_logic lab=DOUTB}
C {devices/lab_pin.sym} 2680 110 0 0 {name=l114 sig_type=std_logic lab=V}
C {devices/lab_pin.sym} 2720 140 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 110 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {minimum, light load on V} 2820 98 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 220 0 0 {name=M21
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 2720 190 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 220 0 0 {name=l118 sig_type=std_logic lab=DOUTB}
C {devices/lab_pin.sym} 2720 250 0 1 {name=l119 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 2720 220 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {drives flip-flop D and 20 fF of wiring} 2820 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 330 0 0 {name=M22
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 2720 300 0 1 {name=l121 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 2680 330 0 0 {name=l122 sig_type=std_logic lab=DOUTB}
C {devices/lab_pin.sym} 2720 360 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {drives flip-flop D and 20 fF of wiring} 2820 318 0 0 0.2 0.2 {}
