v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=P1}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=P1B}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=P1D}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=P1DB}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=P2}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=P2B}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=P2D}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=P2DB}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
T {Two-phase clock generator} -400 -330 0 0 0.5 0.5 {}
T {The complements pass an always-on transmission gate in place of one inverter, so each} -400 -240 0 0 0.2 0.2 {}
T {stays within 0.1 ns of its phase. The two slow stages of each delay line are an even number} -400 -215 0 0 0.2 0.2 {}
T {of inversions apart, so each edge passes one slow pull-up and one slow pull-down.} -400 -190 0 0 0.2 0.2 {}
T {CLK input} -40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {minimum, light load on the CLK source} 120 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 110 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 80 0 1 {name=l5 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -20 110 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 140 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 110 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum, light load on the CLK source} 120 98 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M3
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
C {devices/lab_pin.sym} 20 190 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 220 0 0 {name=l10 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 20 250 0 1 {name=l11 sig_type=std_logic lab=CLKI}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {drives one NOR input} 120 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 330 0 0 {name=M4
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
C {devices/lab_pin.sym} 20 300 0 1 {name=l13 sig_type=std_logic lab=CLKI}
C {devices/lab_pin.sym} -20 330 0 0 {name=l14 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 20 360 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {drives one NOR input} 120 318 0 0 0.2 0.2 {}
T {phase 1} 860 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l18 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 920 30 0 1 {name=l19 sig_type=std_logic lab=A1_M}
C {devices/lab_pin.sym} 920 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {series pull-up, wider for the stack} 1020 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 110 0 0 {name=M6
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 80 0 1 {name=l21 sig_type=std_logic lab=A1_M}
C {devices/lab_pin.sym} 880 110 0 0 {name=l22 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} 920 140 0 1 {name=l23 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 920 110 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {series pull-up, wider for the stack} 1020 98 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M7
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
C {devices/lab_pin.sym} 920 190 0 1 {name=l25 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 880 220 0 0 {name=l26 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 920 250 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {minimum, drives two small gates} 1020 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 330 0 0 {name=M8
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
C {devices/lab_pin.sym} 920 300 0 1 {name=l29 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 880 330 0 0 {name=l30 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} 920 360 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 330 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {minimum, drives two small gates} 1020 318 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=M9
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
C {devices/lab_pin.sym} 920 410 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 440 0 0 {name=l34 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 920 470 0 1 {name=l35 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 920 440 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {drives the output stage and the delay line} 1020 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=M10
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
C {devices/lab_pin.sym} 920 520 0 1 {name=l37 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 880 550 0 0 {name=l38 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 920 580 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 550 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {drives the output stage and the delay line} 1020 538 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 660 0 0 {name=M11
W=1.68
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
C {devices/lab_pin.sym} 920 630 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 660 0 0 {name=l42 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 920 690 0 1 {name=l43 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 920 660 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {drives 50 fF of switch gates and wiring} 1020 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 770 0 0 {name=M12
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 740 0 1 {name=l45 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 880 770 0 0 {name=l46 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 920 800 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 770 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {drives 50 fF of switch gates and wiring} 1020 758 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=M13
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
C {devices/lab_pin.sym} 920 850 0 1 {name=l49 sig_type=std_logic lab=A1_T}
C {devices/lab_pin.sym} 880 880 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 910 0 1 {name=l51 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 920 880 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {always on, stands in for one inverter delay} 1020 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 990 0 0 {name=M14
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
C {devices/lab_pin.sym} 920 960 0 1 {name=l53 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 880 990 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1020 0 1 {name=l55 sig_type=std_logic lab=A1_T}
C {devices/lab_pin.sym} 920 990 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {always on, stands in for one inverter delay} 1020 978 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=M15
W=1.68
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
C {devices/lab_pin.sym} 920 1070 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l58 sig_type=std_logic lab=A1_T}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l59 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {drives 50 fF of switch gates and wiring} 1020 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1210 0 0 {name=M16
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1180 0 1 {name=l61 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 880 1210 0 0 {name=l62 sig_type=std_logic lab=A1_T}
C {devices/lab_pin.sym} 920 1240 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1210 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {drives 50 fF of switch gates and wiring} 1020 1198 0 0 0.2 0.2 {}
T {phase 1 delay} 1760 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M17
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l66 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l67 sig_type=std_logic lab=D1_S1}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {slow stage, L 1 into the MIM load} 1920 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 110 0 0 {name=M18
W=0.42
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
C {devices/lab_pin.sym} 1820 80 0 1 {name=l69 sig_type=std_logic lab=D1_S1}
C {devices/lab_pin.sym} 1780 110 0 0 {name=l70 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1820 140 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {slow stage, L 1 into the MIM load} 1920 98 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 220 0 0 {name=CD11 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 190 0 1 {name=l73 sig_type=std_logic lab=D1_S1}
C {devices/lab_pin.sym} 1800 250 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {delay load, about 75 fF} 1920 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 330 0 0 {name=M19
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
C {devices/lab_pin.sym} 1820 300 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 330 0 0 {name=l76 sig_type=std_logic lab=D1_S1}
C {devices/lab_pin.sym} 1820 360 0 1 {name=l77 sig_type=std_logic lab=D1_F1}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {squares the slow ramp} 1920 318 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=M20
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
C {devices/lab_pin.sym} 1820 410 0 1 {name=l79 sig_type=std_logic lab=D1_F1}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l80 sig_type=std_logic lab=D1_S1}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 440 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {squares the slow ramp} 1920 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 550 0 0 {name=M21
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
C {devices/lab_pin.sym} 1820 520 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l84 sig_type=std_logic lab=D1_F1}
C {devices/lab_pin.sym} 1820 580 0 1 {name=l85 sig_type=std_logic lab=D1_F2}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {inverts the edge into the second slow stage} 1920 538 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=M22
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
C {devices/lab_pin.sym} 1820 630 0 1 {name=l87 sig_type=std_logic lab=D1_F2}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l88 sig_type=std_logic lab=D1_F1}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 660 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {inverts the edge into the second slow stage} 1920 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 770 0 0 {name=M23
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 740 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 770 0 0 {name=l92 sig_type=std_logic lab=D1_F2}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l93 sig_type=std_logic lab=D1_S2}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {slow stage, L 1 into the MIM load} 1920 758 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=M24
W=0.42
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
C {devices/lab_pin.sym} 1820 850 0 1 {name=l95 sig_type=std_logic lab=D1_S2}
C {devices/lab_pin.sym} 1780 880 0 0 {name=l96 sig_type=std_logic lab=D1_F2}
C {devices/lab_pin.sym} 1820 910 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 880 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {slow stage, L 1 into the MIM load} 1920 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 990 0 0 {name=CD12 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 960 0 1 {name=l99 sig_type=std_logic lab=D1_S2}
C {devices/lab_pin.sym} 1800 1020 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {delay load, about 75 fF} 1920 978 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=M25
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
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l102 sig_type=std_logic lab=D1_S2}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l103 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {squares the slow ramp} 1920 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1210 0 0 {name=M26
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
C {devices/lab_pin.sym} 1820 1180 0 1 {name=l105 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 1780 1210 0 0 {name=l106 sig_type=std_logic lab=D1_S2}
C {devices/lab_pin.sym} 1820 1240 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1210 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {squares the slow ramp} 1920 1198 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1320 0 0 {name=M27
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
C {devices/lab_pin.sym} 1820 1290 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 1320 0 0 {name=l110 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 1820 1350 0 1 {name=l111 sig_type=std_logic lab=C1_B}
C {devices/lab_pin.sym} 1820 1320 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {drives the output stage} 1920 1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1430 0 0 {name=M28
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
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l113 sig_type=std_logic lab=C1_B}
C {devices/lab_pin.sym} 1780 1430 0 0 {name=l114 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 1820 1460 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {drives the output stage} 1920 1418 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1540 0 0 {name=M29
W=2.52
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
C {devices/lab_pin.sym} 1820 1510 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 1540 0 0 {name=l118 sig_type=std_logic lab=C1_B}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l119 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} 1820 1540 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {drives 80 fF on PxD, same size on PxDB to stay aligned} 1920 1528 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1650 0 0 {name=M30
W=1.26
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
C {devices/lab_pin.sym} 1820 1620 0 1 {name=l121 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} 1780 1650 0 0 {name=l122 sig_type=std_logic lab=C1_B}
C {devices/lab_pin.sym} 1820 1680 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1650 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {drives 80 fF on PxD, same size on PxDB to stay aligned} 1920 1638 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1760 0 0 {name=M31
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
C {devices/lab_pin.sym} 1820 1730 0 1 {name=l125 sig_type=std_logic lab=C1_T}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l127 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 1820 1760 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {always on, stands in for one inverter delay} 1920 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1870 0 0 {name=M32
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
C {devices/lab_pin.sym} 1820 1840 0 1 {name=l129 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 1780 1870 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1900 0 1 {name=l131 sig_type=std_logic lab=C1_T}
C {devices/lab_pin.sym} 1820 1870 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {always on, stands in for one inverter delay} 1920 1858 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1980 0 0 {name=M33
W=2.52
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
C {devices/lab_pin.sym} 1820 1950 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 1980 0 0 {name=l134 sig_type=std_logic lab=C1_T}
C {devices/lab_pin.sym} 1820 2010 0 1 {name=l135 sig_type=std_logic lab=P1DB}
C {devices/lab_pin.sym} 1820 1980 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {drives 80 fF on PxD, same size on PxDB to stay aligned} 1920 1968 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2090 0 0 {name=M34
W=1.26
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
C {devices/lab_pin.sym} 1820 2060 0 1 {name=l137 sig_type=std_logic lab=P1DB}
C {devices/lab_pin.sym} 1780 2090 0 0 {name=l138 sig_type=std_logic lab=C1_T}
C {devices/lab_pin.sym} 1820 2120 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 2090 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {drives 80 fF on PxD, same size on PxDB to stay aligned} 1920 2078 0 0 0.2 0.2 {}
T {phase 2} 2660 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M35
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l142 sig_type=std_logic lab=CLKI}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l143 sig_type=std_logic lab=A2_M}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {series pull-up, wider for the stack} 2820 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 110 0 0 {name=M36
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 80 0 1 {name=l145 sig_type=std_logic lab=A2_M}
C {devices/lab_pin.sym} 2680 110 0 0 {name=l146 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} 2720 140 0 1 {name=l147 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2720 110 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {series pull-up, wider for the stack} 2820 98 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 220 0 0 {name=M37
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
C {devices/lab_pin.sym} 2720 190 0 1 {name=l149 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2680 220 0 0 {name=l150 sig_type=std_logic lab=CLKI}
C {devices/lab_pin.sym} 2720 250 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 220 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {minimum, drives two small gates} 2820 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 330 0 0 {name=M38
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
C {devices/lab_pin.sym} 2720 300 0 1 {name=l153 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2680 330 0 0 {name=l154 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} 2720 360 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {minimum, drives two small gates} 2820 318 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 440 0 0 {name=M39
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
C {devices/lab_pin.sym} 2720 410 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 440 0 0 {name=l158 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2720 470 0 1 {name=l159 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2720 440 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {drives the output stage and the delay line} 2820 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 550 0 0 {name=M40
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
C {devices/lab_pin.sym} 2720 520 0 1 {name=l161 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2680 550 0 0 {name=l162 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2720 580 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 550 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {drives the output stage and the delay line} 2820 538 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 660 0 0 {name=M41
W=1.68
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
C {devices/lab_pin.sym} 2720 630 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 660 0 0 {name=l166 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2720 690 0 1 {name=l167 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2720 660 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {drives 50 fF of switch gates and wiring} 2820 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 770 0 0 {name=M42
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 740 0 1 {name=l169 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2680 770 0 0 {name=l170 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {drives 50 fF of switch gates and wiring} 2820 758 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 880 0 0 {name=M43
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
C {devices/lab_pin.sym} 2720 850 0 1 {name=l173 sig_type=std_logic lab=A2_T}
C {devices/lab_pin.sym} 2680 880 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 910 0 1 {name=l175 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2720 880 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {always on, stands in for one inverter delay} 2820 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 990 0 0 {name=M44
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
C {devices/lab_pin.sym} 2720 960 0 1 {name=l177 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2680 990 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 1020 0 1 {name=l179 sig_type=std_logic lab=A2_T}
C {devices/lab_pin.sym} 2720 990 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {always on, stands in for one inverter delay} 2820 978 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1100 0 0 {name=M45
W=1.68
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
C {devices/lab_pin.sym} 2720 1070 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 1100 0 0 {name=l182 sig_type=std_logic lab=A2_T}
C {devices/lab_pin.sym} 2720 1130 0 1 {name=l183 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 2720 1100 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {drives 50 fF of switch gates and wiring} 2820 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1210 0 0 {name=M46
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 1180 0 1 {name=l185 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 2680 1210 0 0 {name=l186 sig_type=std_logic lab=A2_T}
C {devices/lab_pin.sym} 2720 1240 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 1210 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {drives 50 fF of switch gates and wiring} 2820 1198 0 0 0.2 0.2 {}
T {phase 2 delay} 3560 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M47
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l190 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l191 sig_type=std_logic lab=D2_S1}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {slow stage, L 1 into the MIM load} 3720 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 110 0 0 {name=M48
W=0.42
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
C {devices/lab_pin.sym} 3620 80 0 1 {name=l193 sig_type=std_logic lab=D2_S1}
C {devices/lab_pin.sym} 3580 110 0 0 {name=l194 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 3620 140 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 110 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {slow stage, L 1 into the MIM load} 3720 98 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 220 0 0 {name=CD21 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 190 0 1 {name=l197 sig_type=std_logic lab=D2_S1}
C {devices/lab_pin.sym} 3600 250 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {delay load, about 75 fF} 3720 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 330 0 0 {name=M49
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
C {devices/lab_pin.sym} 3620 300 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 330 0 0 {name=l200 sig_type=std_logic lab=D2_S1}
C {devices/lab_pin.sym} 3620 360 0 1 {name=l201 sig_type=std_logic lab=D2_F1}
C {devices/lab_pin.sym} 3620 330 0 1 {name=l202 sig_type=std_logic lab=VDD}
T {squares the slow ramp} 3720 318 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 440 0 0 {name=M50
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
C {devices/lab_pin.sym} 3620 410 0 1 {name=l203 sig_type=std_logic lab=D2_F1}
C {devices/lab_pin.sym} 3580 440 0 0 {name=l204 sig_type=std_logic lab=D2_S1}
C {devices/lab_pin.sym} 3620 470 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 440 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {squares the slow ramp} 3720 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 550 0 0 {name=M51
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
C {devices/lab_pin.sym} 3620 520 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 550 0 0 {name=l208 sig_type=std_logic lab=D2_F1}
C {devices/lab_pin.sym} 3620 580 0 1 {name=l209 sig_type=std_logic lab=D2_F2}
C {devices/lab_pin.sym} 3620 550 0 1 {name=l210 sig_type=std_logic lab=VDD}
T {inverts the edge into the second slow stage} 3720 538 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 660 0 0 {name=M52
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
C {devices/lab_pin.sym} 3620 630 0 1 {name=l211 sig_type=std_logic lab=D2_F2}
C {devices/lab_pin.sym} 3580 660 0 0 {name=l212 sig_type=std_logic lab=D2_F1}
C {devices/lab_pin.sym} 3620 690 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 660 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {inverts the edge into the second slow stage} 3720 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 770 0 0 {name=M53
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 740 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 770 0 0 {name=l216 sig_type=std_logic lab=D2_F2}
C {devices/lab_pin.sym} 3620 800 0 1 {name=l217 sig_type=std_logic lab=D2_S2}
C {devices/lab_pin.sym} 3620 770 0 1 {name=l218 sig_type=std_logic lab=VDD}
T {slow stage, L 1 into the MIM load} 3720 758 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 880 0 0 {name=M54
W=0.42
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
C {devices/lab_pin.sym} 3620 850 0 1 {name=l219 sig_type=std_logic lab=D2_S2}
C {devices/lab_pin.sym} 3580 880 0 0 {name=l220 sig_type=std_logic lab=D2_F2}
C {devices/lab_pin.sym} 3620 910 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 880 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {slow stage, L 1 into the MIM load} 3720 868 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 990 0 0 {name=CD22 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 960 0 1 {name=l223 sig_type=std_logic lab=D2_S2}
C {devices/lab_pin.sym} 3600 1020 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {delay load, about 75 fF} 3720 978 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1100 0 0 {name=M55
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
C {devices/lab_pin.sym} 3620 1070 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 1100 0 0 {name=l226 sig_type=std_logic lab=D2_S2}
C {devices/lab_pin.sym} 3620 1130 0 1 {name=l227 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 3620 1100 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {squares the slow ramp} 3720 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1210 0 0 {name=M56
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
C {devices/lab_pin.sym} 3620 1180 0 1 {name=l229 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 3580 1210 0 0 {name=l230 sig_type=std_logic lab=D2_S2}
C {devices/lab_pin.sym} 3620 1240 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 1210 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {squares the slow ramp} 3720 1198 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1320 0 0 {name=M57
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
C {devices/lab_pin.sym} 3620 1290 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 1320 0 0 {name=l234 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 3620 1350 0 1 {name=l235 sig_type=std_logic lab=C2_B}
C {devices/lab_pin.sym} 3620 1320 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {drives the output stage} 3720 1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1430 0 0 {name=M58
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
C {devices/lab_pin.sym} 3620 1400 0 1 {name=l237 sig_type=std_logic lab=C2_B}
C {devices/lab_pin.sym} 3580 1430 0 0 {name=l238 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 3620 1460 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 1430 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {drives the output stage} 3720 1418 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1540 0 0 {name=M59
W=2.52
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
C {devices/lab_pin.sym} 3620 1510 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 1540 0 0 {name=l242 sig_type=std_logic lab=C2_B}
C {devices/lab_pin.sym} 3620 1570 0 1 {name=l243 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} 3620 1540 0 1 {name=l244 sig_type=std_logic lab=VDD}
T {drives 80 fF on PxD, same size on PxDB to stay aligned} 3720 1528 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1650 0 0 {name=M60
W=1.26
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
C {devices/lab_pin.sym} 3620 1620 0 1 {name=l245 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} 3580 1650 0 0 {name=l246 sig_type=std_logic lab=C2_B}
C {devices/lab_pin.sym} 3620 1680 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 1650 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {drives 80 fF on PxD, same size on PxDB to stay aligned} 3720 1638 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1760 0 0 {name=M61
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
C {devices/lab_pin.sym} 3620 1730 0 1 {name=l249 sig_type=std_logic lab=C2_T}
C {devices/lab_pin.sym} 3580 1760 0 0 {name=l250 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 1790 0 1 {name=l251 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 3620 1760 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {always on, stands in for one inverter delay} 3720 1748 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1870 0 0 {name=M62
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
C {devices/lab_pin.sym} 3620 1840 0 1 {name=l253 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 3580 1870 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 1900 0 1 {name=l255 sig_type=std_logic lab=C2_T}
C {devices/lab_pin.sym} 3620 1870 0 1 {name=l256 sig_type=std_logic lab=VDD}
T {always on, stands in for one inverter delay} 3720 1858 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1980 0 0 {name=M63
W=2.52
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
C {devices/lab_pin.sym} 3620 1950 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 1980 0 0 {name=l258 sig_type=std_logic lab=C2_T}
C {devices/lab_pin.sym} 3620 2010 0 1 {name=l259 sig_type=std_logic lab=P2DB}
C {devices/lab_pin.sym} 3620 1980 0 1 {name=l260 sig_type=std_logic lab=VDD}
T {drives 80 fF on PxD, same size on PxDB to stay aligned} 3720 1968 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2090 0 0 {name=M64
W=1.26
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
C {devices/lab_pin.sym} 3620 2060 0 1 {name=l261 sig_type=std_logic lab=P2DB}
C {devices/lab_pin.sym} 3580 2090 0 0 {name=l262 sig_type=std_logic lab=C2_T}
C {devices/lab_pin.sym} 3620 2120 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 2090 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {drives 80 fF on PxD, same size on PxDB to stay aligned} 3720 2078 0 0 0.2 0.2 {}
