Real-number model
=================

``model/jolcif_model.sv`` is a real-number SystemVerilog model of the
modulator's loop, in units of FS (0.9 V differential). Each clock cycle it
does what the circuit does:

- At the falling edge of CLK (end of phase 1) the summer forms
  Y = U + 2.5 I1 + 1.25 I2 and the comparator decides V = +1 when Y >= 0,
  else -1. DOUT takes V (high reads +1).
- In phase 2 the first integrator moves towards
  p1 I1 + g1 a1 (U + s + e + n - V (1 + k vs)) and the second towards
  p2 I2 + g2 a2 I1, both from their phase 1 values. Here a1 = 0.3 and
  a2 = 2/3, s is the supply tone referred to the input, e the first
  integrator's input-referred offset, n the sampled noise, vs the supply tone
  in volts and k the DAC level's change per volt of supply.
- Each step settles within phase 2 (235 ns) limited by slew and bandwidth,
  and each integrator is clamped to its OTA's output swing.

The finite OTA gain A sets the pole p = (1 + 1/A) / (1 + (1 + a)/A) and the
gain g = 1 / (1 + (1 + a)/A) of each integrator. Settling follows the
slew-then-linear form described in "Behavioral modeling of switched-capacitor
sigma-delta modulators" (Malcovati et al., IEEE Transactions on Circuits and
Systems I, 2003), with the time constant 1 / (2 pi f_u) taken from the
unity-gain frequency f_u of the integrating-phase loop gain. A supply tone of
amplitude As adds As 10^(-R/20) of equivalent differential input, where R is
the supply rejection relative to the differential gain. The same tone also
moves the DAC level by k As in FS, in phase with the tone. With a signal
the mean of V follows the input, so this share puts sidebands at the signal
frequency plus and minus the tone's, about U k As / 2 each for a sine of
amplitude U. The noise is a seeded Gaussian sample per cycle (Box-Muller
on ``$random``). Both integrators start at zero.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk
     - input
     - 2 MHz, phase 1 while high
   * - reset
     - input
     - active high, holds both integrators at zero and DOUT low
   * - dout
     - output
     - decision, changes at the falling edge of clk, read at the rising edge

Reset must be held past the first falling edge of clk. The first decision
after reset has stimulus time zero, so the sine starts at zero phase there.

``model/model_tb.sv`` runs the model alone::

    iverilog -g2012 -o model.vvp model/jolcif_model.sv model/model_tb.sv
    vvp -n model.vvp +cycles=8704 +bits=bits.txt +params=params.txt

It writes one bit a line (1 or 0), sampled at each rising edge from the first
decision on. ``+params`` names a file of ``name value`` lines (``#`` starts a
comment). An unknown name stops the run. Without it, the model runs with the
near-ideal values below on the specification's record.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ota1_gain_db, ota2_gain_db
     - 120
     - OTA DC gain
   * - ota1_ugf_hz, ota2_ugf_hz
     - 100e6
     - unity-gain frequency of the integrating-phase loop gain
   * - ota1_slew_v_per_us, ota2_slew_v_per_us
     - 1000
     - differential output slew rate
   * - ota1_swing_fs, ota2_swing_fs
     - 1.0
     - integrator clamp
   * - phase2_ns
     - 235
     - settling time in phase 2 (p2d)
   * - supply_rejection_db
     - 200
     - supply rejection relative to the differential gain
   * - supply_dac_fs_per_v
     - 0
     - change of the DAC level in FS per volt of supply (k)
   * - offset_fs
     - 0
     - first integrator's input-referred offset
   * - noise_fs_rms
     - 0
     - input-referred sampled noise per cycle
   * - seed
     - 1
     - noise seed
   * - input_amplitude_fs, input_freq_hz, input_phase_rad, input_dc_fs
     - 0.708, 4638.67, 0, 0
     - input, -3 dBFS on bin 19 of 8192 at 2 MHz by default
   * - supply_amplitude_v, supply_freq_hz
     - 0, 1000
     - supply tone

Block characterisation
----------------------

The ``model`` bench (``benches/model.tcl``, procedures in
``benches/characterise.tcl``) runs once per corner with the first integrator
from its extracted layout and every other block from its schematic. It runs
three decks at once:

- ``loop.sp`` settles the modulator for 20 cycles as the loop benches do
  (``benches/loopsettle.ngs``), then takes the OTA DC gain, the loop-gain
  unity-gain frequency and the phase margin of both OTAs from the Tian runs,
  with the arithmetic of ``benches/loopgain.ngs``. The slew rate of each OTA is the fastest 30 to 70%
  rate of the output over any phase 2 of the settle whose step is at least
  0.2 FS (first OTA) or 0.1 FS (second OTA). This deck also runs the
  ``.noise`` analyses below, so it selects the sparse solver after the
  header, and the bench fails unless its log reads "Using SPARSE 1.3".
- ``step.sp`` holds V high with the input at -FS for 7 cycles. The first
  integrator steps by 0.6 FS a cycle into its limit and drags the second, and
  the largest output at the end of a phase 2 is the swing.
- ``supply.sp`` is the supply bench's first-order loop around the first
  integrator with a 1 ns step cap, on a shorter record (see below). The
  first integrator's offset is the DC term of the quiet run's fit. The fit
  also takes the supply tone's sine and cosine times V, as the supply bench
  does, and their amplitude in the tone run less the quiet run, over the
  tone's amplitude, is the DAC share ``supply_dac_fs_per_v``. It is in FS
  per volt, where the supply bench's ``supply_dac_gain`` is in volts at the
  input per volt, so the bench's figure is 0.9 times the model's for the
  same share.

The sampled noise is an estimate from ``.noise``, because ngspice has no
periodic noise analysis and its devices are silent in transient. With the
operating point of the settle held and CLK low (phase 2), the differential
output noise of the first integrator is integrated from 10 kHz to 1 GHz, with
each device's share (``noise_contributions.txt``). The bench sorts the devices
by block, from the subcircuit or, in the extracted netlist, from the prefix of
the inner nets (``xsc_``, ``xota_``, ``xcmfb_``), and refers each group
through its own ratio:

- Sources in series with Cs (the switches, DAC switches and DAC resistor of
  sc1) leave a1 times their value at the output, and all of it stays in I1.
  Their input-referred share is the output noise divided by a1 = Cs / Ci.
- Every other source (the OTA, CMFB, bias and the loads of I1) moves the
  summing node by beta times the output, beta = Ci / (Ci + Cs + Cp). When
  phase 2 ends, only the charge of the top-plate side, Ctop times the summing
  node voltage, leaves with Cs and stays in I1. Their input-referred share is
  the output noise times beta Ctop / Cs.

Cs, Ci, Cp and Ctop are the differential capacitances of the positive half,
taken from the run's netlist: the kit MIM units on the plates of Cs and Ci
(values printed by the run), the extracted wiring capacitors on the summing
node and top plate, and the gate capacitance (cgg) of the OTA's input devices
at the operating point. A capacitor to the other half counts twice, or with
the sign of the other half's voltage. Ctop holds Cs and the top plate's
parasitics, so it exceeds Cs by about 40%.

The noise sampled in phase 1 is referred, as that of phase 2 is, from the
charge that stays in I1. When p1 opens, the top plate keeps
Cs (vt - vb) + Ct vt, where vt and vb are the differential voltages of the
top and bottom plates and Ct the top plate's parasitics, so the charge over
Cs reads (Ctop / Cs) vt - vb with Ctop = Cs + Ct. Its variance is
kT (Cs + Ct), while the voltage across Cs has only kT over Cs + Ct in series
with the bottom plate's capacitance. A ``.noise`` run takes one output, so
three runs with CLK held high (10 kHz to 10 GHz) give the rms noise of vt,
of vb and of vt - vb, and the third gives the correlation of the other two
(``jolcif::meas::charge_noise``). The bench prints the noise across Cs
alone as ``noise_estimate_across_cs_v`` and the charge figure as
``noise_estimate_sampling_input_v``. The model takes
noise_fs_rms = sqrt(n1^2 + n2^2) / FS, where n1 is the phase-1 figure and n2
the referred phase-2 figure. The same deck checks that
the poly resistor makes noise: one res_high_po_0p35 segment of the DAC
resistor (l = 50 um, two in series make the 93 kohm) reads 29.0 nV/rtHz at
1 kHz at typ against 29.0 nV/rtHz for 4kTR of its 50.7 kohm, and the bench
fails if it reads below half of 4kTR.

The bench prints each parameter, then runs the model on the specification's
record (512 cycles of settling, then 8192 points with a Hann window, -3 dBFS
on bin 19) and prints ``sndr_db`` over every in-band bin up to 16 kHz outside
the three signal bins. It runs the record again with a 20 mV 1 kHz supply
tone and prints ``supply_spur_dbfs``: the largest of the spurs that the tone
makes at 1 kHz and at the signal frequency plus and minus 1 kHz, each read
as the amplitude in the three Hann-window bins nearest it, as a sine
relative to a full-scale sine (amplitude 1 on the +1/-1 scale). A note
gives each of the three. When a spur lies below the noise in its bins, its
figure reads the noise. The bench writes ``model_bits.txt`` (the main
record, +1 or -1 a line) and ``model_params.txt`` to its run folder, and
prints its CPU time (``cpu_s``) with that of every simulation it ran.

The referral is checked in transient, outside CI, by ``make
model-noise-check`` (``benches/noise_check.tcl``). It runs the supply bench's
first-order loop (comparator on I1) around the extracted first integrator of
a model run, once quiet and once each with a seeded sequence of 48 values,
uniform within +-2 mV and one a cycle after 16 cycles of settle. A copy of the
extracted netlist carries the sequence at one of five places where device
noise sits. In phase 2 it sits

- between the positive Cs bottom-plate net and the devices that drive it
  (input switches and DAC resistor), so the plate keeps its wiring,
- in series with the gates of the two OTA input devices on GP,
- as a current of 0.1 mA per volt of the sequence across those two devices,
  as their channel noise is,

and in phase 1

- in series with the first source, between the same plate and its drivers,
- between VCM and the two devices of the switch that holds the positive top
  plate, so the plate keeps its wiring and the switch its capacitance.

A phase-2 value is on from 20 ns into phase 2 to 20 ns into the next phase
1, and a phase-1 value from 20 ns into phase 1 to 20 ns into phase 2. The
nodes that a source drives are sampled at the end of its own phase only, and
each edge comes after the last phase's switches have opened and has 230 ns,
about ten time constants of the integrating-phase loop (22 ns at typ), to
settle before the next end of a phase. The bench takes I1 at the ends of
phase 1, subtracts the quiet run's I1 (the decisions are the same, and the
bench fails if they are not) and fits the sequence's gain in the steps by
least squares. The jump from the end of phase 1 to the end of phase 2,
fitted the same way, is the phase-2 output that the ``.noise`` run sees, and
the differential top-plate and bottom-plate voltages at the end of phase 1,
fitted the same way, are the vt and vb of the phase-1 referral. The formulas
expect minus a1 for the phase-2 bottom plate, a1 beta Ctop / Cs times the
phase-2 output for the other phase-2 sources (a1 beta times it with Cs in
place of Ctop), and a1 (vb - (Ctop / Cs) vt) for the phase-1 sources
(a1 (vb - vt) across Cs alone). The bottom plate carries the input in phase
1, so it enters with a plus sign there. The bench fails unless all five
sources come within 10% of the Ctop form.

The check ran with NOISE_CAP=1n (``make model-noise-check`` at commit
b209278) on the folder of ``signoff sim signoff/jolcif.toml model --corner
typ --out build/model/typ`` at commit c1fdaf7 (first integrator extracted,
a1 = 0.3165, beta = 0.5474, Ctop / Cs = 1.389). The phase-2 sources also ran with NOISE_CAP=1n and 0.33n
at commit e4978d3, on a model run with the same capacitances. The table
gives the gain in I1 per volt of the sequence.

.. list-table:: Referral check, extracted first integrator at typ, transient
   :header-rows: 1

   * - Source
     - Expected with Ctop
     - Expected with Cs
     - Measured, 1 ns cap
     - Measured at e4978d3, 1 ns and 0.33 ns cap
   * - bottom plate, phase 2
     - -0.316
     - -0.316
     - -0.305
     - -0.305, -0.305
   * - input gates, phase 2
     - -0.414
     - -0.298
     - -0.452
     - -0.452, -0.452
   * - channel current, phase 2
     - -0.658
     - -0.474
     - -0.688
     - -0.688, -0.688
   * - bottom plate, phase 1
     - +0.316
     - +0.316
     - +0.314
     -
   * - top plate, phase 1
     - -0.440
     - -0.316
     - -0.439
     -
   * - CPU per deck (s)
     -
     -
     - 66 to 71
     - 78 to 80, 110 to 126

At e4978d3 the two caps agreed to three digits. The six decks, two at a time
beside other simulations on the machine, took 3.5 minutes of wall time at
the 1 ns cap. The quiet loop made alternate decisions, and at the ends of
phase 1 I1 stayed within -0.22 to +0.07 V. In the phase-1 runs the plate that a source drives follows
it exactly (vt or vb 1.000 per volt) and the other plate moves by less than
1e-6 per volt.

The phase-1 sources read within 1% of the charge form. The top plate reads
0.998 of a1 Ctop / Cs and 1.386 of the across-Cs form, so the charge, not the
voltage across Cs, is what stays in I1, and the phase-1 referral takes it.
The bottom plate reads within 4% of minus a1. The channel current and the
gates read 5% and 9% above the Ctop form and 45% and 52% above the Cs form,
so Ctop is the right factor and the referral keeps it. The gate source reads
highest. The gate capacitance of its two devices (45 fF, which the referral
counts on the summing node) sits behind it, and its phase-2 output was -1.721
against -1.827 for -1/beta and -1.746 with that capacitance left out. A
device's own noise is a drain current, which the channel row checks.
Taken from the summing node that the gate source moves by its value, the
charge that stays in I1 reads 1.027 times a1 Ctop / Cs. A first version of
the check put the bottom source at the terminals of the MIM units only, which
leaves out the plate's wiring to the top plate (24 fF, which Cs counts), and
read -0.265. The check was not run at the other corners or on the schematic
first integrator. Since the referral did not change, the noise figures below
stand.

An earlier form of the check, on the schematic first integrator, took its
source's control from a ``.global`` node and ran 0.22 us of simulated time in
about a minute of CPU time. The same deck with that source controlled from
ground ran 1 us in 2.5 s, so the sequence now enters the copy of int1 as a
port.

Supply record
-------------

The supply bench needs 3 runs of 20 + 250 cycles at a 1 ns step cap, far over
the model bench's budget. The model bench uses 2 runs of 8 + 32 cycles. The
first carries the 50 mV supply tone at 125 kHz and a 50 mV differential tone
at 187.5 kHz, the second is quiet. Both tones are fitted at once, and the
quiet run's fit is subtracted. The decisions of the two runs were identical
in the runs checked, so the difference is the tones alone. The table gives
the supply bench's figures (default solver, CI) against this record, run by
``signoff sim signoff/jolcif.toml model --corner CORNER`` with KLU.

.. list-table:: Supply rejection, supply bench against the model bench's record
   :header-rows: 1

   * - Corner
     - Supply bench
     - 8 + 32 cycles
     - Difference
   * - typ
     - 71.55 dB
     - 71.70 dB
     - +0.15 dB
   * - slow_cold
     - 59.61 dB
     - 60.46 dB
     - +0.85 dB
   * - fast_hot
     - 67.12 dB
     - 70.58 dB
     - +3.46 dB

The supply bench itself now forces the decisions of a closed-loop quiet run
on the DAC (``doc/accuracy.rst``, The supply bench record), and its figures
moved to about 70.3, 52.5 and 65.4 dB. Against them the 8 + 32 record, which
read 71.59 dB at typ in ``signoff sim signoff/jolcif.toml model --corner typ``
on the same tree, misses the 1 dB agreement at every corner.

The forced-decision method was tried in this bench on the supply bench's
own record, through the procedure that the supply bench uses
(``characterise::forced_supply`` in ``benches/characterise.tcl``): the
closed loop of 20 + 24 cycles beside the loop and step decks, then the three
forced runs. It read exactly the supply bench's figures, 70.28, 52.48 and
65.42 dB at typ, slow_cold and fast_hot, and the model then read 68.29,
62.11 and 66.04 dB of SNDR and -93.97, -84.87 and -92.10 dBFS of supply
spur (``signoff sim signoff/jolcif.toml model --corner CORNER`` on a
working copy of e4f968b with the change). Run side by side at typ on an
otherwise quiet machine, the bench took 395.1 s of CPU and 5.0 minutes of
wall time against 239.7 s and 2.5 minutes with the 8 + 32 record, because
the forced runs wait for the closed loop. The model bench runs at three
corners and again in its planted fault, so the change would add about 15
CPU minutes to CI, which two cores cannot spare (``signoff/pending``,
ci_two_cores). The bench keeps the 8 + 32 record.

The record does not agree within 1 dB at fast_hot, and no other record run
so far agreed at every corner. The other records were run on copies of the
same deck (scratch runs with the same header and netlist) or, for 8 + 128
cycles, by the command above with the record changed. Unless the row says
otherwise, the tones are 50 mV and the differential tone is in the supply
tone's run, fitted together against a quiet run. Rejection is in dB.

.. list-table:: Other records tried
   :header-rows: 1

   * - Record (cycles)
     - Supply tone
     - typ
     - slow_cold
     - fast_hot
   * - 20 + 32
     - 125 kHz
     - 72.75
     - 55.77
     - 68.95
   * - 16 + 32
     - 125 kHz
     -
     -
     - 68.93
   * - 8 + 32
     - 62.5 kHz
     - 59.50
     - 55.53
     - 65.80
   * - 8 + 40
     - 100 kHz
     -
     -
     - 78.62
   * - 8 + 48
     - 83.3 kHz
     -
     -
     - 69.46
   * - 8 + 64
     - 62.5 kHz
     -
     -
     - 65.91
   * - 20 + 48, supply with +-50 mV DC steps
     - DC
     - 68.46
     - 45.00
     -
   * - 8 + 32, both tones 100 mV
     - 125 kHz
     - 71.69
     - 57.28
     - 70.64
   * - 8 + 32, both tones 200 mV
     - 125 kHz
     - 70.24
     - 58.13
     - 68.17
   * - 8 + 32, differential tone at 125 kHz in a run of its own
     - 125 kHz
     - 73.11
     - 58.21
     - 70.07
   * - 8 + 64, differential tone at 31.25 kHz in a run of its own
     - 31.25 kHz
     -
     -
     - 66.10
   * - 8 + 128, differential tone at 15.625 kHz in a run of its own, each
       run in a deck of its own
     - 15.625 kHz
     - 71.71
     - 54.35
     - 67.15
   * - 20 + 128, as above
     - 15.625 kHz
     -
     - 54.16
     -
   * - 8 + 256, supply tone against a quiet run, differential gain taken as 1
     - 15.625 kHz
     -
     -
     - 67.19
   * - 8 + 256, as above
     - 125 kHz
     -
     -
     - 69.46

A larger tone does not help. The 100 and 200 mV tones move the figure by up
to 3.2 dB at slow_cold and leave fast_hot over 1 dB high. A 100 mV supply
tone alone read 70.52 dB at fast_hot, within 0.1 dB of the 50 mV record.

The coupling depends on the tone's frequency at fast_hot. On the 8 + 256
cycle runs at fast_hot, the coupling read 4.37e-4 at 15.625 kHz over every
window of 128 or 256 cycles, against 3.3e-4 to 3.6e-4 at 125 kHz over
windows of 32 to 256 cycles that started at cycle 12 or later. The 8 + 64
run read 4.9e-4 at 31.25 kHz. With the lower differential gain at 125 and 187.5 kHz (0.92 at
fast_hot, against 0.997 at 15.625 kHz), a 125 kHz record reads about 3 dB
high there. A window shorter than one period of the tone does not fit.
Windows of 32 to 96 cycles of the 15.625 kHz run read 46.1 to 74.7 dB with
the differential gain taken as 1.

The 8 + 128 record at 15.625 kHz agrees at typ (+0.16 dB) and fast_hot
(+0.03 dB) but reads 5.3 dB low at slow_cold, and a 20-cycle settle does not
change that (54.16 dB). At slow_cold the quiet run's offset is larger
(-0.0012 FS), and the idle pattern of the supply and quiet runs slips by one
decision at different cycles (after cycle 108 in the quiet run and after
cycle 112 in the supply run), so the difference of the two runs is no longer
the tone alone. At typ and fast_hot the decisions
of the two runs were identical. This record needs three decks of 137 cycles
at once beside the loop and step decks. It took 165 to 174 s of wall time and
539 to 581 s of CPU per corner, against about 100 s and 157 s for the 8 + 32
record.

On the short 125 kHz records the figure also moved by several dB with the
record, although the decisions of the tone and quiet runs were identical in
the runs checked. The first 16 cycles still carry start-up drift. At
fast_hot the quiet run's offset reads -0.0029 FS over 8 + 32 cycles and
-0.0002 FS after cycle 40, and the DC steps show that slow nodes set much of
the coupling.

Two later checks (2026-12-24, scratch decks and a scratch script outside the
project, not committed) show why no short record agrees at slow_cold.

- A forced-decision record. A closed-loop quiet run of 8 + 128 cycles gave
  the decisions. Three more runs of the same length then drove V and VB from
  those decisions (scaled by each run's own supply, with the comparator kept
  as a load): one quiet, one with the 50 mV supply tone and one with a 5 mV
  differential tone, both at 15.625 kHz. The three runs have identical DAC
  sequences, so their differences are the tones alone. A fit of sine,
  cosine, offset, ramp and the DAC-state-modulated terms reads 72.04, 54.00
  and 66.30 dB at typ, slow_cold and fast_hot, against the supply bench's
  71.58, 59.21 and 67.11 dB. It misses at slow_cold as the closed-loop
  records do, so the slips of the idle pattern are not the cause. Each run
  took 217 to 278 s of wall time, with three to nine runs on the 8-core
  machine at once, so the two stages take over 7 minutes and would not fit
  the bench's budget either. These runs used the configuration's 1 ns step
  cap and were not repeated with a smaller cap.
- Windows of the supply bench's own record. The three raw files of the
  clean-clone CI's supply run (commit 9b38a82) were refitted over windows of
  its 250 cycles, with the input estimated from the decisions and the
  difference of the first-integrator samples of each run and the quiet run.
  This estimate reads 71.58, 59.01 and 67.11 dB on the whole record, against
  the bench's 71.58, 59.21 and 67.11 dB. Windows of 128 cycles, started every
  4 cycles, read 70.3 to 72.7 dB at typ, 42.4 to 67.1 dB at slow_cold and
  66.9 to 67.3 dB at fast_hot. Windows of 224 cycles still read 59.2 to
  63.2 dB at slow_cold. Windows that are not whole periods of the tone
  leak, so these spans are upper bounds of the spread, but at slow_cold the
  supply bench's own figure moves by several dB with its window.

At slow_cold the supply error of this loop is not a steady tone over a few
hundred cycles, and the bench's 59.21 dB is the figure of its 250-cycle
window. Only a record as long as the supply bench's, three runs of 271
cycles at once, can be expected to agree there within 1 dB. The supply bench
runs them one after another, and took 25 minutes at typ under CI's load.
Scaled from the 137-cycle runs above, three such runs at once would take
about 7 to 9 minutes, beyond the model bench's 6 minutes per corner. The row
model_supply_record stays in ``signoff/pending``.

Results
-------

From the model, with block parameters from ``signoff sim
signoff/jolcif.toml model --corner CORNER`` (first integrator extracted,
KLU):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - ota1_gain_db
     - 79.18
     - 78.71
     - 78.57
   * - ota1_ugf_hz
     - 7.41e6
     - 8.41e6
     - 6.84e6
   * - ota1_slew_v_per_us
     - 2.46
     - 2.11
     - 2.86
   * - ota2_gain_db
     - 75.29
     - 76.00
     - 73.73
   * - ota2_ugf_hz
     - 12.7e6
     - 15.1e6
     - 11.7e6
   * - ota2_slew_v_per_us
     - 11.89
     - 7.46
     - 12.45
   * - ota1_swing_fs, ota2_swing_fs
     - 1.96, 1.98
     - 1.76, 1.79
     - 2.14, 1.97
   * - supply_rejection_db
     - 71.70
     - 60.46
     - 70.58
   * - offset_fs
     - -0.0026
     - -0.0025
     - -0.0029
   * - noise_estimate_fs_rms (from .noise)
     - 0.0017
     - 0.0014
     - 0.0020
   * - sndr_db
     - 66.80
     - 61.86
     - 64.24
   * - supply_spur_dbfs
     - -82.13
     - -82.87
     - -80.70
   * - cpu_s
     - 156.7
     - 154.3
     - 161.9

The noise referral by source changed the noise and SNDR rows. With it,
``signoff sim signoff/jolcif.toml model --corner CORNER -j 1`` (worktree of
commit aba7aa1, first integrator extracted, KLU except for the noise deck)
gave:

.. list-table:: Sampled noise by source, estimate from .noise
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - a1, beta
     - 0.316, 0.547
     - 0.314, 0.568
     - 0.319, 0.524
   * - Cs, Ci, Ctop (fF, positive half)
     - 176, 557, 245
     - 201, 640, 270
     - 154, 482, 222
   * - phase 2 output noise, sc1 / OTA (mV rms)
     - 0.050 / 0.323
     - 0.047 / 0.268
     - 0.052 / 0.379
   * - referred to the input, series / rest / phase 1 (mV rms)
     - 0.158 / 0.246 / 0.169
     - 0.150 / 0.204 / 0.132
     - 0.163 / 0.288 / 0.197
   * - noise_estimate_fs_rms
     - 0.00037
     - 0.00032
     - 0.00043
   * - sndr_db
     - 67.72
     - 61.78
     - 65.18
   * - resolution_stretch (64 dB)
     - met
     - missed
     - met
   * - cpu_s
     - 150.6
     - 178.7
     - 188.5

The old figure (sqrt(2) v_n / (a1 FS)) read 0.0017, 0.0014 and 0.0020 FS,
so the estimate is 12.5 to 13.4 dB lower in power. The SNDR moved by
+0.9, -0.1 and +0.9 dB only, so the noise does not set the modelled SNDR.
The slow_cold and fast_hot runs ran side by side. The other rows of the
table above moved by less than 0.3% in these runs, except the second OTA's
slew (12.15 V/us at typ).

Each run took about 100 s of wall time with the three decks at once on a
lightly loaded machine (98 s at typ). The second OTA's slew is the least
steady figure: a run whose deck differed only by an unconnected source read
7.33 V/us at typ. Its steps in the settle are small, so the 30 to 70% rate
depends on where the 10 ns steps fall. The swing is the rail-limited output, well above the
0.4 to 0.5 FS that the integrators reach, so the clamp does not act on the
main record. The offset from the 8 + 32 record still carries start-up drift.
Longer quiet runs read -0.0002 to -0.0005 FS. The SNDR of one record is one
sample of a spread. The ideal loop reads 63.6 to 67.8 dB over start phases,
and the model is near the edge of its slew budget, as the fault below shows.

With the present integration setting (``trtol=2``, 5 ns cap, fixture
breakpoints, the supply deck at ``trtol=1``) the clean-clone CI of 61f8b4c,
run on two cores, read sndr_db 67.98, 62.50 and 67.50 dB,
noise_estimate_fs_rms 3.75e-4, 3.16e-4 and 4.27e-4 FS and
supply_rejection_db 71.59, 59.65 and 69.95 dB at typ, slow_cold and
fast_hot, with cpu_s 219.8, 241.8 and 231.8 s. The stretch row is met at typ
and fast_hot and missed at slow_cold.

With the DAC's supply share in the model, the supply spur read at the
sidebands and the phase-1 noise referred from the charge, ``signoff sim
signoff/jolcif.toml model --corner CORNER --out build/model/CORNER`` at
commit c1fdaf7 (b209278 at slow_cold and fast_hot, which changed only the
noise check) gave:

.. list-table:: Model bench with the DAC share and the phase-1 charge referral
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - supply_dac_fs_per_v
     - 0.0285
     - 0.1054
     - 0.0097
   * - supply_rejection_db
     - 71.59
     - 59.65
     - 69.95
   * - phase 1, across Cs / charge over Cs (uV rms)
     - 169 / 225
     - 132 / 170
     - 197 / 270
   * - noise_estimate_fs_rms
     - 4.10e-4
     - 3.39e-4
     - 4.74e-4
   * - sndr_db
     - 67.49
     - 61.58
     - 66.48
   * - supply spur at 1 kHz, signal - 1 kHz, signal + 1 kHz (dBFS)
     - -93.34, -74.20, -74.96
     - -89.00, -62.38, -62.29
     - -92.19, -84.55, -87.28
   * - supply_spur_dbfs
     - -74.20
     - -62.29
     - -84.55
   * - resolution_stretch (64 dB)
     - met
     - missed
     - met
   * - supply_spur_stretch (-70 dBFS)
     - met
     - missed
     - met
   * - cpu_s
     - 250.7
     - 275.9
     - 204.7

The charge reads 2.5, 2.2 and 2.7 dB above the voltage across Cs, and the
noise estimate rises by 0.8, 0.6 and 0.9 dB against the CI of 61f8b4c. The
rejection is unchanged to two decimals, so the terms in V take nothing from
the plain tone. The sidebands match U k As / 2 for the amplitude read
(0.7047 FS at slow_cold): 7.43e-4 FS, -62.6 dBFS, against the -62.3 dBFS
read. At 1 kHz itself the spur stays below -89 dBFS, and at fast_hot the
sidebands lie near the noise in their bins. The DAC share from the 8 + 32
record is 1.32, 0.95 and 0.92 times the supply bench's ``supply_dac_gain``
over 0.9 (``doc/datasheet.rst``, known limits). In the slow_cold run the
second OTA's slew read 56.2 V/us against 7.46 V/us in the first Results
table, the spread of that figure noted above.

With trapezoidal integration and the 0.1 ns breakpoints, the clean-clone CI
of b36accc (8 cores) read sndr_db 69.27, 62.73 and 67.74 dB,
supply_spur_dbfs -74.18, -62.36 and -84.85 dBFS, noise_estimate_fs_rms
4.10e-4, 3.39e-4 and 4.74e-4 FS and supply_rejection_db 70.75, 59.41 and
69.20 dB at typ, slow_cold and fast_hot, with cpu_s 195.4, 189.5 and
207.5 s. The supply deck keeps Gear, ``trtol=1`` and its 1 ns cap, but the
fixture's new breakpoints reach it and moved its rejection by up to 0.84 dB.
The second OTA's slew read 54.8 V/us at slow_cold against 11.0 and
11.2 V/us at the other corners, the spread noted above. The planted fault
was caught at the three corners in the same CI.

Level agreement
---------------

The level bench runs the model beside its transistor run, on the same record
(half-scale DC input, 50 cycles of settling, then the mean of 400 decisions).
The mean depends on the first integrator's offset alone, so the bench takes
only that, from the quiet run of the supply deck (20 + 48 cycles), which runs
at the same time as the transistors. Every other parameter keeps its
near-ideal default. It prints ``model_mean`` and
``model_error`` = ``|mean(transistors) - mean(model)|``, which the specification
limits to 0.015 at every corner. ``signoff sim signoff/jolcif.toml level
--corner CORNER`` gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - mean (transistors)
     - offset_fs
     - model_mean
     - model_error
   * - typ
     - 0.500
     - -0.00019
     - 0.495
     - 0.005
   * - slow_cold
     - 0.500
     - -0.00050
     - 0.500
     - 0.000
   * - fast_hot
     - 0.500
     - -0.00030
     - 0.500
     - 0.000

The typ run took 10.5 minutes of wall time.

Sweeps
------

Two make targets run the model outside sign-off on the typ parameters of
``signoff sim signoff/jolcif.toml model --corner typ --out build/model/typ``,
which they run first when ``build/model/typ`` holds no parameters.

.. list-table::
   :header-rows: 1

   * - Target
     - Record
     - Output
   * - ``make model-amplitude``
     - the specification's record, -60 to 0 dBFS in 3 dB steps
     - ``build/model/amplitude.csv``
   * - ``make model-sine``
     - the sine bench's record (64 + 1024 cycles, -3 dBFS on bin 2 of 1024)
       over noise seeds 1 to 20
     - ``build/model/sine_seeds.csv`` and ``build/model/sine_bits_seed1.txt``

``make model-sine`` also reads the sine bench's raw file from
``build/plots/sine`` (made by ``signoff sim signoff/jolcif.toml sine --corner
typ --out build/plots/sine``) and prints the transistor figure beside the
model's.

Both targets were run once at typ. The figures below come from the model,
with the parameters of the typ run in the Results table.

.. list-table:: ``make model-amplitude``, SNDR of the model against input amplitude
   :header-rows: 1

   * - Input
     - SNDR
   * - -60 dBFS
     - 7.6 dB
   * - -48 dBFS
     - 20.7 dB
   * - -36 dBFS
     - 31.8 dB
   * - -24 dBFS
     - 44.9 dB
   * - -12 dBFS
     - 57.7 dB
   * - -6 dBFS
     - 63.1 dB
   * - -3 dBFS
     - 66.8 dB
   * - 0 dBFS
     - 40.3 dB

The SNDR grows by about 3 dB per 3 dB of input up to -3 dBFS, and the loop
overloads at full scale.

On the sine bench's record the model read 63.63 to 74.13 dB over noise seeds
1 to 20 (mean 67.65 dB, seed 1 66.48 dB). The transistor sine bench at typ
(``build/plots/sine``, first integrator extracted, KLU) read 67.45 dB on the
same record.

Planted fault
-------------

``tests/faults/ota1_bias_starved.patch`` labels the gates of three of the
four IB1 mirror units in ``xschem/bias.sch`` VSS, so the first OTA runs on
1 uA instead of 4 uA. It reaches the model only through the block
simulations. Run on a patched copy of the project at typ, the model bench
printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - As designed
     - With the fault
   * - ota1_gain_db
     - 79.18
     - 75.56
   * - ota1_ugf_hz
     - 7.41e6
     - 2.27e6
   * - ota1_slew_v_per_us
     - 2.46
     - 1.70
   * - ota2_ugf_hz
     - 12.7e6
     - 12.7e6
   * - supply_rejection_db
     - 71.70
     - 47.50
   * - sndr_db
     - 66.80
     - 43.47

The first OTA's figures move and the second's do not, and resolution fails.
With the noise referral by source (commit aba7aa1 on a patched copy, model
bench at typ) the fault read 43.39 dB, ota1_ugf_hz 2.27e6 and
noise_estimate_fs_rms 0.00035, and resolution failed.
With only two units off (2 uA) the model still read 59.28 dB at typ and
60.08 dB at slow_cold, so that slip would not be caught.

With the DAC share and the phase-1 charge referral, the fault was applied to
a copy of the tree at commit c1fdaf7 (``patch -p1`` and ``make netlist`` in
``/tmp``) and ``signoff sim signoff/jolcif.toml model --corner CORNER`` ran
there at each corner. Resolution fails at all three.

.. list-table:: Planted fault at commit c1fdaf7
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - ota1_ugf_hz
     - 2.27e6
     - 2.59e6
     - 2.08e6
   * - ota1_slew_v_per_us
     - 1.69
     - 1.59
     - 1.89
   * - supply_rejection_db
     - 47.26
     - 18.50
     - 49.33
   * - supply_dac_fs_per_v
     - 0.244
     - 1.370
     - 0.119
   * - noise_estimate_fs_rms
     - 3.85e-4
     - 3.16e-4
     - 4.47e-4
   * - sndr_db
     - 43.20
     - 45.95
     - 44.64
   * - supply_spur_dbfs
     - -53.62
     - -37.90
     - -60.51
   * - cpu_s
     - 184.3
     - 161.8
     - 180.1

The share that follows V grows 8.6, 13.0 and 12.2 times with the starved
OTA, which slows the DAC charge's settling in phase 2. The main record
carries no supply tone, so that share does not enter ``sndr_db``.
