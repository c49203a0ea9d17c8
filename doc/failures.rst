Design failures
===============

Each failure met while the design was built is kept here with its cause and
its fix. The figures come from ``signoff sim signoff/jolcif.toml BENCH`` at
the corner named (typ unless stated) or from scratch copies of the same decks.
They come from the schematic netlists unless an entry says that the first
integrator was extracted, and none comes from a model.

First OTA waveform peak from DAC feedthrough
--------------------------------------------

The swing bench at typ (-3 dBFS, 4.4 kHz) gave a settled first-OTA peak of
0.41 FS but a waveform peak of 1.16 FS. At p2d the Cs1 bottom plate stepped by
up to 0.77 V per side within nanoseconds, and the capacitive divider of Cs1,
Ci1 and the small output load threw the output the wrong way before the OTA,
limited to about 2 uA of output current, could slew back.

A load of five 5x5 um MIM units on each output (the divider then passes a
quarter of the step) brought the waveform peak to 0.73 FS. A shared DAC
resistor between the reference switches and the Cs1 bottom plate then spreads
the charge so that the OTA can track it. With 186 kohm (four res_high_po
segments, about 30 ns with Cs1) the waveform peak fell to 0.45 FS with the
settled peak at 0.41 FS. The resistor is shared by both references so that the
slower edge stays linear. It was later cut to 93 kohm (see the supply
rejection with mismatch below), which leaves the waveform peak at 0.49 FS at
typ.

SNDR read low from the mean of a short record
---------------------------------------------

The first sine run at typ read 46.9 dB, all of its noise in bin 0. The 1024
bits summed to 2, so their plain mean was 2/1024, and subtracting it before
the Hann window left a windowed step whose energy fell in bin 0, 47 dB below
the signal. The ideal loop shows the same 46.9 dB whenever its record does not
sum to zero. The SNDR now removes the windowed mean, which leaves bin 0 empty,
and the same run reads 71.0 dB. Test meas-2.3b keeps the case.

Supply rejection floor from the nominal integrator gain
-------------------------------------------------------

The supply bench rebuilt the integrator input with the nominal a1 of 0.3. The
transistor integrator has an a1 about 2% lower, so u[n] kept 2% of the
bitstream, and with mismatch the first-order loop's idle tones fell near
16 kHz. A run with no supply tone at all read 45.7 dB in the worst of four
mismatch samples. The bench now fits a1 together with the tone (steps
regressed on V[n], a DC term and the 16 kHz sine and cosine), and the same
quiet run reads 55.3 dB or better. Test meas-5.2 keeps the case.

Supply rejection with mismatch
------------------------------

With the fitted measurement, four of eight mismatch samples at typ read
between 45.0 and 50 dB against the 50 dB row. Runs with one block at a time on
a quiet supply (four samples each) showed the path. The OTA, the CMFB, the
bias tree and the sc1 switch bodies on a quiet supply left the worst sample
between 48 and 50 dB. The clock generator on a quiet supply gave 54.0 dB or
better, and of its phases the p1 drive of the top-plate switches in sc1
mattered most (47.0 dB worst with only that drive on the noisy supply). The
runs then showed that the figure follows how completely the DAC charge moves
within p2:

- Cs1, Ci1 and the output load in 7x7 um units with the OTA current kept
  (slower first integrator): 38.3 dB worst of eight.
- The first OTA at twice its current (IBIAS raised to 4 uA in a scratch
  bench only): 49.1 dB worst of eight.
- The DAC resistor raised to 279 kohm (45 ns with Cs1): 36.4 dB worst of
  eight.
- The DAC resistor cut to 93 kohm (15 ns with Cs1): 52.6 dB worst of eight,
  which meets the row.

The charge still on Cs1 when p2 opens is a gain error that the supply and the
mismatch of the DAC switches modulate, so the DAC resistor is now 93 kohm (two
segments) and the first OTA current is unchanged.

Comparator flipped at p2d in the slow_cold swing run
----------------------------------------------------

With the 93 kohm DAC resistor the swing run at slow_cold read a settled peak
of 0.563 FS. One cycle near cycle 307 had no DAC step, because the latched
comparator and the SR latch changed state as p2d rose, 21 ns after a clean
decision with 98 mV at its input. The run used ngspice's trapezoidal
integration, which stepped across the p2d edge in 1 ns, and the latch landed
in its other state. The same deck with Gear integration keeps the decision, so
the flip is numerical, not a hazard of the circuit. Every bench now runs with
method=gear, which the configuration sets for all simulations.

Second OTA gain read low after the change to Gear
-------------------------------------------------

With method=gear the loop2 bench read 57.8 dB of OTA gain at typ, against
74.6 dB before. The bench held each summing node at its own settled voltage,
and with the OTA open at DC a few microvolts between them (the second
integrator had not finished integrating a small I1) pushed its outputs toward
a rail in the AC operating point. Both summing nodes of each integrator are
now held at their mean, and loop2 reads 75.3 dB at typ.

Waveform peak against supply rejection
--------------------------------------

With the swing row judging the waveform peak, the first integrator at 2 uA
read 0.541 FS at typ, 0.505 FS at slow_cold and 0.539 FS at fast_hot. The DAC
resistor that bounds the feedthrough also decides how much DAC charge is left
on Cs1 when p2 opens, and that charge made the supply rejection with mismatch
fail. The recorded attempts, each with the five-unit output load in place:

- 186 kohm DAC resistor: waveform peak 0.45 FS at typ, but supply rejection
  45.7 dB in the worst of eight mismatch samples (Gear integration).
- 279 kohm: settled swing 0.36 FS and waveform 0.39 FS at typ, supply
  rejection 36.4 dB worst of eight (trapezoidal integration).
- 93 kohm: supply rejection 53.9 dB worst of eight, waveform peak 0.505 to
  0.541 FS over the three corners.

The loop1 unity-gain frequency was only 10 to 14 MHz against a 15 ns DAC
edge, so the OTA could not follow the step. The bias tree now gives the first
OTA 4 uA in four mirror units (it had two), the 93 kohm resistor stays.

Scratch runs of the supply bench on the schematic at 4 uA (worst mismatch
sample, 51.3 dB with every block on the tone) traced the tone to the p2
drive of the summing-node switches: the clock generator on a quiet supply
gave 70.8 dB, and the p2 and p2b drive of sc1 alone from a quiet generator
gave 64.0 dB. When p2 falls, the Cs1 bottom plate still hangs on the DAC
resistor, so the switch charge splits by the supply-moved edge and the
switch mismatch. Three 5x5 um MIM units from each Cs1 bottom plate to VSS
raised that sample to 69.4 dB. This is not yet applied, because it changes
the drawn sc1 array, so supply_mismatch stays open.

Latch moved at the StrongARM reset
----------------------------------

With a 10 ns time-step cap and ngspice's default truncation-error control, V
and DOUT changed about 6 ns after the rising edge of CLK, when the StrongARM
resets, in 271 of 350 cycles of the swing record at typ. Steps of up to 10 ns
crossed the reset edge, which no breakpoint marks, and the SR latch landed in
its other state for a moment. Cutting the cap to 1 ns or tightening the
truncation-error control removes every such change. The benches first ran
with ``trtol=1``. They now run with trapezoidal integration, ``trtol=2``, a
5 ns cap and breakpoints over the 26 ns after each CLK edge, which keep the
steps short across the reset at less CPU (doc/accuracy.rst, The forced-step
judge). The latch bench
counts any change of V outside its decision window at every corner.

First OTA gain lost to coupling onto CMC in the first drawing
-------------------------------------------------------------

The first extraction of the drawn first integrator read 54.4 dB of loop1
gain at typ against 79 dB on the schematic. Long parallel metal1 tracks
coupled 17 fF from CMREF and up to 9 fF from the CMFB refresh nodes onto CMC,
so the output common mode settled 49 mV high. The loop bench holds CMC at its
settled value, and the OTA was then measured with its outputs at 1.32 V and
its PMOS cascodes in triode. The trunks of the high-impedance nets now run
beside the device rows at a wider pitch, CMC sees 5 fF from CMREF, and the
extracted gain is 79.0 dB at typ (``signoff run signoff/int1.toml``).

Supply tone through a switching track beside a Cs1 bottom plate
----------------------------------------------------------------

With the first integrator extracted, supply_mismatch read 38.9 dB in its
worst sample at typ, against 51.2 dB on the schematic. Three MIM units from
each Cs1 bottom plate to VSS, which had lifted the worst schematic sample to
69.4 dB, did not help the drawn cell. Its samples read 38.8 to 60.3 dB, and
61.8 dB without mismatch (``signoff sim signoff/jolcif.toml supply --corner
typ --samples 8``, int1 extracted). The extraction showed 13.0 fF from DACHB,
the gate drive of the DAC switches that swings to VDD at p2d, onto the BPN
bottom plate, and under 0.6 fF onto BPP. The two nets had neighbouring
metal1 tracks across the first channel, because the tracks of a channel were
placed in the order of their first terminal.

The layout script now places the switching nets and VDD together in each
channel and among the trunks, with a gap of three track pitches to every
other net, and the quiet nets (VSS, VCM, the references and the bias lines)
next to the gap. DACHB now couples 0.77 fF onto BPN, and every other
switching net 0.3 fF or less onto any summing node, top plate or bottom
plate. The bottom-plate units stay, as on the schematic. A run of the drawn
cell without them (gap in place, old supply bench) read 74.8 dB without
mismatch and about 41.8 dB in samples 1 to 3, but those samples carry the
loop tone of the next entry, and that run was not repeated with the bench
as it is now.

Supply figure counted the loop's own tone
-----------------------------------------

After that change, four of the mismatch samples still read 41.0 to 42.5 dB
and the other four above 61 dB, with the old supply bench. In sample 4 the
first-order loop of the bench ran with an offset of 0.0042 FS, and its own
idle tone fell near 16 kHz. A rerun of that sample with a quiet supply and
the input at common mode gave 4.8e-4 FS at 16 kHz, against 5.0e-4 FS with
the supply tone, so almost all of the figure was there without any tone on
the supply. The bench now runs the same loop a second time with a quiet
supply and takes the 16 kHz part that the supply adds (the difference of the
fitted sine and cosine parts), so content that both runs share cancels.
With a quiet run added to each of the two records (scratch copies of the
signoff-written decks), sample 4 reads 59.4 dB and sample 1 reads 72.8 dB.

In the full run of the bench as it is now (``signoff sim
signoff/jolcif.toml supply --corner typ --samples 8``, int1 extracted), the
nominal circuit reads 71.3 dB and samples 1 to 3 read 71.2 to 72.8 dB, but
samples 4 to 7 read 59.4, 56.4, 66.3 and 46.5 dB. Each of those four carries
about 0.4 mV of its own tone at 16 kHz in the quiet run, against 0.02 to
0.03 mV in samples 1 to 3. The supply tone shifts the slips of that idle
pattern, so the tone run and the quiet run no longer share it, and what the
subtraction leaves is no longer the supply's share alone. Extra regressors
for the previous bit and for the integrator state removed less than half of
the idle content in sample 4. supply_mismatch stayed open with these
figures until the supply bench got a 1 ns step cap (below).

Second integrator railed in the loop2 bench at ff, 1.62 V and 85 C
-------------------------------------------------------------------

At the corner crossing of fast transistors, 85 C and 1.62 V (``make
crossings``, int1 extracted, int2 schematic), loop2 read 7.6 dB for the
second OTA. The loop benches settled 20 cycles with the modulator loop open
(V held high against a full-scale input) before the AC run. At that crossing
the starting operating point put both integrators near their rails, the
first integrator settled 0.14 V apart, and the second integrated that
difference until its outputs sat at 0.04 and 1.60 V. The OTA was then
measured with its output stage in triode. A start with the outputs tied to
the common mode through 10 Mohm read 22.9 dB in a ``signoff sim`` run: the
second integrator still integrated the first one's difference open-loop.

Cause: an open second integrator has no defined state; wherever the first
integrator settles, the second ramps towards a rail. Fix: the settle now
runs in the modulator's own loop (benches/loopsettle.ngs, shared by the
three loop benches): V and VB follow the comparator through 1 ohm, the input
sits at common mode and the clock starts in phase 1. The AC analyses then
hold V and VB at the last decision and CLK low. With the fix (``signoff sim
crossings/jolcif.toml loop1 loop2 --corner
slow_cold_low_rc,fast_hot_low_vdd,fast_hot_high_rc``) loop2 reads 72.85 dB
and 76.7 deg at this crossing (doc/crossings.rst).

Supply samples that read low at the 10 ns time-step cap
--------------------------------------------------------

The low mismatch samples of the supply bench do not hold at a smaller time
step. Scratch copies of the signoff-written decks of samples 7 and 1 (int1
extracted, typ), with the cap cut from 10 ns to 1 ns in all three runs,
read 72.21 and 72.19 dB against 46.45 and 72.75 dB at 10 ns. The quiet-run
tone of sample 7 fell from 0.40 mV to 0.029 mV. The idle tone of the loop
near 16 kHz in samples 4 to 7 is therefore mostly integration error of Gear
with trtol=1 at a 10 ns cap, which doc/accuracy.rst chose on the schematic
before the drawing. The same check on the swing bench at typ agreed within
0.0003 FS in waveform_peak_fs and exactly in fit_gain, while i2_peak_fs,
which no row judges, read 0.398 FS at 1 ns against 0.473 FS at 10 ns.

Fix: the supply bench caps its time step at 1 ns (benches/supply.sp), and
the other benches keep 10 ns. The eight samples then read 72.19, 71.96,
71.36, 69.77, 68.49, 65.76, 72.21 and 71.11 dB (``signoff sim
signoff/jolcif.toml supply --corner typ --samples 8``), and copies of the
decks of samples 5, 6, 7 and 1 at a 0.3 ns cap read 66.37, 65.92, 72.08
and 71.92 dB (doc/accuracy.rst).


Planted second-OTA fault left unjudged at slow_cold
---------------------------------------------------

With the closed-loop settle, loop2 on a copy with the cascode-bias fault
(tests/faults/ota2_cascode_bias.patch) read 1.9 dB at slow_cold, and its
loop gain never reached 0 dB. The unity-gain measure then failed, and
signoff took no figure from that run, so ota2_gain was not measured there
instead of missed. Cause: the loop benches measured the phase margin
unconditionally. Fix: benches/loopgain.ngs prints the DC gain first and the
phase margin only when the loop gain crosses 0 dB between 1 Hz and 1 GHz;
otherwise it prints a note, and the phase-margin row stays unmeasured. The
same copy then read ota2_gain 1.9 dB at slow_cold and 35.1 dB at typ, both
missed (``signoff sim signoff/jolcif.toml loop2 --corner slow_cold,typ``,
int2 from its schematic).

Model supply record that reads high at fast_hot
-----------------------------------------------

The model bench takes the first integrator's supply coupling from a short
record of the supply bench's loop, 8 + 32 cycles with a 125 kHz supply tone,
because the bench's own 3 runs of 20 + 250 cycles at a 1 ns step cap do not
fit the model bench's time. At typ and slow_cold it agrees with the supply
bench within 0.15 and 0.85 dB, but at fast_hot it reads 70.58 dB against
67.12 dB (``signoff sim signoff/jolcif.toml model --corner fast_hot``, int1
extracted). The coupling there falls by about 2 dB between 15.6 and 125 kHz,
and the differential gain is 0.92 at 125 kHz, so any record with a fast tone
reads high. A record of one whole period at 15.625 kHz (8 + 128 cycles)
agrees at typ and fast_hot, but at slow_cold the tone and quiet runs skip a
decision at different cycles and it reads 54.35 dB. No fix is in place: the
model keeps the 8 + 32 record, which overstates the rejection at fast_hot by
3.5 dB, and the records tried are listed in ``doc/model.rst``.

Latch bench stalled with the KLU solver
---------------------------------------

With KLU in the configuration's options, the clean-clone CI of commit 43c8c4d
stopped the latch bench at slow_cold after its time-out (ngspice had not
finished), and at typ the bench counted one wrong decision, which the default
solver's runs never showed. Every other bench finished with KLU and gave the
figures of the default solver within the spread in ``doc/accuracy.rst``.
The latch deck now selects ngspice's default sparse solver with
``.option sparse`` after the header, and its script fails unless the run's
log reads "Using SPARSE 1.3". ``signoff sim signoff/jolcif.toml latch
--corner slow_cold`` and ``--corner typ`` then read 0 changes and 0 wrong
decisions, with margins of 19.23 and 10.46 ns, as before KLU.

Bench time-outs on a slower machine
-----------------------------------

A clean-clone CI of f9d6898 on another machine of the same kind stopped its
swing runs at their 40-minute limit and its level runs at their 45-minute
limit, with no raw file written. The ``cpu`` bench of that commit read
4.41 s of CPU per cycle there alone and about 7 s with eight simulations
sharing the machine, against 1.55 s alone on the machine where this note was
written (``signoff sim signoff/jolcif.toml cpu --corner typ``, 2026-12-24).
The benches' minutes had been set from runs on a machine of about 2 s a
cycle. Machines of this kind differ by up to a factor of 2.85 in CPU per
cycle, and a machine may have only two cores.

Each bench's minutes now hold on the slowest machine with eight simulations
sharing it, from the CPU that its log reports here times 4.5. The ``cpu``
bench left the CI configuration for ``records/jolcif.toml`` because no row
reads it.

Supply bench that read the loop's own pattern
---------------------------------------------

The supply bench took the supply's share as the difference of the 16 kHz
parts of a closed-loop run with the supply tone and one without it. That
cancels the loop's own 16 kHz content only while both runs make the same
decisions. At slow_cold they parted after cycles 108 and 112, and 128-cycle
windows of the same record read 42.4 to 67.1 dB, so the 59.21 dB it gave
there was one draw of that spread. The bench now forces the closed loop's
decisions on the DAC in the quiet, supply-tone and differential-tone runs,
so that their differences hold the tones alone (``doc/accuracy.rst``, The
supply bench record). It read 52.55 dB at slow_cold on its 20 + 24
record, whose record check was not met there (see Supply record read as
settling).

Wrong latch decisions with coarse breakpoints
---------------------------------------------

With the default truncation-error control, a 3.333 ns cap and fixture
breakpoints only every 2 ns from 2 to 26 ns after each CLK edge, the swing
record kept V inside its window at all three corners, but the latch bench
(``signoff sim signoff/jolcif.toml latch``, schematic) counted 4 wrong
decisions at typ and 10 at slow_cold, against none with ``trtol=1`` and the
10 ns cap run beside it. The StrongARM decides within 2 ns of the falling
edge of CLK, before the first breakpoint, and steps there were long enough to
lose a 1 mV input. Breakpoints every 0.25 ns up to 2 ns after each edge
brought the count back to 0 at both corners, but fast_hot, where the
StrongARM decides within 0.9 ns, then counted 16 wrong decisions against
none before. Breakpoints every 0.1 ns up to 2 ns read 0 on a copy of the
fast_hot deck, as did ``trtol=2``. The benches now run with ``trtol=2`` and
the 2 ns breakpoints, which read 0 wrong decisions at all three corners
(``doc/accuracy.rst``, The latch bench).

Supply record read as settling
------------------------------

The supply bench's record check at slow_cold was put down to a node that
was still settling from the tone's start. A run that started its 96-cycle
record at cycle 60 instead of 12 moved by only 0.5 dB (60.53 against
60.00 dB), while 24-cycle windows of that settled record read 41.4 to
62.2 dB. The cause is the record's length, not settling. The supply's DAC
part is about sixty times its plain part at slow_cold, a repeat of V passes
an error of about 0.8 mV from one to the other, and a window of a fifth of
the tone's period reads a different figure wherever it falls
(``doc/accuracy.rst``, Windows of a settled record at slow_cold). The bench
now fits one whole period of the tone (40 + 125 cycles) with a constant and
V's transition, and its 125- and 250-cycle records agree within 0.5 dB at
slow_cold (``doc/accuracy.rst``, The supply bench record).

Forced runs that the loop would not take
----------------------------------------

The supply bench's forced runs were meant to follow a path that the loop
itself would take, with their own comparator deciding as V was driven at
every decision. At slow_cold the loop holds I1 within a fraction of a
millivolt of the comparator's threshold every other cycle, and the forced
run's tones move I1 by several millivolts, open loop. With the 5 mV
differential tone the tone run's comparator left the drive at 37 of 310
decisions, and even the forced quiet run, 0.07 mV from the closed loop, left
it at the repeat of V. The check now lets a decision leave the drive only
where the closed loop's own comparator decided the same way on the same
input, lists each one, and fails on any other. The differential tone was
halved to 2.5 mV, which leaves 13 such decisions at slow_cold.

Differential tone too large to share a run
------------------------------------------

With the supply and differential tones in one forced run, doubling the
5 mV differential tone moved the slow_cold figure by 0.18 dB over the
bench's record, against the 0.1 dB that sharing the run allows. The tone is
now 2.5 mV, and doubling it moves the figure by 0.05 dB.

Forced run's first cycle
------------------------

The forced run's I1 reads about 1 mV from the closed loop's at the end of
the first cycle from the operating point (1.01 mV at slow_cold, 0.97 mV at
typ, 1.17 mV with a three times smaller step), and within 0.4 mV from the
second cycle on. The first cycle started the bench's departure check above
its 1 mV bound, so the check now judges cycles 2 to 20 and prints the first
cycle apart.

Noise check stopped after its decks
-----------------------------------

The first run of ``make model-noise-check`` with the phase-1 sources (commit
c1fdaf7, typ) ran all six decks and then stopped with a Tcl error before it
printed a figure. The plate samples were stored in an array named ``level``,
a name that the clock check above them had already used for a plain
variable. The array was renamed (commit b209278), and the check then ran in
full and read the figures in ``doc/model.rst`` (Referral check).

Gear's settling error on the first integrator
---------------------------------------------

With Gear, ``trtol=2``, the 2 ns breakpoints and a 5 ns cap, the swing
record's first-integrator steps, with one closed loop's decisions forced on
the setting and on a reference with a 1.111 ns cap, differed by 0.265, 0.360
and 0.218 mV rms (input-referred) at typ, slow_cold and fast_hot, 1.7 to 3.8
times a third of the sampled noise. The error sat at the changes of V, where
the first integrator slews in phase 2 and is still settling when the cycle
ends. Trapezoidal integration at the same cap read 0.04 to 0.06 mV, and with
breakpoints every 0.1 ns up to 2 ns after each CLK edge it also kept every
decision of the latch bench at slow_cold, where it had flipped 15 without
them. The benches now run that setting (``doc/accuracy.rst``, The
forced-step judge).

Forced drive refused a runt at fast_hot
---------------------------------------

The first forced-step decks at fast_hot stopped in
``characterise::driver_pwl``, which refuses two crossings of VDD/2 within
2 ns. V and VB leave the operating point at about 0.92 V, just under VDD/2
(0.99 V), and VB rose across it and fell back within 0.18 ns at the first
decision. ``benches/forced_steps.tcl`` now holds such a pulse at its level
before it builds the drivers. The pulse falls in the first cycle, which the
judge does not count.
