v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=SP}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=SN}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=OUTP}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=OUTN}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=P1}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=P1B}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=P1D}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=P1DB}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=P2}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=P2B}
C {devices/ipin.sym} -400 -140 0 0 {name=p14 lab=P2D}
C {devices/ipin.sym} -400 -120 0 0 {name=p15 lab=P2DB}
C {devices/iopin.sym} -400 -100 0 0 {name=p16 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p17 lab=VSS}
T {Cs2 and Ci2 in 4x4 um units, a2 = Cs2/Ci2 = 2/3} -400 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MNINP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=lMNINP_0 lab=INP}
C {devices/lab_pin.sym} -20 -300 0 0 {name=lMNINP_1 lab=P1D}
C {devices/lab_pin.sym} 20 -270 0 1 {name=lMNINP_2 lab=BPP}
C {devices/lab_pin.sym} 20 -300 0 1 {name=lMNINP_3 lab=VSS}
T {samples I1 on p1d: low-vt gate at mid-rail} 80 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MPINP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=lMPINP_0 lab=BPP}
C {devices/lab_pin.sym} 280 -300 0 0 {name=lMPINP_1 lab=P1DB}
C {devices/lab_pin.sym} 320 -270 0 1 {name=lMPINP_2 lab=INP}
C {devices/lab_pin.sym} 320 -300 0 1 {name=lMPINP_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -180 0 0 {name=MNCMP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=lMNCMP_0 lab=TPP}
C {devices/lab_pin.sym} -20 -180 0 0 {name=lMNCMP_1 lab=P1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=lMNCMP_2 lab=VCM}
C {devices/lab_pin.sym} 20 -180 0 1 {name=lMNCMP_3 lab=VSS}
T {top plate to VCM, opens first} 80 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -180 0 0 {name=MPCMP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -210 0 1 {name=lMPCMP_0 lab=VCM}
C {devices/lab_pin.sym} 280 -180 0 0 {name=lMPCMP_1 lab=P1B}
C {devices/lab_pin.sym} 320 -150 0 1 {name=lMPCMP_2 lab=TPP}
C {devices/lab_pin.sym} 320 -180 0 1 {name=lMPCMP_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 0 0 {name=MNSUMP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=lMNSUMP_0 lab=TPP}
C {devices/lab_pin.sym} -20 -60 0 0 {name=lMNSUMP_1 lab=P2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMNSUMP_2 lab=SP}
C {devices/lab_pin.sym} 20 -60 0 1 {name=lMNSUMP_3 lab=VSS}
T {top plate to summing node} 80 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=MPSUMP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=lMPSUMP_0 lab=SP}
C {devices/lab_pin.sym} 280 -60 0 0 {name=lMPSUMP_1 lab=P2B}
C {devices/lab_pin.sym} 320 -30 0 1 {name=lMPSUMP_2 lab=TPP}
C {devices/lab_pin.sym} 320 -60 0 1 {name=lMPSUMP_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MNBTP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMNBTP_0 lab=BPP}
C {devices/lab_pin.sym} -20 60 0 0 {name=lMNBTP_1 lab=P2D}
C {devices/lab_pin.sym} 20 90 0 1 {name=lMNBTP_2 lab=VCM}
C {devices/lab_pin.sym} 20 60 0 1 {name=lMNBTP_3 lab=VSS}
T {bottom plate to VCM on p2d moves a2 I1 onto Ci2} 80 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 60 0 0 {name=MPBTP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=lMPBTP_0 lab=VCM}
C {devices/lab_pin.sym} 280 60 0 0 {name=lMPBTP_1 lab=P2DB}
C {devices/lab_pin.sym} 320 90 0 1 {name=lMPBTP_2 lab=BPP}
C {devices/lab_pin.sym} 320 60 0 1 {name=lMPBTP_3 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=CSP0 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -230 0 1 {name=lCSP0_t lab=TPP}
C {devices/lab_pin.sym} 800 -170 0 1 {name=lCSP0_b lab=BPP}
T {Cs2: 2 units} 840 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CSP1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 1 {name=lCSP1_t lab=TPP}
C {devices/lab_pin.sym} 900 -170 0 1 {name=lCSP1_b lab=BPP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=CIP0 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 1 {name=lCIP0_t lab=SP}
C {devices/lab_pin.sym} 800 130 0 1 {name=lCIP0_b lab=OUTP}
T {Ci2: 3 units, top plate on the summing node} 840 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=CIP1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 1 {name=lCIP1_t lab=SP}
C {devices/lab_pin.sym} 900 130 0 1 {name=lCIP1_b lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=CIP2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 1 {name=lCIP2_t lab=SP}
C {devices/lab_pin.sym} 1000 130 0 1 {name=lCIP2_b lab=OUTP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNINN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=lMNINN_0 lab=INN}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMNINN_1 lab=P1D}
C {devices/lab_pin.sym} 20 430 0 1 {name=lMNINN_2 lab=BPN}
C {devices/lab_pin.sym} 20 400 0 1 {name=lMNINN_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MPINN L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=lMPINN_0 lab=BPN}
C {devices/lab_pin.sym} 280 400 0 0 {name=lMPINN_1 lab=P1DB}
C {devices/lab_pin.sym} 320 430 0 1 {name=lMPINN_2 lab=INN}
C {devices/lab_pin.sym} 320 400 0 1 {name=lMPINN_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MNCMN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=lMNCMN_0 lab=TPN}
C {devices/lab_pin.sym} -20 520 0 0 {name=lMNCMN_1 lab=P1}
C {devices/lab_pin.sym} 20 550 0 1 {name=lMNCMN_2 lab=VCM}
C {devices/lab_pin.sym} 20 520 0 1 {name=lMNCMN_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 520 0 0 {name=MPCMN L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=lMPCMN_0 lab=VCM}
C {devices/lab_pin.sym} 280 520 0 0 {name=lMPCMN_1 lab=P1B}
C {devices/lab_pin.sym} 320 550 0 1 {name=lMPCMN_2 lab=TPN}
C {devices/lab_pin.sym} 320 520 0 1 {name=lMPCMN_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MNSUMN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=lMNSUMN_0 lab=TPN}
C {devices/lab_pin.sym} -20 640 0 0 {name=lMNSUMN_1 lab=P2}
C {devices/lab_pin.sym} 20 670 0 1 {name=lMNSUMN_2 lab=SN}
C {devices/lab_pin.sym} 20 640 0 1 {name=lMNSUMN_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 640 0 0 {name=MPSUMN L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 610 0 1 {name=lMPSUMN_0 lab=SN}
C {devices/lab_pin.sym} 280 640 0 0 {name=lMPSUMN_1 lab=P2B}
C {devices/lab_pin.sym} 320 670 0 1 {name=lMPSUMN_2 lab=TPN}
C {devices/lab_pin.sym} 320 640 0 1 {name=lMPSUMN_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 760 0 0 {name=MNBTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 1 {name=lMNBTN_0 lab=BPN}
C {devices/lab_pin.sym} -20 760 0 0 {name=lMNBTN_1 lab=P2D}
C {devices/lab_pin.sym} 20 790 0 1 {name=lMNBTN_2 lab=VCM}
C {devices/lab_pin.sym} 20 760 0 1 {name=lMNBTN_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 760 0 0 {name=MPBTN L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 730 0 1 {name=lMPBTN_0 lab=VCM}
C {devices/lab_pin.sym} 280 760 0 0 {name=lMPBTN_1 lab=P2DB}
C {devices/lab_pin.sym} 320 790 0 1 {name=lMPBTN_2 lab=BPN}
C {devices/lab_pin.sym} 320 760 0 1 {name=lMPBTN_3 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 0 0 {name=CSN0 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 470 0 1 {name=lCSN0_t lab=TPN}
C {devices/lab_pin.sym} 800 530 0 1 {name=lCSN0_b lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=CSN1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 1 {name=lCSN1_t lab=TPN}
C {devices/lab_pin.sym} 900 530 0 1 {name=lCSN1_b lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CIN0 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=lCIN0_t lab=SN}
C {devices/lab_pin.sym} 800 830 0 1 {name=lCIN0_b lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=CIN1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 1 {name=lCIN1_t lab=SN}
C {devices/lab_pin.sym} 900 830 0 1 {name=lCIN1_b lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=CIN2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 1 {name=lCIN2_t lab=SN}
C {devices/lab_pin.sym} 1000 830 0 1 {name=lCIN2_b lab=OUTN}
