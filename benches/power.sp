JOLCIF power while converting

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/jolcif.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param amplitude={0.9*pwr(10, -3/20)} level=0 fin=4400 phase=0 tclk=100n
.include $ROOT/benches/fixture.inc
vdd vdd 0 {vdd}

* modulator, with the decimator flip-flop on DOUT
xdut inp inn vrefp vrefn vcm ibias clk dout vdd 0 jolcif
xload clk dout 0 0 vdd vdd dload sky130_fd_sc_hd__dfxtp_1

* 10 cycles of start-up, then 50 cycles of conversion. The bias current
* source hangs from vdd, so the vdd source already carries it.
.control
set num_threads=1
save vdd#branch vrefp#branch vrefn#branch vcm#branch vinp#branch vinn#branch vclk#branch
+ v(vdd) v(vrefp) v(vrefn) v(vcm) v(inp) v(inn) v(clk)
tran 10n 30.1u 0 5n
let pvdd = -v(vdd)*vdd#branch
let pref = -(v(vrefp)*vrefp#branch + v(vrefn)*vrefn#branch + v(vcm)*vcm#branch)
let pin = -(v(inp)*vinp#branch + v(inn)*vinn#branch)
let pclk = -v(clk)*vclk#branch
let ptotal = pvdd + pref + pin + pclk
meas tran supply_w avg pvdd from=5.1u to=30.1u
meas tran reference_w avg pref from=5.1u to=30.1u
meas tran input_w avg pin from=5.1u to=30.1u
meas tran clock_w avg pclk from=5.1u to=30.1u
meas tran total_w avg ptotal from=5.1u to=30.1u

* report in microwatts
let supply_uw = supply_w*1e6
let reference_uw = reference_w*1e6
let clock_uw = clock_w*1e6
let total_uw = total_w*1e6
echo "supply_uw = $&supply_uw"
echo "reference_uw = $&reference_uw"
echo "clock_uw = $&clock_uw"
echo "total_uw = $&total_uw"
.endc
.end
