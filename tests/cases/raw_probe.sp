Raw reader probe with known waveforms
* The tests read these values back: a 1.25 V source into 1 kOhm, a ramp
* of 2 V/ms, and an RC low pass of 1 kOhm and 1 uF driven with ac 1.

vdc dc 0 1.25
rdc dc 0 1k
vramp ramp 0 pwl(0 0 1m 2)
rramp ramp 0 1k
vin in 0 dc 0 ac 1
rlow in out 1k
clow out 0 1u

.control
set num_threads=1

* write transient, sweep and ac plots, binary first
tran 10u 1m
write probe_binary.raw v(dc) v(ramp) i(vdc)
set appendwrite
dc vdc 0 1 0.25
write probe_binary.raw v(dc) i(vdc)
ac lin 5 100 500
write probe_binary.raw v(out)

* write the same plots as ascii
set filetype=ascii
unset appendwrite
setplot tran1
write probe_ascii.raw v(dc) v(ramp) i(vdc)
set appendwrite
setplot dc1
write probe_ascii.raw v(dc) i(vdc)
setplot ac1
write probe_ascii.raw v(out)
.endc
.end
