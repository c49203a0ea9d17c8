* int1, schematic form for the noise referral tests
.subckt sc1 SP SN OUTP OUTN VSS
XCSP0 TPP BPP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCSN0 TPN BPN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCIP0 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCIN0 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XMNSUMP TPP P2 SP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
.ends
.subckt ota INP INN OUTP OUTN VSS
XMINP fold_n INP tail VSS sky130_fd_pr__nfet_01v8 L=1.5 W=6
XMINN fold_p INN tail VSS sky130_fd_pr__nfet_01v8 L=1.5 W=6
.ends
.subckt int1 OUTP OUTN SP SN GP GN VSS
xsc SP SN OUTP OUTN VSS sc1
xota GN GP OUTP OUTN VSS ota
.ends int1
