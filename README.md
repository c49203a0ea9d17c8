# JOLCIF

JOLCIF is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator on SKY130. It converts the 16 kHz baseband of a
sub-GHz receiver at a 2 MHz clock (OSR 64) from the shared 1.8 V supply
(1.62 to 1.98 V) between -40 and 85 C. The loop is a chain of integrators with
weighted feed-forward summation (CIFF). The input is fed forward to the
quantizer, so both integrators carry only shaped quantization error, and the
noise transfer function is (z-1)^2/(z^2-1.25z+0.5). Full scale (FS) is the
differential reference VREFP - VREFN = 0.9 V, and the bitstream DOUT reads as
+1 (high) or -1 (low).

```
 INP/INN --+-------------------------------------------------------- c0 = 1 --+
           |                                                                  v
           +--(+)--> [int1: a1 = 0.3] --+--> [int2: a2 = 2/3] -- c2 = 1.25 --> summer --> comparator --+--> DOUT
               ^     sc1 + ota + cmfb   |    sc2 + ota + cmfb                  ^       StrongARM,      |
               |                        +----------------------- c1 = 2.5 -----+       SR latch        |
               +-------------------- 1-bit DAC (VREFP/VREFN) on Cs1 <----------------------------------+
   clkgen: p1, p1d, p2, p2d and complements from CLK        bias: IBIAS -> 4 uA and 1 uA
```

## Results

The first integrator (int1) is simulated from its extracted layout, and
every other block from its schematic. The corners are typ (tt, 1.8 V, 27 C),
slow_cold (ss, 1.62 V, -40 C, high R and C) and fast_hot (ff, 1.98 V, 85 C,
low R and C). The model rows come from the real-number model, whose
parameters the model bench simulates at each corner. Every figure below
comes from one run: the `signoff run signoff/jolcif.toml` of `.ci/run` in a
clean clone of commit b36accc (2026-12-25, from 14:17, 8 cores), with
trapezoidal integration, the KLU solver and the fixture's breakpoints.

| Row | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| function_typ: in-band SNDR, -3 dBFS, 1024 points | at least 56 dB | 67.63 dB | | | transistors |
| power: all bench sources | at most 150 uW | 65.5 uW | | | transistors |
| swing: first-OTA waveform peak | at most 0.5 FS | 0.407 FS | 0.398 FS | 0.441 FS | transistors |
| function: fitted signed gain | 0.95 to 1.05 | 1.032 | 0.992 | 1.032 | transistors |
| level: mean at half scale | 0.48 to 0.52 | 0.500 | 0.505 | 0.500 | transistors |
| level_agreement: model against transistors | at most 0.015 | 0.005 | 0.005 | 0.000 | model and transistors |
| supply: rejection of a 50 mV 16 kHz tone | at least 50 dB | 70.98 dB | 56.06 dB | 65.93 dB | transistors |
| supply_mismatch: the same over 8 seeded samples at typ | at least 50 dB | 68.82 dB worst of 8 | | | transistors |
| ota1_gain | at least 55 dB | 79.1 dB | 78.6 dB | 78.8 dB | transistors |
| ota1_phase_margin | at least 55 deg | 86.9 deg | 90.4 deg | 86.5 deg | transistors |
| ota2_gain | at least 55 dB | 75.3 dB | 76.1 dB | 73.6 dB | transistors |
| ota2_phase_margin | at least 55 deg | 76.1 deg | 83.0 deg | 75.7 deg | transistors |
| startup: output CM error 20 cycles after the ramp | at most 50 mV | 5.4 mV | 7.4 mV | 9.9 mV | transistors |
| resolution: SNDR, -3 dBFS on bin 19 of 8192 | at least 56 dB | 69.27 dB | 62.73 dB | 67.74 dB | model |
| resolution_stretch (gates nothing) | at least 64 dB | 69.27 dB | 62.73 dB (missed) | 67.74 dB | model |
| supply_spur_stretch (gates nothing): 20 mV 1 kHz tone | at most -70 dBFS | -74.18 dBFS | -62.36 dBFS (missed) | -84.85 dBFS | model |
| decimator: words that differ from the direct convolution | at most 0 | 0 | | | model and Icarus |
| decimator_reset: unknown output bits after reset | at most 0 | 0 | | | Icarus |
| flow_violations | at most 0 | 0 | | | OpenROAD |
| flow_slack_slow | at least 0 ns | 0.373 ns | | | OpenROAD |
| flow_slack_fast | at least 0 ns | 0.089 ns | | | OpenROAD |
| latch_changes (project row) | at most 0 | 0 | 0 | 0 | transistors |
| latch_deadline (project row): margin of V before p2d | at least 0 ns | 10.44 ns | 19.21 ns | 7.15 ns | transistors |

The eight supply samples read 71.37, 71.62, 70.83, 68.82, 70.99, 71.10,
69.74 and 70.59 dB. The supply figure comes from a closed loop's decisions
forced on one run that carries both tones over one whole period of the
16 kHz tone (`doc/accuracy.rst`, The supply bench record). The
supply_spur_stretch figure is the largest of the spurs at the tone and at
the signal plus and minus the tone. At slow_cold the sidebands come from the
supply's share of the DAC charge, which still settles through the 93 kohm
DAC resistor when phase 2 ends (`doc/datasheet.rst`, Known limits). The
flow's slacks are hold slacks, and setup has about 195 ns to spare at both
corners (`doc/decimator.rst`).

A 1024-point transistor spectrum is one sample of a spread. On the sine
bench's record at typ the model reads 63.6 to 74.1 dB over 20 noise seeds
(mean 67.7 dB, `make model-sine`, `doc/model.rst`). The transistor figure
read 69.62 dB with the default solver (CI of bd86ce5), 67.45 dB with KLU
(CI of 9b38a82), 68.85 dB with Gear and `trtol=2` (CI of b935347) and
67.63 dB with the present setting.

`signoff/pending` lists what is still open: the model bench's supply
record, the supply bench's record check in its 0.5 dB form, the strict form
of the forced runs' decision check, and CI time on the slowest machine and
on two cores (`doc/verification.rst`). The corner crossings outside CI are
in `doc/crossings.rst`, with the run that made each figure. The one-page
datasheet is `doc/datasheet.rst`.

## Set-up

You need the tools below on the PATH, the SKY130 PDK under `$PDK_ROOT`
(default `/opt/pdk`) and the OpenROAD flow scripts under `$FLOW_HOME`. Two
commands do all the rest:

    make run      # the modulator at typical: the sine spectrum and its SNDR
    make check    # measurement tests, then signoff run on each configuration

Both start with `make deps`, which installs the Debian packages that the
build, the benches and the flow use (tcl, tcllib, make, rsync, iverilog and
time) where they are missing, so it needs root the first time. `make run`
netlists the schematics into `build/`, draws the first integrator with Magic
into `build/layout/`, and runs the sine bench at the typical corner through
`signoff sim`. `make check` runs the Tcl tests (`tclsh tests/all.tcl`) and
then `signoff run` on every configuration in `signoff/`. CI (`.ci/run`)
installs make, calls `make check` and prints `signoff/pending`.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: it runs the benches at every corner and holds each figure to its limit |
| ngspice 45 | every circuit simulation |
| xschem | netlisting the leaf cells |
| Magic, Netgen, KLayout | drawing the first integrator, and its DRC, LVS and extraction inside signoff |
| Icarus Verilog | the real-number model, the decimator and their testbenches |
| Yosys, OpenROAD and its flow scripts | the decimator from SystemVerilog to a routed block on sky130hd |
| tclsh 8.6 with tcllib (math::fourier, tcltest) | the measurement package, the benches' scripts and their tests |
| GNU make | the build |

The datasheet plots need matplotlib and numpy, which neither Python on the
machine has. `make plots` installs Debian's python3-matplotlib and
python3-numpy first where `/usr/bin/python3` cannot import them, and CI draws
no plot.

## Sign-off

`signoff run signoff/jolcif.toml` is the sign-off. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, the list of figures not
met yet and of parts not built yet. The locked limits of the specification are
kept in `signoff/jolcif.limits.toml`, an exact copy that the configuration
includes. The project adds two rows of its own, latch_changes and
latch_deadline, for the comparator. `signoff run signoff/int1.toml` signs the
drawn first integrator off alone (DRC, LVS, extraction, and the loop1 rows on
its extraction), with a planted layout fault. While you design, `signoff sim signoff/jolcif.toml BENCH
--corner typ` runs one bench at one corner.

## Ports

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) |
| INP, INN | input | VCM plus or minus up to FS/2 each, through the source impedance |
| VREFP, VREFN | input | 1.35 V and 0.45 V |
| VCM | input | 0.9 V |
| IBIAS | input | 2 uA into the pin |
| CLK | input | 2 MHz, 0 to VDD, phase 1 while high |
| DOUT | output | bitstream, high reads as +1, valid at the rising edge of CLK |

## Design

| Cell | Kind | Contents |
|---|---|---|
| jolcif | SPICE (`spice/jolcif.spice`) | the modulator, with estimated wire loads between blocks |
| int1 | SPICE (`spice/int1.spice`), drawn by `layout/int1.tcl` | ota, cmfb and sc1, with the OTA inputs (gp, gn), summing nodes (sp, sn) and CMFB control (cmc) brought out; simulated from its extracted layout |
| int2 | SPICE (`spice/int2.spice`) | ota, cmfb and sc2, with the same test access and estimated wire loads |
| ota | xschem | folded-cascode OTA, NMOS input pair, own cascode bias from its IB current |
| cmfb | xschem | dynamic switched-capacitor common-mode feedback |
| sc1 | xschem | Cs1 (3 units of 5x5 um) and Ci1 (10 units), three units from each Cs1 bottom plate to VSS, input, DAC and summing switches, DAC gating, output load and DAC resistor |
| sc2 | xschem | Cs2 (2 units of 4x4 um) and Ci2 (3 units) with their switches |
| summer | xschem | passive feed-forward summer C0:C1:C2 = 4:10:5 units of 3x3 um |
| comparator | xschem | StrongARM latch, NAND SR latch and DOUT buffer |
| clkgen | xschem | non-overlapping phases, delayed phases and complements |
| bias | xschem | cascode mirror tree from IBIAS, 4 uA to the first OTA and 1 uA to the second |
| sinc3 | SystemVerilog (`rtl/sinc3.sv`) | sinc3 decimate-by-64 filter of DOUT, 16-bit output (`doc/decimator.rst`) |
| jolcif_model | SystemVerilog (`model/jolcif_model.sv`) | real-number model of the loop, with parameters from the block simulations (`doc/model.rst`) |

Phase 1 (CLK high) samples the input on Cs1 and I1 on Cs2, and puts U, I1 and
I2 on the summer's bottom plates while its top plate floats. The comparator
decides at the falling edge of p1. In phase 2 the Cs1 bottom plate is switched
to VREFP or VREFN by V at p2d, Cs2 moves a2 I1 onto Ci2, and the summer is
reset to VCM. Every switch that passes a mid-rail voltage is a low-threshold
transmission gate, and every capacitor is a cap_mim_m3_1 unit.

The DAC step at p2d moves the Cs1 bottom plate by up to 0.77 V per side. Each
first-integrator output carries five 5x5 um MIM units of load, and a shared
93 kohm poly resistor between the reference switches and the bottom plate
spreads the DAC charge over about 15 ns, so the first OTA tracks the step
instead of being thrown the wrong way. A slower DAC edge lowers the waveform
peak further but leaves charge on Cs1 that the supply modulates (see
`doc/failures.rst`). Three MIM units from each Cs1 bottom plate to VSS hold
the plate while p2 opens, so the charge of the summing-node switches does
not land on the DAC resistor. In the drawn cell the switching nets and VDD
run a gap of three track pitches away from every other net.

## Benches

Each bench is a plain ngspice deck in `benches/` with a Tcl post script that
reads its raw file through the measurement package in `meas/`. The level,
model, decimator and flow benches are command benches, which write and run
their own decks and testbenches in their run folders. Signals and
the clock come through a real source impedance (1 kohm per input side, 50 ohm
for CLK and the references) with 1 ns clock edges, and DOUT drives a
sky130_fd_sc_hd__dfxtp_1 flip-flop.

| Bench | Circuit | Record | Figures |
|---|---|---|---|
| sine | jolcif | 64 + 1024 cycles, -3 dBFS on bin 2 (3.9 kHz) | sndr_db, amplitude_fs |
| swing | jolcif | 50 + 300 cycles, -3 dBFS at 4.4 kHz, input peak at cycle 200 | waveform_peak_fs (whole waveform), settled_peak_fs (ends of p1 and p2d), i2_peak_fs, fit_gain |
| level | jolcif, then the blocks that the mean depends on and the model | 50 + 400 cycles, DC input at half scale | mean, model_error |
| model | the blocks, then the model in Icarus | loop AC and settle, a step run, a short supply record, .noise split by device and three phase-1 .noise runs (across Cs, top plates, bottom plates); then 512 + 8192 model cycles, -3 dBFS on bin 19 | every parameter taken, sndr_db, supply_spur_dbfs (largest of the tone and the signal plus and minus the tone), cpu_s |
| decimator | sinc3 around the model, in Icarus | 8704 model cycles, then 320 ones and 320 zeros; reset test | mismatches, unknown_bits |
| flow | sinc3 through the stock OpenROAD flow on sky130hd | routed, timed at the slow and fast corners with a 5% derate | violations, slack_slow_ns, slack_fast_ns |
| supply | int1, clkgen and bias, the comparator on I1 | a closed-loop quiet run of 40 + 125 cycles, then its decisions forced on the DAC in one run with a 50 mV 16 kHz supply tone and a 2.5 mV 32 kHz differential tone from cycle 20; 1.667 ns step cap, `trtol=2`, its own breakpoint include | rejection_db, input_gain, supply_gain, supply_gain_error, fit_condition, supply_dac_gain, forced_departure_mv, departure_growth_uv, latch_left_drive, cpu_s |
| loop1, loop2 | all blocks, input at common mode | 20 cycles in the modulator's loop, then AC with V, VB and CLK held | gain_db, pm_deg (none when the loop gain does not cross 0 dB) |
| startup | jolcif | supply ramp over 10 us, then 30 cycles | cm_error_mv |
| power | jolcif | 10 + 50 cycles at -3 dBFS | total_uw |
| cpu (`records/jolcif.toml`, outside CI) | jolcif | 40 cycles | seconds_per_cycle |
| latch | summer, comparator, clkgen, bias, int1 and int2 as loads | 32 cycles of a fixed input sequence from 1 mV to 400 mV of both signs | changes_outside, decision_ns, gap_ns, margin_ns |
| int1 loop1 (`signoff/int1.toml`) | extracted int1 with the other blocks from their netlists | as loop1 | gain_db, pm_deg |

The SNDR removes the mean, applies a Hann window and counts every in-band bin
(up to 16 kHz) outside the three signal bins as noise and distortion. Bin 2
puts the third harmonic inside the band.

The supply bench first runs the first integrator in a first-order loop, with
the comparator deciding on I1, and a quiet supply. It then drives V and VB
from PWL sources through 2 kohm with 1 ns edges at the instants where the
closed loop's latch switched, while the comparator decides on I1 into its own
outputs, in one run with the supply tone and a differential tone at twice its
frequency. Both runs share one DAC sequence, so the difference of their
per-cycle I1 steps holds the tones alone. The steps over one period of the
supply tone (125 cycles) are fitted with a constant, V, and at each tone's
frequency sine and cosine, the same two times V, and the same two times
(V[n] + V[n-1]) / 2, which follows V's transition where V repeats. The
figure is the differential tone's share against the supply tone's, each per
volt. The bench prints the fit's condition number and the supply gain's
standard error, and fails when that error exceeds 1.8e-4 of the differential
gain, which would move a figure at the 50 dB row by 0.5 dB. It also fails
when the forced run's I1 departs from the closed loop's by more than 1 mV in
cycles 2 to 20 or by 20 uV a cycle after that, or when the forced run's
comparator decides otherwise than the drive and than the closed loop did on
the same input (`doc/accuracy.rst`, The supply bench record).

The loop benches settle the circuit for 20 cycles in the modulator's own
loop (`benches/loopsettle.ngs`). They then hold V and VB at the last
decision, CLK low, and the summing nodes and the CMFB control nodes at their
settled voltages through 1 TH inductors, and measure the loop gain with
differential Tian probes between sp and gp (`benches/loopgain.ngs`). They
also tie each OTA output to its settled voltage through 1 TH and 1 kohm,
because with CMC held the output common mode is open at DC. Every bench
starts in phase 1, so the comparator decides once before the first p2d.

The latch bench feeds a fixed sequence through the summer with the sc1 DAC
gating on V and VB. It counts every crossing of VDD/2 by V outside the
decision window (p1 falling to p2d rising), and for the 1 mV cycles it prints
the decision time from p1 falling, the p1-to-p2d gap and the least margin
between V and p2d. A 1 mV step at the summer inputs is 0.75 to 0.96 mV at the
comparator, so the decision time is slightly pessimistic.

Every bench runs with trapezoidal integration, `trtol=2`, a 5 ns time-step
cap and the KLU sparse solver. The fixture adds breakpoints every 0.1 ns up to
2 ns and every 2 ns from 2 to 26 ns after each edge of CLK, where the clock
generator and the latch switch. The supply bench's decks set Gear with
`trtol=2`, cap the step at 1.667 ns and include their own breakpoints
(`benches/supply_breakpoints.inc`). `doc/accuracy.rst` records how the
setting was chosen, with the swing record's decisions forced on each setting
and on a reference with a three times smaller cap, every setting tried, and
the check of KLU against
ngspice's default solver. Two decks select ngspice's default sparse
solver after the header: the model bench's `.noise` deck, because KLU stops a
`.noise` analysis, and the latch deck, which stalled at slow_cold with KLU.

## Documents

- `doc/design_review.rst`: each finding of the design review, its fix and the run that covers it.
- `doc/failures.rst`: each design failure met, with its cause and fix.
- `doc/accuracy.rst`: the integration setting and the runs that chose it.
- `doc/datasheet.rst`: the one-page datasheet.
- `doc/model.rst`: the real-number model, its block characterisation and the model records outside CI.
- `doc/decimator.rst`: the sinc3 filter, its testbenches and the flow.
- `doc/plots.rst`: the datasheet plots and the runs that made them.
- `doc/crossings.rst`: the corner crossings outside CI.
- `doc/verification.rst`: what CI runs, the machine speed and how long CI takes.
- `doc/int1_layout.png`: the drawn first integrator (made by `make doc/int1_layout.png`, which runs `doc/int1_layout.py` through KLayout).
