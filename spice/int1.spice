* JOLCIF first integrator

.subckt int1 INP INN VREFP VREFN VCM OUTP OUTN SP SN GP GN CMC IB V VB
+ P1 P1B P1D P1DB P2 P2B P2D VDD VSS

* switched capacitors and DAC
xsc INP INN VREFP VREFN VCM SP SN OUTP OUTN V VB P1 P1B P1D P1DB P2 P2B P2D VDD VSS sc1

* amplifier, the positive path enters the inverting input
xota GN GP OUTP OUTN CMC CMREF IB VDD VSS ota

* common-mode feedback
xcmfb OUTP OUTN CMC CMREF VCM P1 P1B P2 P2B VDD VSS cmfb

.ends int1
