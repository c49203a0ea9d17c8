* JOLCIF loop-gain fixture

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice

* input at common mode; the settle runs the modulator's own loop
.param amplitude=0 level=0 fin=4400 phase=0 tclk=100n
.include $ROOT/benches/fixture.inc

vdd vdd 0 {vdd}

* V and VB follow the comparator through 1 ohm in the settle. For the AC
* analyses benches/loopsettle.ngs opens that link and holds them at the last
* decision.
.param r_cmp=1 r_hold=1e12 v_hold={vdd} vb_hold=0
rvq vq v {r_cmp}
rvqb vqb vb {r_cmp}
vv vh 0 {v_hold}
rvh vh v {r_hold}
vvb vbh 0 {vb_hold}
rvbh vbh vb {r_hold}

* blocks as in the modulator, with loop probes between summing nodes and gates
xbias ibias ib1 ib2 vdd 0 bias
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
xint1 inp inn vrefp vrefn vcm i1p i1n s1p s1n g1p g1n cmc1 ib1 v vb
+ p1 p1b p1d p1db p2 p2b p2d vdd 0 int1
xint2 i1p i1n vcm i2p i2n s2p s2n g2p g2n cmc2 ib2
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2
xsum inp inn i1p i1n i2p i2n vcm yp yn p1d p1db p2d p2db vdd 0 summer
xcmp yp yn p1b vq vqb dq vdd 0 comparator
cwi1p i1p 0 15f
cwi1n i1n 0 15f
cwi2p i2p 0 10f
cwi2n i2n 0 10f

* Tian probes, differential
.param vinj1=0 iinj1=0 vinj2=0 iinj2=0
vpr1p s1p g1p dc 0 ac {vinj1} 0
vpr1n s1n g1n dc 0 ac {vinj1} 180
ipr1p 0 g1p dc 0 ac {iinj1} 0
ipr1n 0 g1n dc 0 ac {iinj1} 180
vpr2p s2p g2p dc 0 ac {vinj2} 0
vpr2n s2n g2n dc 0 ac {vinj2} 180
ipr2p 0 g2p dc 0 ac {iinj2} 0
ipr2n 0 g2n dc 0 ac {iinj2} 180

* DC-only holds on the floating nodes, open above a few hertz
.param hold_s1p=0.9 hold_s1n=0.9 hold_cmc1=0.6 hold_s2p=0.9 hold_s2n=0.9 hold_cmc2=0.6
lh1p s1p h1p 1e12
vh1p h1p 0 {hold_s1p}
lh1n s1n h1n 1e12
vh1n h1n 0 {hold_s1n}
lhc1 cmc1 hc1 1e12
vhc1 hc1 0 {hold_cmc1}
lh2p s2p h2p 1e12
vh2p h2p 0 {hold_s2p}
lh2n s2n h2n 1e12
vh2n h2n 0 {hold_s2n}
lhc2 cmc2 hc2 1e12
vhc2 hc2 0 {hold_cmc2}

* The output common mode is open at DC with CMC held, so a few nanoamperes
* of imbalance rail the outputs in the AC operating point. Each output is
* tied to its settled voltage through 1 TH, linked only after the transient.
.param hold_link=1e15 hold_i1p=0.9 hold_i1n=0.9 hold_i2p=0.9 hold_i2n=0.9
lo1p i1p ho1p 1e12
ro1p ho1p so1p {hold_link}
vo1p so1p 0 {hold_i1p}
lo1n i1n ho1n 1e12
ro1n ho1n so1n {hold_link}
vo1n so1n 0 {hold_i1n}
lo2p i2p ho2p 1e12
ro2p ho2p so2p {hold_link}
vo2p so2p 0 {hold_i2p}
lo2n i2n ho2n 1e12
ro2n ho2n so2n {hold_link}
vo2n so2n 0 {hold_i2n}
