JOLCIF first integrator supply rejection in a first-order loop

.include $ROOT/spice/int1.spice

* 20 + 250 cycles, two periods of the 16 kHz tone in the record
.param amplitude=0 level=0 fin=16k phase=0 tclk=100n supply_tone=0.05
.include $ROOT/benches/fixture.inc
vdd vdd 0 sin({vdd} {supply_tone} {fin} {tclk})

* first-order loop: the comparator decides on the integrator output
xbias ibias ib1 ib2 vdd 0 bias
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
xint1 inp inn vrefp vrefn vcm i1p i1n s1p s1n s1p s1n cmc1 ib1 v vb
+ p1 p1b p1d p1db p2 p2b p2d vdd 0 int1
xcmp i1p i1n p1b v vb dout vdd 0 comparator

* the summer and second integrator that the modulator hangs on I1
cload1p i1p 0 250f
cload1n i1n 0 250f
cwi1p i1p 0 15f
cwi1n i1n 0 15f

.control
set num_threads=1

* A 1 ns step cap: with the 10 ns cap of the other benches the quiet run
* carried up to 0.4 mV of integration error near 16 kHz in some mismatch
* samples, larger than the share that the supply adds (doc/accuracy.rst).

* supply tone, input at common mode
save v(dout) v(i1p) v(i1n)
tran 10n 135.6u 0 1n
write supply_tone.raw v(dout) v(i1p) v(i1n)

* quiet supply, input at common mode
alterparam supply_tone = 0
reset
save v(dout) v(i1p) v(i1n)
tran 10n 135.6u 0 1n
write supply_quiet.raw v(dout) v(i1p) v(i1n)

* differential tone of the same size, quiet supply
alterparam amplitude = 0.05
reset
save v(dout) v(i1p) v(i1n)
tran 10n 135.6u 0 1n
write supply_input.raw v(dout) v(i1p) v(i1n)
.endc
.end
