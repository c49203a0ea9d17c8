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

* settle 20 cycles, stop late in phase 2. Both summing nodes are held at
* their mean, because a microvolt between them rails the open-loop OTA at DC,
* and the outputs at their settled voltages.
save v(s1p) v(s1n) v(cmc1) v(s2p) v(s2n) v(cmc2) v(i1p) v(i1n) v(i2p) v(i2n)
tran 10n 10.095u
let last = length(time) - 1
let s1_end = (v(s1p)[last] + v(s1n)[last])/2
set s1_hold = "$&s1_end"
let cmc1_end = v(cmc1)[last]
set cmc1_hold = "$&cmc1_end"
let s2_end = (v(s2p)[last] + v(s2n)[last])/2
set s2_hold = "$&s2_end"
let cmc2_end = v(cmc2)[last]
set cmc2_hold = "$&cmc2_end"
alterparam hold_s1p = $s1_hold
alterparam hold_s1n = $s1_hold
alterparam hold_cmc1 = $cmc1_hold
alterparam hold_s2p = $s2_hold
alterparam hold_s2n = $s2_hold
alterparam hold_cmc2 = $cmc2_hold
let i1p_end = v(i1p)[last]
let i1n_end = v(i1n)[last]
let i2p_end = v(i2p)[last]
let i2n_end = v(i2n)[last]
set i1p_hold = "$&i1p_end"
set i1n_hold = "$&i1n_end"
set i2p_hold = "$&i2p_end"
set i2n_hold = "$&i2n_end"
alterparam hold_i1p = $i1p_hold
alterparam hold_i1n = $i1n_hold
alterparam hold_i2p = $i2p_hold
alterparam hold_i2n = $i2n_hold
alterparam hold_link = 1k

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

* loop gain from both runs
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_hz when tdb=0
meas ac phase_ugf find tph when tdb=0
let gain_db = db(ac1.ota[0])
let pm_deg = 180 + phase_ugf
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "cmc_v = $cmc1_hold"
.endc
.end
