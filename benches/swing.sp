JOLCIF swing at -3 dBFS and 4.4 kHz

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/jolcif.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* phase puts the input's peak at cycle 200, the middle of the 300-cycle window after 50 cycles
.param amplitude={0.9*pwr(10, -3/20)} level=0 fin=4400 tclk=100n
.param phase={90 - 360*fin*200*500n}
.include $ROOT/benches/fixture.inc
vdd vdd 0 {vdd}

* modulator, with the decimator flip-flop on DOUT
xdut inp inn vrefp vrefn vcm ibias clk dout vdd 0 jolcif
xload clk dout 0 0 vdd vdd dload sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(dout) v(xdut.i1p) v(xdut.i1n) v(xdut.i2p) v(xdut.i2n)
tran 10n 175.2u 0 5n
write swing.raw v(dout) v(xdut.i1p) v(xdut.i1n) v(xdut.i2p) v(xdut.i2n)
.endc
.end
