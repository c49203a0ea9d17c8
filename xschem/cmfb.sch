v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=OUTN}
C {devices/opin.sym} -300 -520 0 0 {name=p3 lab=CMC}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=CMREF}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=P1}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=P1B}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=P2}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=P2B}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
T {Switched-capacitor CMFB} -420 -760 0 0 0.5 0.5 {}
T {Sense capacitors} -40 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CSENSEP1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=CMC}
T {sense, two 3x3 units per side, 40 fF beside the 200 fF summer load} 150 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=CSENSEP2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 1 {name=l3 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 0 180 0 1 {name=l4 sig_type=std_logic lab=CMC}
T {sense, two 3x3 units per side, 40 fF beside the 200 fF summer load} 150 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CSENSEN1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l5 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 0 330 0 1 {name=l6 sig_type=std_logic lab=CMC}
T {sense, two 3x3 units per side, 40 fF beside the 200 fF summer load} 150 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=CSENSEN2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 420 0 1 {name=l7 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 0 480 0 1 {name=l8 sig_type=std_logic lab=CMC}
T {sense, two 3x3 units per side, 40 fF beside the 200 fF summer load} 150 440 0 0 0.25 0.25 {}
T {Refresh capacitors} -40 670 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 750 0 0 {name=CREFRESHP model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 720 0 1 {name=l9 sig_type=std_logic lab=refresh_p_top}
C {devices/lab_pin.sym} 0 780 0 1 {name=l10 sig_type=std_logic lab=refresh_p_bottom}
T {refresh, one 3x3 unit, takes a third of the CM error per cycle} 150 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CREFRESHN model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l11 sig_type=std_logic lab=refresh_n_top}
C {devices/lab_pin.sym} 0 930 0 1 {name=l12 sig_type=std_logic lab=refresh_n_bottom}
T {refresh, one 3x3 unit, takes a third of the CM error per cycle} 150 890 0 0 0.25 0.25 {}
T {Share on P1, refresh on P2} 1200 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 0 0 0 {name=MNSHAREPT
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l13 sig_type=std_logic lab=refresh_p_top}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l14 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=P1}
T {minimum lvt switch, passes mid-rail with little charge injection} 1390 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 0 0 0 {name=MPSHAREPT
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 30 0 1 {name=l17 sig_type=std_logic lab=refresh_p_top}
C {devices/lab_pin.sym} 1880 -30 0 1 {name=l18 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l20 sig_type=std_logic lab=P1B}
T {minimum lvt pmos half of the gate} 2010 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 150 0 0 {name=MNSHAREPB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 120 0 1 {name=l21 sig_type=std_logic lab=refresh_p_bottom}
C {devices/lab_pin.sym} 1260 180 0 1 {name=l22 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1260 150 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l24 sig_type=std_logic lab=P1}
T {minimum lvt switch, passes mid-rail with little charge injection} 1390 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 150 0 0 {name=MPSHAREPB
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 180 0 1 {name=l25 sig_type=std_logic lab=refresh_p_bottom}
C {devices/lab_pin.sym} 1880 120 0 1 {name=l26 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1880 150 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 150 0 0 {name=l28 sig_type=std_logic lab=P1B}
T {minimum lvt pmos half of the gate} 2010 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 300 0 0 {name=MNSHARENT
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l29 sig_type=std_logic lab=refresh_n_top}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l30 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l32 sig_type=std_logic lab=P1}
T {minimum lvt switch, passes mid-rail with little charge injection} 1390 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 300 0 0 {name=MPSHARENT
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 330 0 1 {name=l33 sig_type=std_logic lab=refresh_n_top}
C {devices/lab_pin.sym} 1880 270 0 1 {name=l34 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1880 300 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l36 sig_type=std_logic lab=P1B}
T {minimum lvt pmos half of the gate} 2010 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 450 0 0 {name=MNSHARENB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 420 0 1 {name=l37 sig_type=std_logic lab=refresh_n_bottom}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l38 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l40 sig_type=std_logic lab=P1}
T {minimum lvt switch, passes mid-rail with little charge injection} 1390 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 450 0 0 {name=MPSHARENB
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 480 0 1 {name=l41 sig_type=std_logic lab=refresh_n_bottom}
C {devices/lab_pin.sym} 1880 420 0 1 {name=l42 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1880 450 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 450 0 0 {name=l44 sig_type=std_logic lab=P1B}
T {minimum lvt pmos half of the gate} 2010 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 600 0 0 {name=MNLOADPT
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l45 sig_type=std_logic lab=refresh_p_top}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l46 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l48 sig_type=std_logic lab=P2}
T {minimum lvt switch, passes mid-rail with little charge injection} 1390 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 600 0 0 {name=MPLOADPT
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 630 0 1 {name=l49 sig_type=std_logic lab=refresh_p_top}
C {devices/lab_pin.sym} 1880 570 0 1 {name=l50 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1880 600 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l52 sig_type=std_logic lab=P2B}
T {minimum lvt pmos half of the gate} 2010 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 750 0 0 {name=MNLOADPB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 720 0 1 {name=l53 sig_type=std_logic lab=refresh_p_bottom}
C {devices/lab_pin.sym} 1260 780 0 1 {name=l54 sig_type=std_logic lab=CMREF}
C {devices/lab_pin.sym} 1260 750 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l56 sig_type=std_logic lab=P2}
T {minimum lvt switch, passes mid-rail with little charge injection} 1390 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 750 0 0 {name=MPLOADPB
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 780 0 1 {name=l57 sig_type=std_logic lab=refresh_p_bottom}
C {devices/lab_pin.sym} 1880 720 0 1 {name=l58 sig_type=std_logic lab=CMREF}
C {devices/lab_pin.sym} 1880 750 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 750 0 0 {name=l60 sig_type=std_logic lab=P2B}
T {minimum lvt pmos half of the gate} 2010 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 900 0 0 {name=MNLOADNT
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 870 0 1 {name=l61 sig_type=std_logic lab=refresh_n_top}
C {devices/lab_pin.sym} 1260 930 0 1 {name=l62 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1260 900 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l64 sig_type=std_logic lab=P2}
T {minimum lvt switch, passes mid-rail with little charge injection} 1390 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 900 0 0 {name=MPLOADNT
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 930 0 1 {name=l65 sig_type=std_logic lab=refresh_n_top}
C {devices/lab_pin.sym} 1880 870 0 1 {name=l66 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1880 900 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 900 0 0 {name=l68 sig_type=std_logic lab=P2B}
T {minimum lvt pmos half of the gate} 2010 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1050 0 0 {name=MNLOADNB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1020 0 1 {name=l69 sig_type=std_logic lab=refresh_n_bottom}
C {devices/lab_pin.sym} 1260 1080 0 1 {name=l70 sig_type=std_logic lab=CMREF}
C {devices/lab_pin.sym} 1260 1050 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l72 sig_type=std_logic lab=P2}
T {minimum lvt switch, passes mid-rail with little charge injection} 1390 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 1050 0 0 {name=MPLOADNB
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 1080 0 1 {name=l73 sig_type=std_logic lab=refresh_n_bottom}
C {devices/lab_pin.sym} 1880 1020 0 1 {name=l74 sig_type=std_logic lab=CMREF}
C {devices/lab_pin.sym} 1880 1050 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 1050 0 0 {name=l76 sig_type=std_logic lab=P2B}
T {minimum lvt pmos half of the gate} 2010 1040 0 0 0.25 0.25 {}
