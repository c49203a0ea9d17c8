JOLCIF comparator latch timing and hold

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param amplitude=0 level=0 fin=4400 phase=0 tclk=100n
.include $ROOT/benches/fixture.inc
vdd vdd 0 {vdd}

* comparator input sequence in volts, differential at the summer inputs, set 25 ns before each CLK rise
vsequence sequence 0 pwl(0n -0.4 75n -0.4 76n 0.001 575n 0.001 576n -0.001 1075n -0.001 1076n 0.001
+ 1575n 0.001 1576n 0.4 2075n 0.4 2076n -0.001 2575n -0.001 2576n 0.01 3075n 0.01 3076n -0.01
+ 3575n -0.01 3576n 0.1 4075n 0.1 4076n -0.4 4575n -0.4 4576n 0.001 5075n 0.001 5076n 0.001
+ 5575n 0.001 5576n -0.4 6075n -0.4 6076n -0.001 6575n -0.001 6576n 0.4 7075n 0.4 7076n 0.4
+ 7575n 0.4 7576n -0.001 8075n -0.001 8076n 0.001 8575n 0.001 8576n -0.1 9075n -0.1 9076n 0.1
+ 9575n 0.1 9576n -0.01 10075n -0.01 10076n 0.4 10575n 0.4 10576n -0.001 11075n -0.001 11076n -0.001
+ 11575n -0.001 11576n 0.001 12075n 0.001 12076n 0.01 12575n 0.01 12576n -0.4 13075n -0.4 13076n 0.001
+ 13575n 0.001 13576n -0.4 14075n -0.4 14076n 0.001 14575n 0.001 14576n -0.001 15075n -0.001 15076n 0.4
+ 15575n 0.4 15576n -0.001)
bsequencep sequencep 0 v = 0.9 + 0.5*v(sequence)
bsequencen sequencen 0 v = 0.9 - 0.5*v(sequence)

* every summer input pair carries the sequence through 1 kohm per side
rup sequencep up 1k
run sequencen un 1k
ri1p sequencep i1p_summer 1k
ri1n sequencen i1n_summer 1k
ri2p sequencep i2p_summer 1k
ri2n sequencen i2n_summer 1k

* clocks, bias and both integrators as the DAC gating and clock loads
xbias ibias ib1 ib2 vdd 0 bias
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
xint1 inp inn vrefp vrefn vcm i1p i1n g1p g1n g1p g1n cmc1 ib1 v vb
+ p1 p1b p1d p1db p2 p2b p2d vdd 0 int1
xint2 i1p i1n vcm i2p i2n g2p g2n g2p g2n cmc2 ib2
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2
xsum up un i1p_summer i1n_summer i2p_summer i2n_summer vcm yp yn p1d p1db p2d p2db vdd 0 summer
xcmp yp yn p1b v vb dout vdd 0 comparator
xload clk dout 0 0 vdd vdd dload sky130_fd_sc_hd__dfxtp_1

* wiring as estimated in the modulator
cwi1p i1p 0 15f
cwi1n i1n 0 15f
cwi2p i2p 0 10f
cwi2n i2n 0 10f
cwyp yp 0 3f
cwyn yn 0 3f
cwv v 0 8f
cwvb vb 0 8f
cwp1 p1 0 20f
cwp1b p1b 0 25f
cwp1d p1d 0 20f
cwp1db p1db 0 20f
cwp2 p2 0 20f
cwp2b p2b 0 20f
cwp2d p2d 0 25f
cwp2db p2db 0 20f

* With KLU this deck ran for over 90 minutes at slow_cold without finishing,
* so it selects ngspice's default sparse solver again.
.option sparse

* 32 cycles after the first half phase, ending just past the next CLK rise
.control
set num_threads=1
save v(p1) v(p2d) v(yp) v(yn) v(v) v(vb) v(dout)
tran 10n 16.2u 0 5n
write latch.raw v(p1) v(p2d) v(yp) v(yn) v(v) v(vb) v(dout)
.endc
.end
