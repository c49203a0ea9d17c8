JOLCIF start-up from a supply ramp

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/jolcif.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply, references and bias ramp from zero over 10 us, the clock starts as they reach their values
.param amplitude=0 level=0 fin=4400 phase=0 tclk=10u
.include $ROOT/benches/fixture.inc
.param start_level=0 ramp=10u
vdd vdd 0 pwl(0 0 10u {vdd})

* modulator, with the decimator flip-flop on DOUT
xdut inp inn vrefp vrefn vcm ibias clk dout vdd 0 jolcif
xload clk dout 0 0 vdd vdd dload sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(xdut.i1p) v(xdut.i1n) v(xdut.i2p) v(xdut.i2n)
tran 10n 25.1u 0 5n
write startup.raw v(xdut.i1p) v(xdut.i1n) v(xdut.i2p) v(xdut.i2n)
.endc
.end
