v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=VREFP}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=VREFN}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=VCM}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=SP}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=SN}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=OUTP}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=OUTN}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=V}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=VB}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=P1}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=P1B}
C {devices/ipin.sym} -400 -140 0 0 {name=p14 lab=P1D}
C {devices/ipin.sym} -400 -120 0 0 {name=p15 lab=P1DB}
C {devices/ipin.sym} -400 -100 0 0 {name=p16 lab=P2}
C {devices/ipin.sym} -400 -80 0 0 {name=p17 lab=P2B}
C {devices/ipin.sym} -400 -60 0 0 {name=p18 lab=P2D}
C {devices/iopin.sym} -400 -40 0 0 {name=p19 lab=VDD}
C {devices/iopin.sym} -400 -20 0 0 {name=p20 lab=VSS}
T {Cs1 and Ci1 in 5x5 um units, a1 = Cs1/Ci1 = 3/10} -400 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MNINP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=lMNINP_0 lab=INP}
C {devices/lab_pin.sym} -20 -300 0 0 {name=lMNINP_1 lab=P1D}
C {devices/lab_pin.sym} 20 -270 0 1 {name=lMNINP_2 lab=BPP}
C {devices/lab_pin.sym} 20 -300 0 1 {name=lMNINP_3 lab=VSS}
T {input sampling, opens last (p1d): low-vt gate at mid-rail, min size for injection} 80 -305 0 0 0.2 0.2 {}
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
T {top plate to VCM, opens first (p1) so injection is signal-independent} 80 -185 0 0 0.2 0.2 {}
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
T {top plate to summing node: 160 fF settles in under 10 ns at 20 kohm} 80 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=MPSUMP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=lMPSUMP_0 lab=SP}
C {devices/lab_pin.sym} 280 -60 0 0 {name=lMPSUMP_1 lab=P2B}
C {devices/lab_pin.sym} 320 -30 0 1 {name=lMPSUMP_2 lab=TPP}
C {devices/lab_pin.sym} 320 -60 0 1 {name=lMPSUMP_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MNRHP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMNRHP_0 lab=DACP}
C {devices/lab_pin.sym} -20 60 0 0 {name=lMNRHP_1 lab=DACH}
C {devices/lab_pin.sym} 20 90 0 1 {name=lMNRHP_2 lab=VREFP}
C {devices/lab_pin.sym} 20 60 0 1 {name=lMNRHP_3 lab=VSS}
T {DAC to VREFP: gate made of p2d and V} 80 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 60 0 0 {name=MPRHP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=lMPRHP_0 lab=VREFP}
C {devices/lab_pin.sym} 280 60 0 0 {name=lMPRHP_1 lab=DACHB}
C {devices/lab_pin.sym} 320 90 0 1 {name=lMPRHP_2 lab=DACP}
C {devices/lab_pin.sym} 320 60 0 1 {name=lMPRHP_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 180 0 0 {name=MNRLP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=lMNRLP_0 lab=DACP}
C {devices/lab_pin.sym} -20 180 0 0 {name=lMNRLP_1 lab=DACL}
C {devices/lab_pin.sym} 20 210 0 1 {name=lMNRLP_2 lab=VREFN}
C {devices/lab_pin.sym} 20 180 0 1 {name=lMNRLP_3 lab=VSS}
T {DAC to VREFN: gate made of p2d and VB} 80 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 180 0 0 {name=MPRLP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 150 0 1 {name=lMPRLP_0 lab=VREFN}
C {devices/lab_pin.sym} 280 180 0 0 {name=lMPRLP_1 lab=DACLB}
C {devices/lab_pin.sym} 320 210 0 1 {name=lMPRLP_2 lab=DACP}
C {devices/lab_pin.sym} 320 180 0 1 {name=lMPRLP_3 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 60 0 0 {name=RP0 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 30 0 1 {name=lrP0a lab=DACP}
C {devices/lab_pin.sym} 1400 90 0 1 {name=lrP0b lab=DACP1}
C {devices/lab_pin.sym} 1380 60 0 0 {name=lrP0c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 60 0 0 {name=RP1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 30 0 1 {name=lrP1a lab=DACP1}
C {devices/lab_pin.sym} 1500 90 0 1 {name=lrP1b lab=BPP}
C {devices/lab_pin.sym} 1480 60 0 0 {name=lrP1c lab=VSS}
T {DAC resistor: 2 x 46 kohm, shared by both references so the slowed DAC edge stays linear} 1400 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=CSP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -230 0 1 {name=lCSP0_t lab=TPP}
C {devices/lab_pin.sym} 800 -170 0 1 {name=lCSP0_b lab=BPP}
T {Cs1: 3 units} 840 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CSP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 1 {name=lCSP1_t lab=TPP}
C {devices/lab_pin.sym} 900 -170 0 1 {name=lCSP1_b lab=BPP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CSP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=lCSP2_t lab=TPP}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=lCSP2_b lab=BPP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=CIP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 1 {name=lCIP0_t lab=SP}
C {devices/lab_pin.sym} 800 130 0 1 {name=lCIP0_b lab=OUTP}
T {Ci1: 10 units, MIM top plate on the summing node} 840 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=CIP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 1 {name=lCIP1_t lab=SP}
C {devices/lab_pin.sym} 900 130 0 1 {name=lCIP1_b lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=CIP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 1 {name=lCIP2_t lab=SP}
C {devices/lab_pin.sym} 1000 130 0 1 {name=lCIP2_b lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 100 0 0 {name=CIP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 1 {name=lCIP3_t lab=SP}
C {devices/lab_pin.sym} 1100 130 0 1 {name=lCIP3_b lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=CIP4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 1 {name=lCIP4_t lab=SP}
C {devices/lab_pin.sym} 1200 130 0 1 {name=lCIP4_b lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=CIP5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 1 {name=lCIP5_t lab=SP}
C {devices/lab_pin.sym} 1300 130 0 1 {name=lCIP5_b lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=CIP6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 1 {name=lCIP6_t lab=SP}
C {devices/lab_pin.sym} 1400 130 0 1 {name=lCIP6_b lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 100 0 0 {name=CIP7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 70 0 1 {name=lCIP7_t lab=SP}
C {devices/lab_pin.sym} 1500 130 0 1 {name=lCIP7_b lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=CIP8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 1 {name=lCIP8_t lab=SP}
C {devices/lab_pin.sym} 1600 130 0 1 {name=lCIP8_b lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=CIP9 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 70 0 1 {name=lCIP9_t lab=SP}
C {devices/lab_pin.sym} 1700 130 0 1 {name=lCIP9_b lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CLP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=lCLP0_t lab=OUTP}
C {devices/lab_pin.sym} 800 430 0 1 {name=lCLP0_b lab=VSS}
T {output load: 5 units hold the DAC feedthrough at the output to a divider Ci1/(Ci1+CL)} 840 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CLP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 1 {name=lCLP1_t lab=OUTP}
C {devices/lab_pin.sym} 900 430 0 1 {name=lCLP1_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=CLP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 1 {name=lCLP2_t lab=OUTP}
C {devices/lab_pin.sym} 1000 430 0 1 {name=lCLP2_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 400 0 0 {name=CLP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 370 0 1 {name=lCLP3_t lab=OUTP}
C {devices/lab_pin.sym} 1100 430 0 1 {name=lCLP3_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CLP4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 1 {name=lCLP4_t lab=OUTP}
C {devices/lab_pin.sym} 1200 430 0 1 {name=lCLP4_b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MNINN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=lMNINN_0 lab=INN}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMNINN_1 lab=P1D}
C {devices/lab_pin.sym} 20 630 0 1 {name=lMNINN_2 lab=BPN}
C {devices/lab_pin.sym} 20 600 0 1 {name=lMNINN_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MPINN L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=lMPINN_0 lab=BPN}
C {devices/lab_pin.sym} 280 600 0 0 {name=lMPINN_1 lab=P1DB}
C {devices/lab_pin.sym} 320 630 0 1 {name=lMPINN_2 lab=INN}
C {devices/lab_pin.sym} 320 600 0 1 {name=lMPINN_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=MNCMN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=lMNCMN_0 lab=TPN}
C {devices/lab_pin.sym} -20 720 0 0 {name=lMNCMN_1 lab=P1}
C {devices/lab_pin.sym} 20 750 0 1 {name=lMNCMN_2 lab=VCM}
C {devices/lab_pin.sym} 20 720 0 1 {name=lMNCMN_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 720 0 0 {name=MPCMN L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 690 0 1 {name=lMPCMN_0 lab=VCM}
C {devices/lab_pin.sym} 280 720 0 0 {name=lMPCMN_1 lab=P1B}
C {devices/lab_pin.sym} 320 750 0 1 {name=lMPCMN_2 lab=TPN}
C {devices/lab_pin.sym} 320 720 0 1 {name=lMPCMN_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 840 0 0 {name=MNSUMN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=lMNSUMN_0 lab=TPN}
C {devices/lab_pin.sym} -20 840 0 0 {name=lMNSUMN_1 lab=P2}
C {devices/lab_pin.sym} 20 870 0 1 {name=lMNSUMN_2 lab=SN}
C {devices/lab_pin.sym} 20 840 0 1 {name=lMNSUMN_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 840 0 0 {name=MPSUMN L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 810 0 1 {name=lMPSUMN_0 lab=SN}
C {devices/lab_pin.sym} 280 840 0 0 {name=lMPSUMN_1 lab=P2B}
C {devices/lab_pin.sym} 320 870 0 1 {name=lMPSUMN_2 lab=TPN}
C {devices/lab_pin.sym} 320 840 0 1 {name=lMPSUMN_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=MNRHN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=lMNRHN_0 lab=DACN}
C {devices/lab_pin.sym} -20 960 0 0 {name=lMNRHN_1 lab=DACL}
C {devices/lab_pin.sym} 20 990 0 1 {name=lMNRHN_2 lab=VREFP}
C {devices/lab_pin.sym} 20 960 0 1 {name=lMNRHN_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 960 0 0 {name=MPRHN L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 1 {name=lMPRHN_0 lab=VREFP}
C {devices/lab_pin.sym} 280 960 0 0 {name=lMPRHN_1 lab=DACLB}
C {devices/lab_pin.sym} 320 990 0 1 {name=lMPRHN_2 lab=DACN}
C {devices/lab_pin.sym} 320 960 0 1 {name=lMPRHN_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1080 0 0 {name=MNRLN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1050 0 1 {name=lMNRLN_0 lab=DACN}
C {devices/lab_pin.sym} -20 1080 0 0 {name=lMNRLN_1 lab=DACH}
C {devices/lab_pin.sym} 20 1110 0 1 {name=lMNRLN_2 lab=VREFN}
C {devices/lab_pin.sym} 20 1080 0 1 {name=lMNRLN_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1080 0 0 {name=MPRLN L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1050 0 1 {name=lMPRLN_0 lab=VREFN}
C {devices/lab_pin.sym} 280 1080 0 0 {name=lMPRLN_1 lab=DACHB}
C {devices/lab_pin.sym} 320 1110 0 1 {name=lMPRLN_2 lab=DACN}
C {devices/lab_pin.sym} 320 1080 0 1 {name=lMPRLN_3 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 960 0 0 {name=RN0 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 930 0 1 {name=lrN0a lab=DACN}
C {devices/lab_pin.sym} 1400 990 0 1 {name=lrN0b lab=DACN1}
C {devices/lab_pin.sym} 1380 960 0 0 {name=lrN0c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 960 0 0 {name=RN1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 930 0 1 {name=lrN1a lab=DACN1}
C {devices/lab_pin.sym} 1500 990 0 1 {name=lrN1b lab=BPN}
C {devices/lab_pin.sym} 1480 960 0 0 {name=lrN1c lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=CSN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 670 0 1 {name=lCSN0_t lab=TPN}
C {devices/lab_pin.sym} 800 730 0 1 {name=lCSN0_b lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=CSN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 1 {name=lCSN1_t lab=TPN}
C {devices/lab_pin.sym} 900 730 0 1 {name=lCSN1_b lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=CSN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 670 0 1 {name=lCSN2_t lab=TPN}
C {devices/lab_pin.sym} 1000 730 0 1 {name=lCSN2_b lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=CIN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 1 {name=lCIN0_t lab=SN}
C {devices/lab_pin.sym} 800 1030 0 1 {name=lCIN0_b lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1000 0 0 {name=CIN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 970 0 1 {name=lCIN1_t lab=SN}
C {devices/lab_pin.sym} 900 1030 0 1 {name=lCIN1_b lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=CIN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 0 1 {name=lCIN2_t lab=SN}
C {devices/lab_pin.sym} 1000 1030 0 1 {name=lCIN2_b lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1000 0 0 {name=CIN3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 970 0 1 {name=lCIN3_t lab=SN}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=lCIN3_b lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CIN4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 1 {name=lCIN4_t lab=SN}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=lCIN4_b lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1000 0 0 {name=CIN5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 970 0 1 {name=lCIN5_t lab=SN}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=lCIN5_b lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=CIN6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 970 0 1 {name=lCIN6_t lab=SN}
C {devices/lab_pin.sym} 1400 1030 0 1 {name=lCIN6_b lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=CIN7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 1 {name=lCIN7_t lab=SN}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=lCIN7_b lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=CIN8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 970 0 1 {name=lCIN8_t lab=SN}
C {devices/lab_pin.sym} 1600 1030 0 1 {name=lCIN8_b lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1000 0 0 {name=CIN9 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 970 0 1 {name=lCIN9_t lab=SN}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=lCIN9_b lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1300 0 0 {name=CLN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1270 0 1 {name=lCLN0_t lab=OUTN}
C {devices/lab_pin.sym} 800 1330 0 1 {name=lCLN0_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1300 0 0 {name=CLN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1270 0 1 {name=lCLN1_t lab=OUTN}
C {devices/lab_pin.sym} 900 1330 0 1 {name=lCLN1_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1300 0 0 {name=CLN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1270 0 1 {name=lCLN2_t lab=OUTN}
C {devices/lab_pin.sym} 1000 1330 0 1 {name=lCLN2_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1300 0 0 {name=CLN3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1270 0 1 {name=lCLN3_t lab=OUTN}
C {devices/lab_pin.sym} 1100 1330 0 1 {name=lCLN3_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1300 0 0 {name=CLN4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=lCLN4_t lab=OUTN}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=lCLN4_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNADACH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=lMNADACH_0 lab=DACHB}
C {devices/lab_pin.sym} -20 1600 0 0 {name=lMNADACH_1 lab=P2D}
C {devices/lab_pin.sym} 20 1630 0 1 {name=lMNADACH_2 lab=XDACH}
C {devices/lab_pin.sym} 20 1600 0 1 {name=lMNADACH_3 lab=VSS}
T {DAC gating NAND: min size, drives two gates} 80 1595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MNBDACH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 1 {name=lMNBDACH_0 lab=XDACH}
C {devices/lab_pin.sym} -20 1700 0 0 {name=lMNBDACH_1 lab=V}
C {devices/lab_pin.sym} 20 1730 0 1 {name=lMNBDACH_2 lab=VSS}
C {devices/lab_pin.sym} 20 1700 0 1 {name=lMNBDACH_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=MPADACH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=lMPADACH_0 lab=VDD}
C {devices/lab_pin.sym} 280 1600 0 0 {name=lMPADACH_1 lab=P2D}
C {devices/lab_pin.sym} 320 1630 0 1 {name=lMPADACH_2 lab=DACHB}
C {devices/lab_pin.sym} 320 1600 0 1 {name=lMPADACH_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1700 0 0 {name=MPBDACH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1670 0 1 {name=lMPBDACH_0 lab=VDD}
C {devices/lab_pin.sym} 280 1700 0 0 {name=lMPBDACH_1 lab=V}
C {devices/lab_pin.sym} 320 1730 0 1 {name=lMPBDACH_2 lab=DACHB}
C {devices/lab_pin.sym} 320 1700 0 1 {name=lMPBDACH_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MNIDACH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 1 {name=lMNIDACH_0 lab=DACH}
C {devices/lab_pin.sym} 580 1600 0 0 {name=lMNIDACH_1 lab=DACHB}
C {devices/lab_pin.sym} 620 1630 0 1 {name=lMNIDACH_2 lab=VSS}
C {devices/lab_pin.sym} 620 1600 0 1 {name=lMNIDACH_3 lab=VSS}
T {inverter, makes the TG nfet drive} 680 1595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=MPIDACH L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 1 {name=lMPIDACH_0 lab=VDD}
C {devices/lab_pin.sym} 880 1600 0 0 {name=lMPIDACH_1 lab=DACHB}
C {devices/lab_pin.sym} 920 1630 0 1 {name=lMPIDACH_2 lab=DACH}
C {devices/lab_pin.sym} 920 1600 0 1 {name=lMPIDACH_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MNADACL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 1 {name=lMNADACL_0 lab=DACLB}
C {devices/lab_pin.sym} -20 1900 0 0 {name=lMNADACL_1 lab=P2D}
C {devices/lab_pin.sym} 20 1930 0 1 {name=lMNADACL_2 lab=XDACL}
C {devices/lab_pin.sym} 20 1900 0 1 {name=lMNADACL_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNBDACL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=lMNBDACL_0 lab=XDACL}
C {devices/lab_pin.sym} -20 2000 0 0 {name=lMNBDACL_1 lab=VB}
C {devices/lab_pin.sym} 20 2030 0 1 {name=lMNBDACL_2 lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=lMNBDACL_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1900 0 0 {name=MPADACL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1870 0 1 {name=lMPADACL_0 lab=VDD}
C {devices/lab_pin.sym} 280 1900 0 0 {name=lMPADACL_1 lab=P2D}
C {devices/lab_pin.sym} 320 1930 0 1 {name=lMPADACL_2 lab=DACLB}
C {devices/lab_pin.sym} 320 1900 0 1 {name=lMPADACL_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 2000 0 0 {name=MPBDACL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 1 {name=lMPBDACL_0 lab=VDD}
C {devices/lab_pin.sym} 280 2000 0 0 {name=lMPBDACL_1 lab=VB}
C {devices/lab_pin.sym} 320 2030 0 1 {name=lMPBDACL_2 lab=DACLB}
C {devices/lab_pin.sym} 320 2000 0 1 {name=lMPBDACL_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1900 0 0 {name=MNIDACL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1870 0 1 {name=lMNIDACL_0 lab=DACL}
C {devices/lab_pin.sym} 580 1900 0 0 {name=lMNIDACL_1 lab=DACLB}
C {devices/lab_pin.sym} 620 1930 0 1 {name=lMNIDACL_2 lab=VSS}
C {devices/lab_pin.sym} 620 1900 0 1 {name=lMNIDACL_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1900 0 0 {name=MPIDACL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1870 0 1 {name=lMPIDACL_0 lab=VDD}
C {devices/lab_pin.sym} 880 1900 0 0 {name=lMPIDACL_1 lab=DACLB}
C {devices/lab_pin.sym} 920 1930 0 1 {name=lMPIDACL_2 lab=DACL}
C {devices/lab_pin.sym} 920 1900 0 1 {name=lMPIDACL_3 lab=VDD}
T {Cs1 bottom plate to VSS: 3 units, so the charge of the p2 switches lands on a fixed capacitor and not on the DAC resistor} 800 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -500 0 0 {name=CBP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -530 0 1 {name=lCBP0_t lab=BPP}
C {devices/lab_pin.sym} 800 -470 0 1 {name=lCBP0_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -500 0 0 {name=CBP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -530 0 1 {name=lCBP1_t lab=BPP}
C {devices/lab_pin.sym} 900 -470 0 1 {name=lCBP1_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -500 0 0 {name=CBP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=lCBP2_t lab=BPP}
C {devices/lab_pin.sym} 1000 -470 0 1 {name=lCBP2_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1450 0 0 {name=CBN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1420 0 1 {name=lCBN0_t lab=BPN}
C {devices/lab_pin.sym} 800 1480 0 1 {name=lCBN0_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1450 0 0 {name=CBN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1420 0 1 {name=lCBN1_t lab=BPN}
C {devices/lab_pin.sym} 900 1480 0 1 {name=lCBN1_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1450 0 0 {name=CBN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1420 0 1 {name=lCBN2_t lab=BPN}
C {devices/lab_pin.sym} 1000 1480 0 1 {name=lCBN2_b lab=VSS}
