* JOLCIF second integrator

.subckt int2 INP INN VCM OUTP OUTN SP SN GP GN CMC IB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* switched capacitors
xsc INP INN VCM SP SN OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS sc2

* amplifier, the positive path enters the inverting input
xota GN GP OUTP OUTN CMC CMREF IB VDD VSS ota

* common-mode feedback
xcmfb OUTP OUTN CMC CMREF VCM P1 P1B P2 P2B VDD VSS cmfb

* estimated wiring
cwsp SP VSS 3f
cwsn SN VSS 3f
cwgp GP VSS 2f
cwgn GN VSS 2f
cwop OUTP VSS 8f
cwon OUTN VSS 8f
cwcmc CMC VSS 3f
.ends int2
