JOLCIF power by block while converting

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param amplitude={0.9*pwr(10, -3/20)} level=0 fin=4400 phase=0 tclk=100n
.include $ROOT/benches/fixture.inc

* one supply source per block
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vclkgen vdd_clkgen 0 {vdd}
vint1 vdd_int1 0 {vdd}
vint2 vdd_int2 0 {vdd}
vsum vdd_summer 0 {vdd}
vcmp vdd_comparator 0 {vdd}
vload vdd_load 0 {vdd}

* blocks wired as in the modulator, with its wire estimates
xbias ibias ib1 ib2 vdd_bias 0 bias
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd_clkgen 0 clkgen
xint1 inp inn vrefp vrefn vcm i1p i1n s1p s1n s1p s1n cmc1 ib1 v vb
+ p1 p1b p1d p1db p2 p2b p2d vdd_int1 0 int1
xint2 i1p i1n vcm i2p i2n s2p s2n s2p s2n cmc2 ib2
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd_int2 0 int2
xsum inp inn i1p i1n i2p i2n vcm yp yn p1d p1db p2d p2db vdd_summer 0 summer
xcmp yp yn p1b v vb dout vdd_comparator 0 comparator
xff clk dout 0 0 vdd_load vdd_load dload sky130_fd_sc_hd__dfxtp_1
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
cwib1 ib1 0 5f
cwib2 ib2 0 5f

* 10 cycles of start-up, then 50 cycles of conversion. IBIAS hangs from
* vdd, so that source carries the bench's bias current alone.
.control
set num_threads=1
save vdd#branch vbias#branch vclkgen#branch vint1#branch vint2#branch vsum#branch
+ vcmp#branch vload#branch vrefp#branch vrefn#branch vcm#branch vinp#branch vinn#branch
+ vclk#branch v(vdd) v(vrefp) v(vrefn) v(vcm) v(inp) v(inn) v(clk)
tran 10n 30.1u 0 5n

* power of each source
let p_ibias = -v(vdd)*vdd#branch
let p_bias = -v(vdd)*vbias#branch
let p_clkgen = -v(vdd)*vclkgen#branch
let p_int1 = -v(vdd)*vint1#branch
let p_int2 = -v(vdd)*vint2#branch
let p_summer = -v(vdd)*vsum#branch
let p_comparator = -v(vdd)*vcmp#branch
let p_load = -v(vdd)*vload#branch
let p_references = -(v(vrefp)*vrefp#branch + v(vrefn)*vrefn#branch + v(vcm)*vcm#branch)
let p_input = -(v(inp)*vinp#branch + v(inn)*vinn#branch)
let p_clock = -v(clk)*vclk#branch
let p_total = p_ibias + p_bias + p_clkgen + p_int1 + p_int2 + p_summer + p_comparator + p_load + p_references + p_input + p_clock

* mean over the 50 converting cycles, in microwatts
meas tran w_ibias avg p_ibias from=5.1u to=30.1u
let ibias_uw = w_ibias*1e6
echo "ibias_uw = $&ibias_uw"
meas tran w_bias avg p_bias from=5.1u to=30.1u
let bias_uw = w_bias*1e6
echo "bias_uw = $&bias_uw"
meas tran w_clkgen avg p_clkgen from=5.1u to=30.1u
let clkgen_uw = w_clkgen*1e6
echo "clkgen_uw = $&clkgen_uw"
meas tran w_int1 avg p_int1 from=5.1u to=30.1u
let int1_uw = w_int1*1e6
echo "int1_uw = $&int1_uw"
meas tran w_int2 avg p_int2 from=5.1u to=30.1u
let int2_uw = w_int2*1e6
echo "int2_uw = $&int2_uw"
meas tran w_summer avg p_summer from=5.1u to=30.1u
let summer_uw = w_summer*1e6
echo "summer_uw = $&summer_uw"
meas tran w_comparator avg p_comparator from=5.1u to=30.1u
let comparator_uw = w_comparator*1e6
echo "comparator_uw = $&comparator_uw"
meas tran w_load avg p_load from=5.1u to=30.1u
let load_uw = w_load*1e6
echo "load_uw = $&load_uw"
meas tran w_references avg p_references from=5.1u to=30.1u
let references_uw = w_references*1e6
echo "references_uw = $&references_uw"
meas tran w_input avg p_input from=5.1u to=30.1u
let input_uw = w_input*1e6
echo "input_uw = $&input_uw"
meas tran w_clock avg p_clock from=5.1u to=30.1u
let clock_uw = w_clock*1e6
echo "clock_uw = $&clock_uw"
meas tran w_total avg p_total from=5.1u to=30.1u
let total_uw = w_total*1e6
echo "total_uw = $&total_uw"
.endc
.end
