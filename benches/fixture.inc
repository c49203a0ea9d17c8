* JOLCIF bench fixture

* references and common mode, which come up with the supply in a start-up run
.param start_level=1 ramp=1p
vrefp vrefp_src 0 pwl(0 {1.35*start_level} {ramp} 1.35)
rrefp vrefp_src vrefp 50
vrefn vrefn_src 0 pwl(0 {0.45*start_level} {ramp} 0.45)
rrefn vrefn_src vrefn 50
vcm vcm_src 0 pwl(0 {0.9*start_level} {ramp} 0.9)
rcm vcm_src vcm 50

* bias current into the pin
ibias vdd ibias pwl(0 {2u*start_level} {ramp} 2u)

* clock with 1 ns edges through 50 ohm
vclk clk_src clk_start pulse(0 {vdd} {tclk} 1n 1n 249n 500n)
rclk clk_src clk 50

* Start in phase 1 for the first half of tclk, so the comparator makes one
* decision before the first p2d and the DAC never sees an undecided latch.
* The loop benches set clk_start_level to 0 for their AC analyses, whose
* operating point must hold CLK low.
.param clk_start_level=1
vclkstart clk_start 0 pulse({vdd*start_level*clk_start_level} 0 {tclk/2} 1n 1n 1 2)

* differential input through 1 kohm per side
vinp inp_src 0 sin({0.9 + level/2} {amplitude/2} {fin} {tclk} 0 {phase})
rinp inp_src inp 1k
vinn inn_src 0 sin({0.9 - level/2} {-amplitude/2} {fin} {tclk} 0 {phase})
rinn inn_src inn 1k

* time-step breakpoints over the clock edges
.include breakpoints.inc
