* JOLCIF second-order CIFF delta-sigma modulator

.subckt jolcif INP INN VREFP VREFN VCM IBIAS CLK DOUT VDD VSS

* bias and clocks
xbias IBIAS IB1 IB2 VDD VSS bias
xclk CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS clkgen

* loop filter
xint1 INP INN VREFP VREFN VCM I1P I1N S1P S1N S1P S1N CMC1 IB1 V VB
+ P1 P1B P1D P1DB P2 P2B P2D VDD VSS int1
xint2 I1P I1N VCM I2P I2N S2P S2N S2P S2N CMC2 IB2
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS int2

* feed-forward summer and quantizer
xsum INP INN I1P I1N I2P I2N VCM YP YN P1D P1DB P2D P2DB VDD VSS summer
xcmp YP YN P1B V VB DOUT VDD VSS comparator

* estimated wiring between blocks
cwi1p I1P VSS 15f
cwi1n I1N VSS 15f
cwi2p I2P VSS 10f
cwi2n I2N VSS 10f
cwyp YP VSS 3f
cwyn YN VSS 3f
cwv V VSS 8f
cwvb VB VSS 8f
cwp1 P1 VSS 20f
cwp1b P1B VSS 25f
cwp1d P1D VSS 20f
cwp1db P1DB VSS 20f
cwp2 P2 VSS 20f
cwp2b P2B VSS 20f
cwp2d P2D VSS 25f
cwp2db P2DB VSS 20f
cwib1 IB1 VSS 5f
cwib2 IB2 VSS 5f
.ends jolcif
