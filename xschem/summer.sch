v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=UN}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=I1P}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=I1N}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=I2P}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=I2N}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=VCM}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=YP}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=YN}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=P1D}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=P1DB}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=P2D}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=P2DB}
C {devices/iopin.sym} -400 -140 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p15 lab=VSS}
T {C0 : C1 : C2 = 4 : 10 : 5 units of 3x3 um, so Y = U + 2.5 I1 + 1.25 I2 in the input's scale} -400 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MNS0P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=lMNS0P_0 lab=UP}
C {devices/lab_pin.sym} -20 -300 0 0 {name=lMNS0P_1 lab=P1D}
C {devices/lab_pin.sym} 20 -270 0 1 {name=lMNS0P_2 lab=B0P}
C {devices/lab_pin.sym} 20 -300 0 1 {name=lMNS0P_3 lab=VSS}
T {bottom plate to its source on p1d} 80 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MPS0P L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=lMPS0P_0 lab=B0P}
C {devices/lab_pin.sym} 280 -300 0 0 {name=lMPS0P_1 lab=P1DB}
C {devices/lab_pin.sym} 320 -270 0 1 {name=lMPS0P_2 lab=UP}
C {devices/lab_pin.sym} 320 -300 0 1 {name=lMPS0P_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -180 0 0 {name=MNR0P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=lMNR0P_0 lab=B0P}
C {devices/lab_pin.sym} -20 -180 0 0 {name=lMNR0P_1 lab=P2D}
C {devices/lab_pin.sym} 20 -150 0 1 {name=lMNR0P_2 lab=VCM}
C {devices/lab_pin.sym} 20 -180 0 1 {name=lMNR0P_3 lab=VSS}
T {bottom plate reset on p2d} 80 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -180 0 0 {name=MPR0P L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -210 0 1 {name=lMPR0P_0 lab=VCM}
C {devices/lab_pin.sym} 280 -180 0 0 {name=lMPR0P_1 lab=P2DB}
C {devices/lab_pin.sym} 320 -150 0 1 {name=lMPR0P_2 lab=B0P}
C {devices/lab_pin.sym} 320 -180 0 1 {name=lMPR0P_3 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=C0P0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 1 {name=lC0P0_t lab=YP}
C {devices/lab_pin.sym} 800 -270 0 1 {name=lC0P0_b lab=B0P}
T {C0: input path, 4 units} 840 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=C0P1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 1 {name=lC0P1_t lab=YP}
C {devices/lab_pin.sym} 900 -270 0 1 {name=lC0P1_b lab=B0P}
T {C0: input path, 4 units} 940 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=C0P2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=lC0P2_t lab=YP}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=lC0P2_b lab=B0P}
T {C0: input path, 4 units} 1040 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -300 0 0 {name=C0P3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=lC0P3_t lab=YP}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=lC0P3_b lab=B0P}
T {C0: input path, 4 units} 1140 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 0 0 {name=MNS1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=lMNS1P_0 lab=I1P}
C {devices/lab_pin.sym} -20 -60 0 0 {name=lMNS1P_1 lab=P1D}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMNS1P_2 lab=B1P}
C {devices/lab_pin.sym} 20 -60 0 1 {name=lMNS1P_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=MPS1P L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=lMPS1P_0 lab=B1P}
C {devices/lab_pin.sym} 280 -60 0 0 {name=lMPS1P_1 lab=P1DB}
C {devices/lab_pin.sym} 320 -30 0 1 {name=lMPS1P_2 lab=I1P}
C {devices/lab_pin.sym} 320 -60 0 1 {name=lMPS1P_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MNR1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMNR1P_0 lab=B1P}
C {devices/lab_pin.sym} -20 60 0 0 {name=lMNR1P_1 lab=P2D}
C {devices/lab_pin.sym} 20 90 0 1 {name=lMNR1P_2 lab=VCM}
C {devices/lab_pin.sym} 20 60 0 1 {name=lMNR1P_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 60 0 0 {name=MPR1P L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=lMPR1P_0 lab=VCM}
C {devices/lab_pin.sym} 280 60 0 0 {name=lMPR1P_1 lab=P2DB}
C {devices/lab_pin.sym} 320 90 0 1 {name=lMPR1P_2 lab=B1P}
C {devices/lab_pin.sym} 320 60 0 1 {name=lMPR1P_3 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -60 0 0 {name=C1P0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -90 0 1 {name=lC1P0_t lab=YP}
C {devices/lab_pin.sym} 800 -30 0 1 {name=lC1P0_b lab=B1P}
T {C1: c1 = 10/4} 840 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -60 0 0 {name=C1P1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -90 0 1 {name=lC1P1_t lab=YP}
C {devices/lab_pin.sym} 900 -30 0 1 {name=lC1P1_b lab=B1P}
T {C1: c1 = 10/4} 940 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -60 0 0 {name=C1P2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -90 0 1 {name=lC1P2_t lab=YP}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=lC1P2_b lab=B1P}
T {C1: c1 = 10/4} 1040 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -60 0 0 {name=C1P3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -90 0 1 {name=lC1P3_t lab=YP}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=lC1P3_b lab=B1P}
T {C1: c1 = 10/4} 1140 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -60 0 0 {name=C1P4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -90 0 1 {name=lC1P4_t lab=YP}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=lC1P4_b lab=B1P}
T {C1: c1 = 10/4} 1240 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -60 0 0 {name=C1P5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -90 0 1 {name=lC1P5_t lab=YP}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=lC1P5_b lab=B1P}
T {C1: c1 = 10/4} 1340 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -60 0 0 {name=C1P6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -90 0 1 {name=lC1P6_t lab=YP}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=lC1P6_b lab=B1P}
T {C1: c1 = 10/4} 1440 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -60 0 0 {name=C1P7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -90 0 1 {name=lC1P7_t lab=YP}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=lC1P7_b lab=B1P}
T {C1: c1 = 10/4} 1540 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -60 0 0 {name=C1P8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -90 0 1 {name=lC1P8_t lab=YP}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=lC1P8_b lab=B1P}
T {C1: c1 = 10/4} 1640 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -60 0 0 {name=C1P9 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -90 0 1 {name=lC1P9_t lab=YP}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=lC1P9_b lab=B1P}
T {C1: c1 = 10/4} 1740 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 180 0 0 {name=MNS2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=lMNS2P_0 lab=I2P}
C {devices/lab_pin.sym} -20 180 0 0 {name=lMNS2P_1 lab=P1D}
C {devices/lab_pin.sym} 20 210 0 1 {name=lMNS2P_2 lab=B2P}
C {devices/lab_pin.sym} 20 180 0 1 {name=lMNS2P_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 180 0 0 {name=MPS2P L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 150 0 1 {name=lMPS2P_0 lab=B2P}
C {devices/lab_pin.sym} 280 180 0 0 {name=lMPS2P_1 lab=P1DB}
C {devices/lab_pin.sym} 320 210 0 1 {name=lMPS2P_2 lab=I2P}
C {devices/lab_pin.sym} 320 180 0 1 {name=lMPS2P_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MNR2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=lMNR2P_0 lab=B2P}
C {devices/lab_pin.sym} -20 300 0 0 {name=lMNR2P_1 lab=P2D}
C {devices/lab_pin.sym} 20 330 0 1 {name=lMNR2P_2 lab=VCM}
C {devices/lab_pin.sym} 20 300 0 1 {name=lMNR2P_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MPR2P L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=lMPR2P_0 lab=VCM}
C {devices/lab_pin.sym} 280 300 0 0 {name=lMPR2P_1 lab=P2DB}
C {devices/lab_pin.sym} 320 330 0 1 {name=lMPR2P_2 lab=B2P}
C {devices/lab_pin.sym} 320 300 0 1 {name=lMPR2P_3 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 180 0 0 {name=C2P0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 150 0 1 {name=lC2P0_t lab=YP}
C {devices/lab_pin.sym} 800 210 0 1 {name=lC2P0_b lab=B2P}
T {C2: c2 = 5/4} 840 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 180 0 0 {name=C2P1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 150 0 1 {name=lC2P1_t lab=YP}
C {devices/lab_pin.sym} 900 210 0 1 {name=lC2P1_b lab=B2P}
T {C2: c2 = 5/4} 940 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 180 0 0 {name=C2P2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 150 0 1 {name=lC2P2_t lab=YP}
C {devices/lab_pin.sym} 1000 210 0 1 {name=lC2P2_b lab=B2P}
T {C2: c2 = 5/4} 1040 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 180 0 0 {name=C2P3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 150 0 1 {name=lC2P3_t lab=YP}
C {devices/lab_pin.sym} 1100 210 0 1 {name=lC2P3_b lab=B2P}
T {C2: c2 = 5/4} 1140 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 180 0 0 {name=C2P4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 150 0 1 {name=lC2P4_t lab=YP}
C {devices/lab_pin.sym} 1200 210 0 1 {name=lC2P4_b lab=B2P}
T {C2: c2 = 5/4} 1240 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 420 0 0 {name=MNRYP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 1 {name=lMNRYP_0 lab=YP}
C {devices/lab_pin.sym} -20 420 0 0 {name=lMNRYP_1 lab=P2D}
C {devices/lab_pin.sym} 20 450 0 1 {name=lMNRYP_2 lab=VCM}
C {devices/lab_pin.sym} 20 420 0 1 {name=lMNRYP_3 lab=VSS}
T {summing node reset on p2d, so the comparator keeps its input until p2d} 80 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 420 0 0 {name=MPRYP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 390 0 1 {name=lMPRYP_0 lab=VCM}
C {devices/lab_pin.sym} 280 420 0 0 {name=lMPRYP_1 lab=P2DB}
C {devices/lab_pin.sym} 320 450 0 1 {name=lMPRYP_2 lab=YP}
C {devices/lab_pin.sym} 320 420 0 1 {name=lMPRYP_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MNS0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=lMNS0N_0 lab=UN}
C {devices/lab_pin.sym} -20 700 0 0 {name=lMNS0N_1 lab=P1D}
C {devices/lab_pin.sym} 20 730 0 1 {name=lMNS0N_2 lab=B0N}
C {devices/lab_pin.sym} 20 700 0 1 {name=lMNS0N_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 700 0 0 {name=MPS0N L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=lMPS0N_0 lab=B0N}
C {devices/lab_pin.sym} 280 700 0 0 {name=lMPS0N_1 lab=P1DB}
C {devices/lab_pin.sym} 320 730 0 1 {name=lMPS0N_2 lab=UN}
C {devices/lab_pin.sym} 320 700 0 1 {name=lMPS0N_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 820 0 0 {name=MNR0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 1 {name=lMNR0N_0 lab=B0N}
C {devices/lab_pin.sym} -20 820 0 0 {name=lMNR0N_1 lab=P2D}
C {devices/lab_pin.sym} 20 850 0 1 {name=lMNR0N_2 lab=VCM}
C {devices/lab_pin.sym} 20 820 0 1 {name=lMNR0N_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 820 0 0 {name=MPR0N L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 790 0 1 {name=lMPR0N_0 lab=VCM}
C {devices/lab_pin.sym} 280 820 0 0 {name=lMPR0N_1 lab=P2DB}
C {devices/lab_pin.sym} 320 850 0 1 {name=lMPR0N_2 lab=B0N}
C {devices/lab_pin.sym} 320 820 0 1 {name=lMPR0N_3 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=C0N0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 670 0 1 {name=lC0N0_t lab=YN}
C {devices/lab_pin.sym} 800 730 0 1 {name=lC0N0_b lab=B0N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=C0N1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 1 {name=lC0N1_t lab=YN}
C {devices/lab_pin.sym} 900 730 0 1 {name=lC0N1_b lab=B0N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=C0N2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 670 0 1 {name=lC0N2_t lab=YN}
C {devices/lab_pin.sym} 1000 730 0 1 {name=lC0N2_b lab=B0N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 700 0 0 {name=C0N3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 670 0 1 {name=lC0N3_t lab=YN}
C {devices/lab_pin.sym} 1100 730 0 1 {name=lC0N3_b lab=B0N}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 940 0 0 {name=MNS1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 1 {name=lMNS1N_0 lab=I1N}
C {devices/lab_pin.sym} -20 940 0 0 {name=lMNS1N_1 lab=P1D}
C {devices/lab_pin.sym} 20 970 0 1 {name=lMNS1N_2 lab=B1N}
C {devices/lab_pin.sym} 20 940 0 1 {name=lMNS1N_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 940 0 0 {name=MPS1N L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 910 0 1 {name=lMPS1N_0 lab=B1N}
C {devices/lab_pin.sym} 280 940 0 0 {name=lMPS1N_1 lab=P1DB}
C {devices/lab_pin.sym} 320 970 0 1 {name=lMPS1N_2 lab=I1N}
C {devices/lab_pin.sym} 320 940 0 1 {name=lMPS1N_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1060 0 0 {name=MNR1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=lMNR1N_0 lab=B1N}
C {devices/lab_pin.sym} -20 1060 0 0 {name=lMNR1N_1 lab=P2D}
C {devices/lab_pin.sym} 20 1090 0 1 {name=lMNR1N_2 lab=VCM}
C {devices/lab_pin.sym} 20 1060 0 1 {name=lMNR1N_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1060 0 0 {name=MPR1N L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1030 0 1 {name=lMPR1N_0 lab=VCM}
C {devices/lab_pin.sym} 280 1060 0 0 {name=lMPR1N_1 lab=P2DB}
C {devices/lab_pin.sym} 320 1090 0 1 {name=lMPR1N_2 lab=B1N}
C {devices/lab_pin.sym} 320 1060 0 1 {name=lMPR1N_3 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 940 0 0 {name=C1N0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 910 0 1 {name=lC1N0_t lab=YN}
C {devices/lab_pin.sym} 800 970 0 1 {name=lC1N0_b lab=B1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 940 0 0 {name=C1N1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 910 0 1 {name=lC1N1_t lab=YN}
C {devices/lab_pin.sym} 900 970 0 1 {name=lC1N1_b lab=B1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 940 0 0 {name=C1N2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 910 0 1 {name=lC1N2_t lab=YN}
C {devices/lab_pin.sym} 1000 970 0 1 {name=lC1N2_b lab=B1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 940 0 0 {name=C1N3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 910 0 1 {name=lC1N3_t lab=YN}
C {devices/lab_pin.sym} 1100 970 0 1 {name=lC1N3_b lab=B1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 940 0 0 {name=C1N4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 910 0 1 {name=lC1N4_t lab=YN}
C {devices/lab_pin.sym} 1200 970 0 1 {name=lC1N4_b lab=B1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 940 0 0 {name=C1N5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 910 0 1 {name=lC1N5_t lab=YN}
C {devices/lab_pin.sym} 1300 970 0 1 {name=lC1N5_b lab=B1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 940 0 0 {name=C1N6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 910 0 1 {name=lC1N6_t lab=YN}
C {devices/lab_pin.sym} 1400 970 0 1 {name=lC1N6_b lab=B1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 940 0 0 {name=C1N7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 910 0 1 {name=lC1N7_t lab=YN}
C {devices/lab_pin.sym} 1500 970 0 1 {name=lC1N7_b lab=B1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 940 0 0 {name=C1N8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 910 0 1 {name=lC1N8_t lab=YN}
C {devices/lab_pin.sym} 1600 970 0 1 {name=lC1N8_b lab=B1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 940 0 0 {name=C1N9 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 910 0 1 {name=lC1N9_t lab=YN}
C {devices/lab_pin.sym} 1700 970 0 1 {name=lC1N9_b lab=B1N}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1180 0 0 {name=MNS2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 1 {name=lMNS2N_0 lab=I2N}
C {devices/lab_pin.sym} -20 1180 0 0 {name=lMNS2N_1 lab=P1D}
C {devices/lab_pin.sym} 20 1210 0 1 {name=lMNS2N_2 lab=B2N}
C {devices/lab_pin.sym} 20 1180 0 1 {name=lMNS2N_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1180 0 0 {name=MPS2N L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1150 0 1 {name=lMPS2N_0 lab=B2N}
C {devices/lab_pin.sym} 280 1180 0 0 {name=lMPS2N_1 lab=P1DB}
C {devices/lab_pin.sym} 320 1210 0 1 {name=lMPS2N_2 lab=I2N}
C {devices/lab_pin.sym} 320 1180 0 1 {name=lMPS2N_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MNR2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=lMNR2N_0 lab=B2N}
C {devices/lab_pin.sym} -20 1300 0 0 {name=lMNR2N_1 lab=P2D}
C {devices/lab_pin.sym} 20 1330 0 1 {name=lMNR2N_2 lab=VCM}
C {devices/lab_pin.sym} 20 1300 0 1 {name=lMNR2N_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1300 0 0 {name=MPR2N L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=lMPR2N_0 lab=VCM}
C {devices/lab_pin.sym} 280 1300 0 0 {name=lMPR2N_1 lab=P2DB}
C {devices/lab_pin.sym} 320 1330 0 1 {name=lMPR2N_2 lab=B2N}
C {devices/lab_pin.sym} 320 1300 0 1 {name=lMPR2N_3 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1180 0 0 {name=C2N0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1150 0 1 {name=lC2N0_t lab=YN}
C {devices/lab_pin.sym} 800 1210 0 1 {name=lC2N0_b lab=B2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1180 0 0 {name=C2N1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1150 0 1 {name=lC2N1_t lab=YN}
C {devices/lab_pin.sym} 900 1210 0 1 {name=lC2N1_b lab=B2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1180 0 0 {name=C2N2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1150 0 1 {name=lC2N2_t lab=YN}
C {devices/lab_pin.sym} 1000 1210 0 1 {name=lC2N2_b lab=B2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1180 0 0 {name=C2N3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1150 0 1 {name=lC2N3_t lab=YN}
C {devices/lab_pin.sym} 1100 1210 0 1 {name=lC2N3_b lab=B2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1180 0 0 {name=C2N4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1150 0 1 {name=lC2N4_t lab=YN}
C {devices/lab_pin.sym} 1200 1210 0 1 {name=lC2N4_b lab=B2N}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1420 0 0 {name=MNRYN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1390 0 1 {name=lMNRYN_0 lab=YN}
C {devices/lab_pin.sym} -20 1420 0 0 {name=lMNRYN_1 lab=P2D}
C {devices/lab_pin.sym} 20 1450 0 1 {name=lMNRYN_2 lab=VCM}
C {devices/lab_pin.sym} 20 1420 0 1 {name=lMNRYN_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1420 0 0 {name=MPRYN L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1390 0 1 {name=lMPRYN_0 lab=VCM}
C {devices/lab_pin.sym} 280 1420 0 0 {name=lMPRYN_1 lab=P2DB}
C {devices/lab_pin.sym} 320 1450 0 1 {name=lMPRYN_2 lab=YN}
C {devices/lab_pin.sym} 320 1420 0 1 {name=lMPRYN_3 lab=VDD}
