* int1, extracted form for the noise referral tests
.subckt int1 INP INN VREFP VREFN VCM OUTP OUTN SP SN GP GN CMC IB V VB P1 P1B P1D P1DB P2 P2B P2D VDD VSS
X0 xsc_tpp xsc_bpp sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 xsc_tpn xsc_bpn sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 SP OUTP sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 SN OUTN sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 xota_tail GP xota_fold_p VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58
+ as=0.87 ps=6.58 w=3 l=1.5
X5 xota_tail GN xota_fold_n VSS sky130_fd_pr__nfet_01v8 w=3 l=1.5
X6 SP P2 xsc_tpp VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X7 OUTP P1 xcmfb_top VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 xsc_bpp net_1 VSS sky130_fd_pr__res_high_po_0p35 l=50
X9 CMC cmref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 SP VSS 10f
Cw1 xsc_tpp VSS 20f
Cw2 SP OUTN 5f
Cw3 SP SN 2.5f
Cw4 SP xsc_tpp 7f
Cw5 xsc_bpp VSS 30f
.ends
