JOLCIF CPU time per clock cycle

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

* 40 cycles, as the sine bench runs them
.control
set num_threads=1
save v(dout)
tran 10n 20.1u 0 5n
rusage all
.endc
.end
