JOLCIF integrator 2 loop gain in the integrating phase

.include $ROOT/benches/loopfixture.inc

.control
set num_threads=1

* settle in the modulator's loop, then hold the operating point
source benches/loopsettle.ngs

* voltage injection with CLK held low
alterparam vinj2 = 0.5
reset
save all
ac dec 20 1 1g
let va = v(s2p) - v(s2n)
let vb = v(g2p) - v(g2n)
let vout = v(i2p) - v(i2n)
let tv = -va/vb
let ota = vout/vb

* current injection
alterparam vinj2 = 0
alterparam iinj2 = 0.5
reset
ac dec 20 1 1g
let iret = -(vpr2p#branch - vpr2n#branch)
let ti = iret/(1 - iret)

* loop gain from both runs, the OTA's DC gain and the phase margin
source benches/loopgain.ngs
echo "cmc_v = $cmc2_hold"
.endc
.end
