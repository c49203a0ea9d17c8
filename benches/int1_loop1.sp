JOLCIF first integrator loop gain on the extracted int1

* blocks around int1, from their own netlists
.include $ROOT/build/xschem/ota.spice
.include $ROOT/build/xschem/cmfb.spice
.include $ROOT/build/xschem/sc2.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/clkgen.spice
.include $ROOT/build/xschem/summer.spice
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/benches/loopfixture.inc

.control
set num_threads=1

* settle in the modulator's loop, then hold the operating point
source benches/loopsettle.ngs

* voltage injection with CLK held low
alterparam vinj1 = 0.5
reset
save all
ac dec 20 1 1g
let va = v(s1p) - v(s1n)
let vb = v(g1p) - v(g1n)
let vout = v(i1p) - v(i1n)
let tv = -va/vb
let ota = vout/vb

* current injection
alterparam vinj1 = 0
alterparam iinj1 = 0.5
reset
ac dec 20 1 1g
let iret = -(vpr1p#branch - vpr1n#branch)
let ti = iret/(1 - iret)

* loop gain from both runs, the OTA's DC gain and the phase margin
source benches/loopgain.ngs
echo "cmc_v = $cmc1_hold"
.endc
.end
