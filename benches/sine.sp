JOLCIF sine at -3 dBFS on bin 2 of 1024

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/jolcif.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* bin 2 of 1024 at 2 MHz puts HD3 at bin 6, inside the 16 kHz band
.param amplitude={0.9*pwr(10, -3/20)} level=0 fin={2*2e6/1024} phase=0 tclk=100n
.include $ROOT/benches/fixture.inc
vdd vdd 0 {vdd}

* modulator, with the decimator flip-flop on DOUT
xdut inp inn vrefp vrefn vcm ibias clk dout vdd 0 jolcif
xload clk dout 0 0 vdd vdd dload sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(dout)
tran 10n 544.2u 0 5n
write sine.raw v(dout)
.endc
.end
