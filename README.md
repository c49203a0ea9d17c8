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
low R and C). Each figure names its run:

- CI: the `signoff run signoff/jolcif.toml` of `.ci/run` in a clean clone of
  commit bd86ce5 (2026-12-23 23:53 to 2026-12-24 01:05).

| Row | Limit | typ | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| function_typ: in-band SNDR, -3 dBFS | at least 56 dB | 69.6 dB | | | CI |
| power: all bench sources | at most 150 uW | 65.4 uW | | | CI |
| swing: first-OTA waveform peak | at most 0.5 FS | 0.407 FS | 0.399 FS | 0.441 FS | CI |
| function: fitted signed gain | 0.95 to 1.05 | 1.032 | 0.991 | 1.032 | CI |
| level: mean at half scale | 0.48 to 0.52 | 0.500 | 0.500 | 0.500 | CI |
| supply: rejection of a 50 mV 16 kHz tone | at least 50 dB | 71.6 dB | 59.6 dB | 67.1 dB | CI |
| supply_mismatch: the same over 8 seeded samples at typ | at least 50 dB | 65.8 dB worst of 8 | | | CI |
| ota1_gain | at least 55 dB | 78.3 dB | 78.8 dB | 78.6 dB | CI |
| ota1_phase_margin | at least 55 deg | 86.9 deg | 90.2 deg | 86.5 deg | CI |
| ota2_gain | at least 55 dB | 75.3 dB | 76.1 dB | 73.7 dB | CI |
| ota2_phase_margin | at least 55 deg | 76.1 deg | 83.0 deg | 75.7 deg | CI |
| startup: output CM error 20 cycles after the ramp | at most 50 mV | 5.5 mV | 7.3 mV | 10.9 mV | CI |
| latch_changes (project row) | at most 0 | 0 | 0 | 0 | CI |
| latch_deadline (project row): margin of V before p2d | at least 0 ns | 10.46 ns | 19.23 ns | 7.15 ns | CI |

Every row runs with the first integrator extracted, as stated above. The
settled first-OTA peak, which no row judges, reads 0.404, 0.395 and 0.434 FS
in the same run. The CI run took 72 minutes on 8 cores, against an aim of
30, and ended SIGNOFF OPEN with only the rows of the parts not built yet
failing, and with int1.toml at SIGNOFF PASS (DRC, LVS, extraction, the loop1
rows on the extraction, and the planted layout fault). The planted loop2
fault was caught. The supply bench's 1 ns step cap makes its 11 runs the
longest part.

The eight supply samples read 72.19, 71.96, 71.36, 69.77, 68.49, 65.76, 72.21
and 71.11 dB (CI). At the benches' 10 ns step cap the same bench read
46.45 dB in sample 7 (CI of ffabc89): integration error at that cap left up
to 0.4 mV of tone near 16 kHz in the first-order loop of the bench, so the
supply bench caps its step at 1 ns. Copies of four sample decks at 0.3 ns
read within 2.2 dB of the 1 ns figures (`doc/accuracy.rst`,
`doc/failures.rst`).

The corner crossings outside CI are in `doc/crossings.rst`, with the run
that made each figure.

The model rows (resolution, level_agreement and the two stretch rows), the
decimator rows and the flow rows are not measured, because those parts are
not built yet. `signoff/pending` lists them with every other open item.

## Set-up

You need the tools below on the PATH, and the SKY130 PDK under `$PDK_ROOT`
(default `/opt/pdk`). Two commands do all the rest:

    make run      # the modulator at typical: the sine spectrum and its SNDR
    make check    # measurement tests, then signoff run on each configuration

`make run` netlists the schematics into `build/`, draws the first integrator
with Magic into `build/layout/`, and runs the sine bench at the typical
corner through `signoff sim`. `make check` runs the Tcl tests
(`tclsh tests/all.tcl`) and then `signoff run` on every configuration in
`signoff/`. CI (`.ci/run`) installs the Debian packages, calls `make check`
and prints `signoff/pending`.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: it runs the benches at every corner and holds each figure to its limit |
| ngspice 45 | every simulation |
| xschem | netlisting the leaf cells |
| Magic, Netgen, KLayout | drawing the first integrator, and its DRC, LVS and extraction inside signoff |
| tclsh 8.6 with tcllib (math::fourier) | the measurement package and its tests |
| GNU make | the build |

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
reads its raw file through the measurement package in `meas/`. The level
bench is a command bench, because it will run the model as well. Signals and
the clock come through a real source impedance (1 kohm per input side, 50 ohm
for CLK and the references) with 1 ns clock edges, and DOUT drives a
sky130_fd_sc_hd__dfxtp_1 flip-flop.

| Bench | Circuit | Record | Figures |
|---|---|---|---|
| sine | jolcif | 64 + 1024 cycles, -3 dBFS on bin 2 (3.9 kHz) | sndr_db, amplitude_fs |
| swing | jolcif | 50 + 300 cycles, -3 dBFS at 4.4 kHz, input peak at cycle 200 | waveform_peak_fs (whole waveform), settled_peak_fs (ends of p1 and p2d), i2_peak_fs, fit_gain |
| level | jolcif | 50 + 400 cycles, DC input at half scale | mean |
| supply | int1, comparator and clkgen in a first-order loop | 20 + 250 cycles with a 50 mV 16 kHz supply tone, again with a quiet supply, then with a 50 mV differential tone; 1 ns step cap | rejection_db, quiet_tone_v |
| loop1, loop2 | all blocks, input at common mode | 20 cycles in the modulator's loop, then AC with V, VB and CLK held | gain_db, pm_deg (none when the loop gain does not cross 0 dB) |
| startup | jolcif | supply ramp over 10 us, then 30 cycles | cm_error_mv |
| power | jolcif | 10 + 50 cycles at -3 dBFS | total_uw |
| cpu | jolcif | 40 cycles | seconds_per_cycle |
| latch | summer, comparator, clkgen, bias, int1 and int2 as loads | 32 cycles of a fixed input sequence from 1 mV to 400 mV of both signs | changes_outside, decision_ns, gap_ns, margin_ns |
| int1 loop1 (`signoff/int1.toml`) | extracted int1 with the other blocks from their netlists | as loop1 | gain_db, pm_deg |

The SNDR removes the mean, applies a Hann window and counts every in-band bin
(up to 16 kHz) outside the three signal bins as noise and distortion. Bin 2
puts the third harmonic inside the band. The supply figure compares the 16 kHz
content of the reconstructed input u[n] = (I1[n+1] - I1[n])/a1 + V[n] in the
runs. The supply's share is the difference of the fitted sine and cosine
parts between the tone run and the quiet run, so the loop's own tone near
16 kHz, which the offset of a mismatch sample sets, cancels.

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

Every bench runs with Gear integration, a 10 ns time-step cap and
`trtol=1`. `doc/accuracy.rst` records how that setting was chosen against
runs with a ten times smaller cap.

## CPU time

`make cpu` runs 40 cycles of the whole modulator at typical and prints the CPU
time per clock cycle that ngspice reports. On the schematic before the first
integrator was drawn, with Gear integration and trtol=1, the sine record took
1.56 s per cycle (a copy of the sine deck run alone, doc/accuracy.rst),
against 1.00 s per cycle at the default tolerance. On a quiet machine, `signoff
sim signoff/jolcif.toml cpu --corner typ` reads 2.31 s per cycle with the
extracted first integrator, and the same run with `--schematic` reads 1.64 s
per cycle (2026-12-23, the circuit of the CI run above). Under the load of CI,
with eight simulations at once, the runs take longer, so the sine bench has
80 minutes and the swing, level and supply benches 40, 45 and 60.

## Documents

- `doc/design_review.rst`: each finding of the design review, its fix and the run that covers it.
- `doc/failures.rst`: each design failure met, with its cause and fix.
- `doc/accuracy.rst`: the integration setting and the runs that chose it.
- `doc/int1_layout.png`: the drawn first integrator (made by `make doc/int1_layout.png`, which runs `doc/int1_layout.py` through KLayout).
