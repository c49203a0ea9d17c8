Integration accuracy
====================

Every bench runs with trapezoidal integration, ``trtol=2`` and a 5 ns
time-step cap (``[spice] options`` in ``signoff/jolcif.toml`` and
``signoff/int1.toml``, and the ``tran`` line of each deck). The supply bench
is the exception: its decks set Gear integration with ``trtol=2``, cap the
step at 1.667 ns and take their breakpoints from their own include (see The
supply bench record), and the model bench's supply record keeps Gear with
``trtol=1`` and a 1 ns cap.
Edges made inside the circuit, such as the StrongARM's decision and reset and
the DAC gate, are not breakpoints, so the bench fixture
(``benches/fixture.inc``) adds its own from ``benches/breakpoints.inc``: every
0.1 ns up to 2 ns and every 2 ns from 2 to 26 ns after each edge of CLK, and
the same after the first falling edge. With ngspice's default
truncation-error control (``trtol=7``) and no breakpoints a 10 ns cap let
steps cross the reset, and the latch then moved V and DOUT about 6 ns after
the rising edge of CLK, outside the decision window. Until the breakpoints
were added the benches ran Gear with ``trtol=1`` and a 10 ns cap, then the
default control with the 0.1 ns breakpoints and a 3.333 ns cap, and then Gear
with ``trtol=2`` and the 2 ns breakpoints alone. The sections below
record every choice, the oldest first, and the section The forced-step judge
gives the judge that chose the present one.

Settings tried
--------------

Each setting below was judged against the rows that it protects. The
modulator's settings are judged by the forced-step judge (The forced-step
judge), whose budget is a third of the first integrator's sampled noise,
0.11, 0.09 and 0.13 mV rms at typ, slow_cold and fast_hot, and by the latch
bench, which must make no wrong decision at the three corners. The rms
figures are those of that section, in the order typ, slow_cold, fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Setting
     - Outcome
     - Why
   * - Gear, ``trtol=1``, 10 ns cap, no breakpoints
     - dropped
     - The benches' first setting. Its forced steps read 1.13, 1.34 and
       0.97 mV rms, about ten times the budget, because a 10 ns step leaves
       the first integrator's settling unresolved.
   * - default control, 10 ns cap, no breakpoints
     - dropped
     - Steps crossed the StrongARM reset and moved V outside its window in
       271 of 350 swing cycles.
   * - default control, 1 ns or 2 ns breakpoints, 10 ns cap
     - dropped
     - 1.18 and 1.20 mV rms at typ.
   * - default control, 2 ns breakpoints, 3.333 ns cap
     - dropped
     - 4 and 10 wrong latch decisions at typ and slow_cold, and 0.19 mV rms
       at typ.
   * - default control, 0.25 ns breakpoints up to 2 ns, 3.333 ns cap
     - dropped
     - 16 wrong latch decisions at fast_hot, and 0.13 mV rms at typ.
   * - default control, 0.1 ns breakpoints up to 2 ns, 3.333 ns cap
     - dropped
     - The cheapest setting with no wrong latch decision (0.83 of the
       former CPU in a cpu pair), but 0.13, 0.24 and 0.10 mV rms, over the
       budget at typ and slow_cold.
   * - Gear, ``trtol=2``, 2 ns breakpoints, 5 ns cap
     - dropped
     - Adopted at a2ee9e0 because it kept every decision of a closed-loop
       reference. Judged on forced steps it reads 0.27, 0.36 and 0.22 mV
       rms, 2.4 to 3.8 times the budget: Gear's error sits at each change
       of V while I1 is still settling.
   * - the same with ``reltol=2e-3``
     - dropped
     - 15 and 10 wrong latch decisions at slow_cold and fast_hot, and
       0.28 mV rms at typ.
   * - Gear, ``trtol=1``, 2 ns breakpoints, 3.333 ns cap
     - dropped
     - 0.105, 0.135 and 0.086 mV rms, over the budget at slow_cold, at
       1.2 times the CPU of the previous setting.
   * - trapezoidal, ``trtol=2``, 2 ns breakpoints, 5 ns cap
     - dropped
     - 0.055, 0.049 and 0.038 mV rms, but 15 wrong latch decisions at
       slow_cold, where steps across the StrongARM's regeneration lose a
       1 mV input.
   * - device bypass on the 0.1 ns setting
     - dropped
     - The first integrator drifted by up to 3.26 mV from the reference.
   * - trapezoidal, ``trtol=2``, 0.1 ns breakpoints up to 2 ns and 2 ns
       ones to 26 ns, 5 ns cap
     - adopted
     - 0.047, 0.043 and 0.040 mV rms and no wrong latch decision at the
       three corners, at 0.87, 0.88 and 0.82 of the previous setting's CPU
       in the swing runs and 0.90 in a cpu pair.
   * - KLU sparse solver
     - adopted
     - The same decisions as ngspice's default solver at 0.71 to 0.85 of
       its CPU. The ``.noise`` deck and the latch deck keep the default
       solver, because KLU stops ``.noise`` and stalled the latch deck at
       slow_cold.
   * - supply bench: Gear, ``trtol=1``, 1 ns cap, 20 + 24 cycles
     - dropped
     - A record of a fifth of the tone's period read 41 to 62 dB over
       windows of one settled slow_cold run.
   * - supply bench: Gear, ``trtol=2``, 1.667 ns cap, 40 + 125 cycles
     - adopted
     - Its supply gain stays within 0.075 to 0.32 of the 1.8e-4 budget of
       a ``trtol=1``, 0.556 ns run with the same decisions forced, at the
       three corners and the two lowest samples (The supply bench record).

How the setting was chosen
--------------------------

The runs below use copies of the deck that ``signoff sim signoff/jolcif.toml
swing --corner typ`` wrote on the schematic of the modulator as it stood
before the first-integrator repair (first OTA at 2 uA, int1 not yet drawn),
with V saved as well. Only the options line and the cap of the ``tran`` line
were changed. A change of V counts as outside the decision window when it
falls more than 40 ns after the falling edge of CLK, where p2d has risen. The
six swing runs ran together on the 8-core machine. The CPU time per clock
cycle is ngspice's total analysis time over the 350 cycles.

.. list-table:: Swing record at typ, 350 cycles
   :header-rows: 1

   * - Options
     - Cap
     - CPU per cycle
     - V changes outside the window
     - Waveform peak
     - Settled peak
   * - gear
     - 10 ns
     - 1.00 s
     - 271
     - 0.498 FS
     - 0.379 FS
   * - gear trtol=1
     - 10 ns
     - 1.67 s
     - 0
     - 0.507 FS
     - 0.388 FS
   * - gear reltol=1e-4
     - 10 ns
     - 1.91 s
     - 0
     - 0.520 FS
     - 0.394 FS
   * - gear trtol=1
     - 1 ns
     - 2.19 s
     - 0
     - 0.525 FS
     - 0.414 FS
   * - gear reltol=1e-4
     - 1 ns
     - 2.44 s
     - 0
     - 0.519 FS
     - 0.415 FS

The loop is chaotic, so runs that differ by a few microvolts at one
decision part ways there and then sample other cycles of the same signal.
The ``trtol=1`` runs with 10 ns and 1 ns caps give the same bitstream for the
first 89 cycles. Over those cycles their settled first-integrator samples
agree within 0.0016 FS, and their waveform peaks (the DAC dip included) are
0.4783 and 0.4791 FS. After the runs part, their whole-record figures differ
by about 0.02 FS, which is the spread that the choice of cycles gives and not
integration error. The swing limit must therefore be met with more margin
than that spread.

The supply bench at typ with ``trtol=1`` reads 86.1 dB with a 10 ns cap and
82.0 dB with a 1 ns cap. Both are supply gains below 1e-4, where a few
microvolts decide the figure, and far above the 50 dB row.

The worst mismatch sample of the supply bench (sample 3 of 8, seed as
signoff sets it) reads 56.8 dB with the 10 ns cap and 59.5 dB with the 1 ns
cap.

The sine record (1088 cycles, a copy of the sine deck on the same circuit)
kept every change of V inside its window with both caps. It reads 72.2 dB of
SNDR with the 10 ns cap (1.56 s of CPU per cycle) and 68.7 dB with the 1 ns
cap (2.10 s per cycle), with the same signal amplitude of 0.708 FS. The two
bitstreams part early, and the 3.5 dB between them is the spread of a
1024-point spectrum over trajectories of this loop, against a row of 56 dB.

Cheaper settings
----------------

In a shorter record of 80 cycles (same deck, four runs together)
``trtol=2`` and ``trtol=3`` also kept V inside its window, at 0.85 and 0.80
times the CPU of ``trtol=1``, and ``trtol=2`` did so over the whole 350-cycle
swing record as well. Neither was compared against a run with a ten times
smaller cap on the supply and sine benches, so the project kept ``trtol=1``,
the cheapest setting checked on all of them, until the breakpoints of the
last section.

The supply bench record
-----------------------

The supply bench (``benches/supply.tcl``) runs the extracted first
integrator with its clock generator, bias and comparator in a first-order
loop. A closed-loop run with a quiet supply gives the decisions. A second
run drives V and VB with those decisions through 2 kohm from PWL sources
with 1 ns edges, placed where V and VB crossed VDD/2 in the closed loop and
high at the run's own supply, and the comparator decides on I1 beside them
into its own outputs. From cycle 20 on, this run carries the 50 mV 16 kHz
supply tone and a 2.5 mV 32 kHz differential tone, with the input at common
mode. The closed loop is the quiet reference, so the differences of the two
runs' I1 steps hold the two tones and what the supply does to the DAC. The
PWL corners fall on the ends of phase 2, where I1 is read.

The record is 40 + 125 cycles, so the fit spans one period of the supply
tone and two of the differential tone. Both decks run with ``method=gear
trtol=2 klu`` and a 1.667 ns step cap, and include
``benches/supply_breakpoints.inc`` in place of the fixture's
``benches/breakpoints.inc``. The include holds the same breakpoints as the
fixture had when these checks ran, so a later change of the modulator's
breakpoints leaves this bench alone until its checks are run again.

The steps of the difference are fitted by least squares with a constant, V,
and at each tone's frequency sine and cosine, the same two times V, and the
same two times q = (V[n] + V[n-1]) / 2. The V terms take the DAC charge that
the supply moves with V's state (``supply_dac_gain``, about 0.026 at typ and
0.099 at slow_cold). The q terms take its departure where V repeats, because
that part follows V's transition, and q spans the transition together with
V. q is zero where V alternates, so a record without a repeat of V drops
those terms, and a record with one repeat keeps one of them, which takes
that step out of the fit. The supply gain is the amplitude of the 16 kHz
sine and cosine over a1 and the tone, the differential gain the same at
32 kHz, and the figure is their ratio. a1 is fitted on the closed loop's
steps and cancels from the ratio.

The bench prints the condition number of the fit without the q terms
(``fit_condition``, 1.41 to 1.44 over whole periods against 36 for the
former 24-cycle fit) and the standard error of the supply gain from the
fit's residual (``supply_gain_error``). It fails when that error exceeds
1.8e-4 of the differential gain, which would move a figure at the 50 dB row
by 0.5 dB. The same budget states every check below.

Checks
~~~~~~

The checks ran on the header and netlist that ``signoff sim
signoff/jolcif.toml supply --corner CORNER`` wrote (int1 extracted), as
``tclsh benches/supply.tcl SETTLE COUNT CAP OPTIONS`` with the ``SIGNOFF_*``
variables of that run, in the order below. The first runs, of 60 + 250
cycles at slow_cold and typ with a 5 mV differential tone, used the decks of
4f619cd. The runs with the 2.5 mV tone used the decks of 5d74c0b, which
differ from them in the tone alone: 40 + 250 cycles for the record check
(``-loop 0`` on the same closed loop at slow_cold and typ), and 40 + 125
cycles with ``-checks "quiet reference"`` for the step and the quiet
reference. Samples 4 and 7, the two lowest of ``signoff sim
signoff/jolcif.toml supply --corner typ --samples 8 -j 2`` at 5d74c0b, ran
on that run's headers. Every record was fitted with the fit of 5d74c0b. The
budget is 1.8e-4 of the differential gain, 1.75e-4 at slow_cold, 1.70e-4 at
typ and in the samples, and 1.66e-4 at fast_hot. A check stated at the
budget gives the error in supply gain as a fraction of it.

.. list-table:: Supply bench checks, 2.5 mV differential tone
   :header-rows: 1

   * - Check
     - Limit
     - slow_cold
     - typ
     - fast_hot
     - typ, sample 4
     - typ, sample 7
   * - standard error of the supply gain
     - the budget
     - 0.72
     - 0.10
     - 0.035
     - 0.14
     - 0.16
   * - fit condition number
     -
     - 1.44
     - 1.44
     - 1.44
     - 1.44
     - 1.44
   * - decisions that left the drive, of 290
     - each as the closed loop decided on the same input
     - 16
     - 0
     - 0
     - 6
     - 1
   * - departure in cycles 2 to 20
     - 1 mV
     - 0.204 mV
     - 0.373 mV
     - 0.638 mV
     - 0.214 mV
     - 0.178 mV
   * - departure growth
     - 20 uV a cycle
     - 5.0 uV
     - -2.7 uV
     - -8.5 uV
     - -2.4 uV
     - -2.3 uV
   * - record, 125 against 250 cycles from cycle 40
     - 0.5 dB
     - 0.31 dB
     - 0.52 dB
     - 0.70 dB
     - 0.65 dB
     - 0.45 dB
   * - the same at the budget
     - the budget
     - 0.30
     - 0.10
     - 0.23
     - 0.14
     - 0.09
   * - step, ``trtol=1`` and 0.556 ns against the bench's
     - the budget
     - 0.27
     - 0.18
     - 0.075
     - 0.32
     - 0.13
   * - closed loop as the quiet reference
     - the budget
     - 0.28
     - 0.14
     - 0.021
     - 0.13
     - 0.16

The repeat of V and the two tones were checked at slow_cold, where the
supply's share is largest:

.. list-table:: Supply bench checks at slow_cold
   :header-rows: 1

   * - Check
     - Limit
     - Result
   * - repeat of V, a 60 + 96 run at ``trtol=1`` and 1 ns, 96-cycle record
       with and without the repeat's step
     - 0.5 dB
     - 57.20 and 57.20 dB
   * - differential tone doubled to 5 mV, the figure
     - 0.1 dB
     - 0.05 dB
   * - supply tone doubled to 100 mV, the differential gain
     - 0.1 dB
     - 0.010 dB
   * - 5 mV differential tone doubled to 10 mV, the figure
     - 0.1 dB
     - 0.18 dB (tone halved)

**Standard error.** The residual of the slow_cold fit is about 14 uV a step,
against 2 to 3 uV at typ, and grows to 100 uV with the supply tone doubled,
so most of it is supply coupling that the fit's terms do not follow (the
tone's harmonics on the DAC part among them). The slow_cold error over 125
cycles uses 0.72 of the budget, and over the 96 cycles of the 60 + 96 run it
exceeds it (1.76e-4), as a record shorter than the tone's period should.

**Comparator decisions.** Each forced run saves its comparator's outputs
v(v_latch) and v(vb_latch). At every decision from the third, 1 ns before
the falling edge of CLK, the comparator must decide as V was driven, or as
the closed loop's comparator decided on the same input: above every input
on which the loop decided -1, or below every input on which it decided +1.
The second case is needed because the loop parks I1 within a fraction of a
millivolt of the comparator's threshold every other cycle at slow_cold,
where the forced run's tones, open loop, move I1 by several millivolts. Even
the forced quiet run, 0.07 mV from the closed loop, leaves the drive at the
repeat of V (decision 106). With the 5 mV differential tone the tone run
left the drive at 37 of 310 decisions at slow_cold, with 2.5 mV at 13 of the
bench's 165 and 16 of 290. The bench lists them. A flipped decision with no
such input fails (``tests/meas.test``, with
``tests/cases/forced_latch_flip.raw``).

**Departure.** The forced run's I1 departs from the closed loop's by about
1 mV at the end of the first cycle from the operating point at every step
tried (0.87 to 1.01 mV at the corners, 1.17 mV at slow_cold with the
reference step) and is back
within 0.4 mV at the next. The bench prints that cycle and judges cycles 2
to 20, before the tones start. After that, the fitted constant and V terms
give the growth a cycle. A second mismatch draw would add a1 times its
offset difference, 0.5 to 1.4 mV a cycle. The forced quiet runs of the step
check grew by -5.6 uV (fast_hot) to 1.9 uV (slow_cold) a cycle.

**Repeat of V.** The closed loop of a 60 + 96 run at slow_cold with the
former step (``tclsh benches/supply.tcl 60 96 1n -trtol 1`` with the 5 mV
tone of 4f619cd) repeats V at
decision 106, as in the former bench. Its 96-cycle record reads 57.20 dB
with that step in the fit and 57.20 dB with it left out, because the q term
takes it. A fit of V's state alone reads 57.68 dB with it and 57.20 dB
without. Over the whole periods of the 60 + 250 run at slow_cold (repeat at
decision 108) the 125 cycles from 60, which hold the repeat, read 55.83 dB,
and the 125 cycles from 185, which do not, 55.50 dB.

**Record and settle.** The settle was chosen at slow_cold from the 60 + 250
run with the 5 mV tone, as the first of 20, 25, 30, 40 and 60 cycles at
which the 125-cycle record agrees with the 250-cycle record from the same
cycle within 0.5 dB: 0.55, 0.54, 0.51, 0.36 and 0.17 dB. With the 2.5 mV
tone the 40 + 125 record reads 56.06 dB and the 40 + 250 record 55.75 dB.
At typ, fast_hot and in sample 4 the two records differ by 0.52, 0.70 and
0.65 dB, more than 0.5 dB, but there the supply gain is 3 to 4 times
smaller than at slow_cold, and the difference is 0.10 to 0.23 of the budget,
the same size as the fit's own standard error. At fast_hot the supply gain
rises through the record (4.66e-4 over the first 125 cycles, 5.47e-4 over
the next), while the forced run drifts from the closed loop by 8.5 uV a
cycle. No record or settle was chosen at those corners.

**Step.** Forced quiet and tone runs at ``trtol=1`` and 0.556 ns, a third of
the bench's cap, take the same decisions as the bench's runs. The error is
the length of the difference of the two supply-gain vectors (sine and
cosine) over the bench's record, each taken against its own forced quiet
run, so that two trajectories are never compared. The largest error is 0.32
of the budget, in sample 4. With the 5 mV tone on the 60 + 250 runs it was
0.26 at slow_cold and 0.28 at typ over the 125 cycles from 40. The bench's
step was the only one judged, so a cheaper step such as the configuration's
5 ns was not tried against this check.

**Closed loop as the quiet reference.** The tone run fitted against the
closed loop and against a forced quiet run at the same step differ by the
quiet run's steps against the closed loop's, which the forced drivers and
the first cycle from the operating point make. The largest difference is
0.28 of the budget, at slow_cold, so the closed loop serves as the
reference and the forced quiet run is left out of the bench.

**Tones.** The differential tone started at 5 mV. Doubling it moved the
slow_cold figure by 0.18 dB over the bench's record (56.11 to 55.93 dB), so
the tone was halved. Doubling 2.5 mV moves it by 0.05 dB (56.06 to
56.11 dB, supply gain by 0.067 dB), and doubling the supply tone moves the
differential gain by 0.010 dB, so the two tones share one run. The 5 mV
tone moves I1 by about 16 mV open loop, the 2.5 mV tone by 8 mV. Doubling
the supply tone moves the supply gain itself by 1.8 dB at slow_cold (54.30
against 56.06 dB), so that coupling is not linear in the tone, and the
figure holds for the 50 mV of the row only.

Levers and CPU
~~~~~~~~~~~~~~

A record of 40 + 125 cycles in the former bench's four runs at ``trtol=1``
and 1 ns would cost 3.75 times the former bench's 176 cycles. Three levers
pay for it, each with the check above that allows it. The CPU per cycle
comes from the slow_cold runs of these checks, read from ngspice's CPU
time with up to eight other simulations on the machine: 1.21 s a cycle at
``trtol=1`` and 1 ns, 1.01 to 1.03 s at ``trtol=2`` and 1.667 ns, and
1.55 s at ``trtol=1`` and 0.556 ns.

.. list-table:: Supply bench CPU, one run at slow_cold
   :header-rows: 1

   * - Bench
     - Transients of 165 cycles
     - CPU (s)
     - Saved (s)
   * - the former four runs and step over the new record
     - 4
     - 799
     -
   * - the cheaper step (``trtol=2``, 1.667 ns)
     - 4
     - 673
     - 126
   * - both tones in one run
     - 3
     - 505
     - 168
   * - the closed loop as the quiet reference
     - 2
     - 337
     - 168
   * - the former bench (20 + 24, four runs, ``trtol=1``, 1 ns)
     - 176 cycles in all
     - 213
     -

By the CPU per cycle above the bench costs 1.58 times the former one. The
eleven runs of ``signoff sim signoff/jolcif.toml supply`` at 5d74c0b (typ
and its eight samples with ``--samples 8 -j 2``, then slow_cold and fast_hot
with ``-j 2``) took 290 to 314 s of CPU each and 56.3 CPU minutes in all,
with up to eight other simulations on the machine. The ``cpu`` bench
(``signoff sim records/jolcif.toml cpu --corner typ``) read 1.424 s a cycle
under that load, so on the machine of the two-core CI of b935347, at 2.08 s
a cycle, the bench would take about 82 CPU minutes, against 58.2 for the
former bench there and the 95 allowed. The slowest run took 315 s of wall
time (slow_cold) with about eight simulations sharing the machine, and the
bench's ``minutes`` of 22 is four times that.

The former 20 + 24 record
~~~~~~~~~~~~~~~~~~~~~~~~~

Up to 4f619cd the supply bench ran the extracted first
integrator with its clock generator and bias in two ngspice processes. A
closed-loop quiet run gave the decisions, and three runs at ``trtol=1`` and
a 1 ns cap forced them on the DAC: quiet, with the 50 mV 16 kHz supply tone,
and with a 5 mV 16 kHz differential tone. The forced quiet run had to repeat
the closed loop's decisions, which the PWL drivers build from the same
crossings, and its I1 had to stay within 1 mV of the closed loop's
(``forced_departure_mv``). That departure read 0.10 to 0.54 mV in the
bench's runs, but 0.94 mV at fast_hot over 116 cycles.

The steps of each difference were fitted with sine and cosine at 16 kHz,
the same two multiplied by V, and V itself, without a constant, because on
records of 24 to 48 cycles a constant is hard to tell from the cosine. The
record was a fifth of the tone's period, so a constant step offset read as a
tone 1.06 times its size. The sections below keep the checks of that record,
whose misses the present record answers. The one explanation of its
slow_cold figure is given under Windows of a settled record at slow_cold.

Record and step cap
^^^^^^^^^^^^^^^^^^^

The bench's record is 20 + 24 cycles at a 1 ns step cap. The figures below
are ``rejection_db`` with the fit above, int1 extracted, ``method=gear
trtol=1 klu``. The 20 + 24 figures come from ``signoff sim
signoff/jolcif.toml supply --corner CORNER --samples 0 -j 1`` on the
worktree as committed. The longer records come from the bench run by hand
(``tclsh benches/supply.tcl 12 96 1n``, and ``20 96 1n`` at fast_hot) in a folder with the header and
netlist that signoff wrote for the same corner, refitted with the committed
fit.

.. list-table:: Supply rejection against the record (dB)
   :header-rows: 1

   * - Record (cycles)
     - typ
     - slow_cold
     - fast_hot
   * - 20 + 24, 1 ns (the bench)
     - 71.02
     - 52.55
     - 65.41
   * - 12 + 96, 1 ns
     - 69.68
     - 56.73
     -
   * - 20 + 96, 1 ns
     -
     -
     - 65.70
   * - windows of the 12 + 96 runs, 24 to 48 cycles, starting at 12 to 24
     - 69.1 to 71.0
     - 50.8 to 53.3
     -
   * - windows of the 12 + 96 runs, 64 to 96 cycles
     - 69.7 to 70.6
     - 56.7 to 59.6
     -

The bench did not meet the record check: against the 12 + 96 record it read
1.34 dB high at typ and 4.18 dB low at slow_cold, where 0.5 dB is asked
for. A settle of 20 cycles instead of 12 moved the 24-cycle figure by 1.8 dB
at slow_cold, and a ramp added to the fit did not help (31.0 to 56.3 dB over
the same windows at slow_cold). Starting the tone at its peak with the
operating point made the start transient at typ about ten times larger, so
the tone still starts at zero. At fast_hot the bench read 0.29 dB below the
20 + 96 record, within the check. The record check was not run on the
mismatch samples.

The step cap passes its check at slow_cold, fast_hot and in sample 4. It
misses it at typ (0.69 dB) and in sample 7 (0.97 dB), where the supply's
share is only about 4 uV a step. Copies
of the bench's runs with the cap cut to 0.333 ns (``tclsh
benches/supply.tcl 20 24 0.333n`` with the header and netlist of the same
signoff run) read:

.. list-table:: Supply rejection against the step cap, 20 + 24 cycles (dB)
   :header-rows: 1

   * - Run
     - 1 ns
     - 0.333 ns
   * - typ
     - 71.02
     - 70.33
   * - slow_cold
     - 52.55
     - 52.46
   * - fast_hot
     - 65.41
     - 65.37
   * - typ, sample 4
     - 68.86
     - 68.60
   * - typ, sample 7
     - 70.16
     - 71.13

Samples 4 and 7 are the two lowest of ``signoff sim signoff/jolcif.toml
supply --corner typ --samples 8 -j 1`` (seeds as signoff sets them).

With the differential tone doubled to 10 mV (``tclsh benches/supply.tcl 20
24 1n 0.01``) slow_cold reads 52.55 dB again, and the differential gain
moves from 0.9674 to 0.9671, 0.003 dB. The 5 mV tone keeps I1 within its
range with the decisions forced, and its harmonics stay far below the supply's
share.

With the fixture breakpoints
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The figures above were taken before the fixture carried its breakpoints.
The bench keeps ``trtol=1`` and its 1 ns cap, but the breakpoints every 2 ns
after each CLK edge reach its decks through the fixture. It was run again
(``signoff sim signoff/jolcif.toml supply --corner CORNER --samples 0 -j 1``
at commit 61f8b4c, and the longer record and smaller cap by hand as above
with the header and netlist of those runs):

.. list-table:: Supply rejection with the fixture breakpoints (dB)
   :header-rows: 1

   * - Run
     - typ
     - slow_cold
     - fast_hot
   * - 20 + 24, 1 ns (the bench)
     - 70.28
     - 52.48
     - 65.42
   * - 12 + 96, 1 ns
     - 69.34
     - 60.00
     -
   * - 20 + 24, 0.333 ns
     - 70.17
     -
     -

The cap check now passes at typ (0.11 dB), and the record check still
misses at typ (0.94 dB) and at slow_cold (7.52 dB). At slow_cold the
20 + 24 figure moved by 0.07 dB with the breakpoints and the 12 + 96 figure
by 3.27 dB, so the longer record is the less settled of the two there, and
the bench's figure lies below it. The runs took 536.6 s (12 + 96, typ),
558.0 s (12 + 96, slow_cold), 361.9 s (0.333 ns, typ) and 216.1, 245.4 and
228.0 s for the bench at the three corners, with the CI run and up to four
other simulations on the machine.

Windows of a settled record at slow_cold
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

To tell settling from the length of the record, the bench ran by hand at
slow_cold with 12 + 96 and 60 + 96 cycles (``tclsh benches/supply.tcl 12 96
1n`` and ``60 96 1n`` on the header and netlist of ``signoff sim
signoff/jolcif.toml supply --corner slow_cold`` at e4f968b). They read 60.00
and 60.53 dB, so a later start moves a 96-cycle record by 0.5 dB only. Their
forced runs make the same decisions, and windows of them were refitted with
the bench's fit:

.. list-table:: Windows of the 60 + 96 record at slow_cold (dB)
   :header-rows: 1

   * - Window (cycles)
     - Rejection
   * - 24 cycles from cycle 60, 68 or 76
     - 61.88 to 62.18
   * - 24 cycles from cycle 84, 92 or 100
     - 41.39 to 50.52
   * - 24 cycles from cycle 108 to 132
     - 51.47 to 58.72
   * - 48 cycles from cycle 60 to 108
     - 53.44 to 60.34
   * - 96 cycles from cycle 60
     - 60.53

Short windows of a settled record scatter by 20 dB, so the spread is not
start-up settling. At slow_cold the DAC part of the supply's steps (the
part that follows V) is about 1.5 mV a step, sixty times the plain part that
the figure comes from. In the idle pattern the two are told apart by the
alternation of V. Where V repeats (cycle 106 of these runs), the step moved
by about 0.8 mV less than the DAC part predicts, because that part follows
the transition of V rather than its state. With the steps where V repeats
left out of the fit, the windows from cycle 84 to 100 read 60.78 to 61.36 dB,
but the windows from cycle 108 on still read 51.5 to 59.0 dB and those of
the 12 + 96 record from cycle 12 to 44 read 50.9 to 54.0 dB. Adding the
second harmonic of the tone, or a drift, to the DAC part moved no window by
more than 3 dB. The figure of a 24-cycle record therefore depends on where
the window falls in the tone's period at slow_cold, and a record of about
one period (125 cycles), which would cost about three times the present
bench, is what the 0.5 dB check would need. The bench's record holds no
repeat of V at the three corners and in the eight samples (the closed-loop
runs of the bench at e4f968b), so leaving repeats out would not change its
figures. Its record and fit stayed as they were until the present record
replaced them.

The configuration's setting on the supply bench
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The supply bench is the dearest bench in CI after the records that the
specification fixes, so its decks were run with the configuration's own
``trtol=2`` at three caps. The bench itself (``trtol=1``, 1 ns) ran as
``signoff sim signoff/jolcif.toml supply --corner CORNER`` at e4f968b, with
eight samples at typ. The other columns are copies of the bench with only
the ``trtol`` of its decks changed, run by hand as
``tclsh benches/supply.tcl 20 24 CAP`` on the header and netlist of those
runs. Samples 4 and 8 are the two lowest of the bench at typ.

.. list-table:: Supply rejection against the integration setting, 20 + 24 cycles (dB)
   :header-rows: 1

   * - Run
     - trtol=1, 1 ns (the bench)
     - trtol=2, 5 ns
     - trtol=2, 1.667 ns
     - trtol=2, 0.556 ns
   * - typ
     - 70.28
     - 69.27
     - 69.56
     - 69.03
   * - slow_cold
     - 52.48
     -
     - 52.23
     - 52.43
   * - fast_hot
     - 65.42
     -
     - 66.01
     - 65.63
   * - typ, sample 4
     - 69.67
     - 71.73
     - 69.83
     - 69.54
   * - typ, sample 8
     - 69.94
     - 68.16
     - 68.85
     - 71.36
   * - CPU of one run
     - 333 to 378 s
     - 194 to 211 s
     - 227 to 237 s
     - 329 to 341 s

Each column's runs shared the 8-core machine with six to eight other
simulations, so the CPU figures compare only roughly. Neither cheaper
setting passes the cap check. The 5 ns cap moves by up to 1.90 dB against
1.667 ns (sample 4), and 1.667 ns moves by 2.51 dB against
0.556 ns in sample 8 and by 0.53 dB at typ. At slow_cold, where the figure
is closest to its 50 dB row, every setting reads within 0.25 dB. Near
70 dB the supply's share is about 3 uV a step, and the runs scatter by
1 to 2.5 dB whatever their cap, because each run takes its own time steps
and their errors do not cancel in the difference. The bench therefore kept
``trtol=1`` and its 1 ns cap, which cost about 1.5 times the 1.667 ns
setting. Those figures compared two trajectories. Stated as an error in
supply gain against the budget, with one closed loop's decisions forced on
both settings, the 1.667 ns setting passes (Checks above).

Against the closed-loop bench
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The closed-loop bench it replaces (20 + 250 cycles, supply tone run less a
quiet run, clean-clone CI of f9d6898) read as below. Both are transistor
runs with int1 extracted.

.. list-table:: Supply rejection, closed-loop bench against forced decisions (dB)
   :header-rows: 1

   * - Run
     - Closed loop
     - Forced decisions
     - Change
   * - typ
     - 71.58
     - 71.02
     - -0.56
   * - slow_cold
     - 59.21
     - 52.55
     - -6.66
   * - fast_hot
     - 67.11
     - 65.41
     - -1.70
   * - sample 1
     - 72.32
     - 71.76
     - -0.56
   * - sample 2
     - 71.78
     - 71.25
     - -0.53
   * - sample 3
     - 71.40
     - 70.25
     - -1.15
   * - sample 4
     - 69.64
     - 68.86
     - -0.78
   * - sample 5
     - 68.63
     - 71.05
     - +2.42
   * - sample 6
     - 65.79
     - 70.46
     - +4.67
   * - sample 7
     - 72.07
     - 70.16
     - -1.91
   * - sample 8
     - 71.08
     - 70.28
     - -0.80

Samples 5 and 6 carried 0.39 to 0.43 mV of the loop's own tone near 16 kHz
in the closed-loop bench's quiet run, and their figure was the small
difference of two large parts. With forced decisions that tone is the same
in every run and drops out, so they read 2.4 and 4.7 dB higher. At
slow_cold the closed-loop runs parted after cycles 108 and 112, and windows
of that record read 42.4 to 67.1 dB. The forced-decision figure of 52.55 dB
lies near the 54.00 dB of the forced-decision record in ``doc/model.rst``
and within the spread of its own windows above. The falls of 1.2 to 1.9 dB
at fast_hot and in samples 3 and 7 are of the size that the record check
shows at typ (1.34 dB), so the short record, not the circuit, may account
for them.

CPU time
^^^^^^^^

ngspice's CPU time of one bench run (``cpu_s``, four runs of 44 cycles)
was 196.8 s at typ, 214.7 s at slow_cold and 182.3 s at fast_hot, with four
to six other simulations on the 8-core machine. That is about 1.1 s a cycle,
against 1.55 s for the whole modulator at the 10 ns cap in the ``cpu``
bench. The eight samples took 185 to 214 s, the 0.333 ns runs 316 s at
slow_cold, and the 12 + 96 runs 498 s (typ) and 527 s (slow_cold). On a
20 + 20 record at typ a 3 ns cap cut the CPU only to 0.79 of the 1 ns run's
(151 against 192 s), because most time points fall at the edges.

The bench misses its budget. Four runs of 44 cycles at about 1.1 s a cycle
are about 200 s, against the 60 s aimed at and the 120 s allowed, and the
record check asks for a longer record, not a shorter one. The bench's
``minutes`` of 30 allows 4.5 times the slowest run here plus its share of
the extraction.

The loop benches' settle at 1 ns
--------------------------------

The loop benches settle 20 cycles in the modulator's loop before their AC
analyses (benches/loopsettle.ngs), at a 10 ns cap when this check was made. Copies of the loop2 decks
of ``signoff sim signoff/jolcif.toml loop1 loop2 --corner typ`` and of
``signoff sim crossings/jolcif.toml loop1 loop2 --corner
fast_hot_low_vdd`` (int1 extracted, int2 schematic), with only the settle's
cap cut to 1 ns, read 75.2554 dB and 76.0946 deg at typ against 75.2551 dB
and 76.0946 deg, and 72.8518 dB and 76.7041 deg at the crossing against
72.8501 dB and 76.7041 deg.

The KLU solver
--------------

Both configurations run with ``.options klu``, which was added beside
``method=gear trtol=1``. Before the change, the swing and supply benches at typ were run
twice side by side on the 8-core machine, once with the configuration as it
stood (ngspice's default sparse solver) and once with KLU added, with int1
extracted (``signoff sim CONFIG swing supply --corner typ --samples 0`` on
copies of ``signoff/jolcif.toml`` that differ only in the options line,
2026-12-24). The integrator outputs were sampled at every rising edge of CLK
and DOUT at the same edges.

.. list-table:: Default solver against KLU at typ
   :header-rows: 1

   * - Run
     - Decisions compared
     - Decisions changed
     - Largest first-integrator difference
     - Figure, default solver
     - Figure, KLU
   * - swing
     - 349
     - 0
     - 0.023 mV
     - 0.4069 FS, fit_gain 1.0324
     - 0.4068 FS, fit_gain 1.0324
   * - supply, supply tone
     - 251
     - 0
     - 0.020 mV
     - 71.55 dB
     - 71.58 dB
   * - supply, quiet supply
     - 251
     - 0
     - 0.037 mV
     -
     -
   * - supply, input tone
     - 251
     - 0
     - 0.006 mV
     -
     -

No decision changed in these records, so the outputs were compared over
the whole of each. The supply figure moves by 0.03 dB. The wall time of
the KLU runs was 0.87 (swing) and 0.88 (supply) of the default solver's,
with seven to ten simulations sharing the machine. The 40-cycle cpu bench
(``signoff sim signoff/jolcif.toml cpu --corner typ`` and the same bench on
the copy without KLU, run side by side under that load) read 2.09 s of CPU
per cycle with KLU against 3.09 s without it. On a quiet machine the
default solver had read 2.31 s per cycle earlier.

The sine record was not run with both solvers here. Its figure with KLU
is in the README. A few changed decisions move a 1024-point spectrum of this
loop by about 2 dB, so ``doc/model.rst`` gives the model's spread over noise
seeds on the same record beside the transistor figure.

The latch bench is the exception. With KLU it did not finish at slow_cold
within its time-out and counted one wrong decision at typ, so its deck
selects the default sparse solver (``doc/failures.rst``).

KLU stops a ``.noise`` analysis in ngspice 45. The model bench's noise deck
therefore puts ``.option sparse`` after the configuration's header, and the
bench fails unless that run's log reports the sparse solver in use.

Breakpoints and the truncation control
--------------------------------------

Where the time steps go
~~~~~~~~~~~~~~~~~~~~~~~

A copy of the cpu deck that ``signoff sim signoff/jolcif.toml cpu --corner
typ`` wrote at f9d6898 (int1 extracted, ``method=gear trtol=1 klu``, 10 ns
cap), with the clock phases, V and the integrator outputs saved, took 486
accepted time points a cycle and 199 rejected ones. Of the accepted points,
428 lie within 20 ns after an edge of CLK, with median steps of 30 to 50 ps.
The other 460 ns of the cycle take about one 10 ns step each. The table
gives the accepted points a cycle in each 1 ns after the two edges of CLK and
what switches there at typ. The same edges come about 1.7 times later at
slow_cold and 0.7 times as late at fast_hot (p1d rises 22.4 ns and 8.8 ns
after the rising edge, p2d 22.4 ns and 8.8 ns after the falling edge).

.. list-table:: Accepted points a cycle after each edge of CLK, typ
   :header-rows: 1

   * - Time after the edge
     - After the rising edge
     - After the falling edge
     - What switches
   * - 0 to 3 ns
     - 64
     - 80
     - CLK, then p2 falls (rising edge) or p1 falls and the StrongARM
       decides (falling edge)
   * - 6 to 8 ns
     - 53
     - 46
     - p1 rises and the StrongARM resets, p2d falls (rising edge), or p2
       rises and p1d falls (falling edge)
   * - 10 to 12 ns
     - 22
     - 23
     - none of the saved nodes (the clock generator's inner delay nodes
       were not saved)
   * - 12 to 14 ns
     - 34
     - 39
     - p1d rises (rising edge), or p2d rises and gates the DAC onto Cs1
       (falling edge)
   * - the rest of the 20 ns
     - 35
     - 32
     - settling after those edges

Every small step is therefore spent on an edge of the clock generator or the
latch, and a cycle costs what those edges cost. With ``trtol=1`` the
truncation-error control rejects 29 % of all the points it tries. With the
default control and no breakpoints the same deck took 236 accepted points a
cycle and 38.9 s of CPU against 60.2 s (each run beside the same other run),
but V changed outside its window in 13 of the 40 cycles, about 6.7 ns after
the rising edge of CLK (p1 rising).

How the setting was judged
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each setting ran the swing record (350 cycles) at typ in copies of the decks
that ``signoff sim`` wrote at f9d6898 (int1 extracted), run alone with their
cells.spice and a start-up file in HSPICE compatibility mode. Only the
options line, the cap of the ``tran`` line and the breakpoint sources (placed
after the fixture) differ between them, and every run saves V, CLK and the
integrator outputs. The reference is the former setting (``method=gear trtol=1
klu``) with the cap cut three times, to 3.333 ns. The first-integrator output
v(xdut.i1p) - v(xdut.i1n) and DOUT were sampled at every rising edge of CLK
and compared with the reference up to the first edge whose DOUT differs. A
change of V counts as outside the decision window when it falls more than
40 ns after the falling edge of CLK, up to the next falling edge.

The CPU time is ngspice's total analysis time over the 350 cycles. Each run
shared the machine with one other run of this table and with up to four
simulations of other work, so compare CPU figures within a pair only. The
pairs were (reference, former setting), (1 ns breakpoints at slow_cold, at
fast_hot), (2 ns breakpoints at 10 ns, at 5 ns), (the same with the first
falling edge at 5 ns, at 10 ns), (at 3.333 ns, with trtol=2 at 5 ns), (0.25 ns
breakpoints at typ, at slow_cold) and (adopted at typ, at slow_cold). The 1 ns
breakpoint run at typ ran partly beside the run of the former setting, and
the adopted setting's fast_hot run beside the latch bench.

.. list-table:: Swing record at typ, 350 cycles, int1 extracted
   :header-rows: 1

   * - Setting
     - Cap
     - CPU per cycle
     - Points (rejected)
     - First changed DOUT
     - DOUT changed (of 351)
     - Largest i1 difference before it
     - V outside the window
     - Waveform peak, fit_gain
   * - reference: gear trtol=1
     - 3.333 ns
     - 1.49 s
     - 265,815 (67,721)
     -
     -
     -
     - 0
     - 0.4068 FS, 1.0324
   * - former: gear trtol=1
     - 10 ns
     - 1.37 s
     - 235,924 (67,726)
     - edge 203
     - 16
     - 0.548 mV
     - 0
     - 0.4068 FS, 1.0324
   * - gear, breakpoints every 1 ns from 2 to 26 ns
     - 10 ns
     - 0.97 s
     - 168,293 (21,623)
     - edge 203
     - 40
     - 0.847 mV
     - 0
     - 0.4210 FS, 1.0324
   * - gear, breakpoints every 2 ns from 2 to 26 ns
     - 10 ns
     - 0.87 s
     - 136,475 (22,825)
     - edge 203
     - 44
     - 0.860 mV
     - 0
     - 0.4528 FS, 1.0324
   * - the same
     - 5 ns
     - 0.89 s
     - 150,883 (22,586)
     - edge 80
     - 28
     - 0.415 mV
     - 0
     - 0.4208 FS, 1.0324
   * - the same, and after the first falling edge
     - 5 ns
     - 0.90 s
     - 150,755 (22,504)
     - edge 80
     - 28
     - 0.368 mV
     - 0
     - 0.4208 FS, 1.0324
   * - the same
     - 10 ns
     - 0.87 s
     - 136,668 (22,805)
     - edge 275
     - 16
     - 0.956 mV
     - 0
     - 0.4211 FS, 1.0324
   * - the same
     - 3.333 ns
     - 0.94 s
     - 166,527 (22,670)
     - edge 203
     - 32
     - 0.414 mV
     - 0
     - 0.4209 FS, 1.0324
   * - the same with trtol=2
     - 5 ns
     - 1.20 s
     - 220,093 (46,372)
     - none
     - 0
     - 0.273 mV
     - 0
     - 0.4067 FS, 1.0324
   * - the 3.333 ns setting above, with breakpoints every 0.25 ns up to
       2 ns
     - 3.333 ns
     - 0.96 s
     - 177,413 (18,986)
     - edge 80
     - 4
     - 0.270 mV
     - 0
     - 0.4068 FS, 1.0324
   * - the same with breakpoints every 0.1 ns up to 2 ns (adopted at 7331a4b)
     - 3.333 ns
     - 1.11 s
     - 210,345 (17,807)
     - edge 80
     - 32
     - 0.268 mV
     - 0
     - 0.4070 FS, 1.0325

The former setting itself lies up to 0.55 mV from its reference, so no setting
here holds the first-integrator samples within 0.1 mV of the reference. The
difference builds up during the slow settling of phase 2 under the 10 ns cap
and decays through the loop. It is 0.06 mV at the first edge. The settings
with the default truncation control start 0.14 to 0.7 mV away at the first
edge, from the first half phase and the first phase 2, which start from the
operating point.

The loop parts from the reference at one of a few decisions where the
comparator input is smallest. An estimate of the summer output from the
sampled integrators and the input (U + 2.5 I1 + 1.25 I2 at each falling edge
of CLK) puts decisions 79, 121, 202 and 274 of the reference among its five
smallest, and every run above that parts does so at edge 80, 203 or 275,
just after one of them. Which of them a run parts at depends on the sign of a difference of a
few tenths of a millivolt. The first changed decision is therefore read
together with the number of decisions changed over the record and the size of
the difference before the first change.

The adopted setting, ``trtol=2`` with a 5 ns cap and the 2 ns breakpoints,
kept every decision of the reference over the 351 edges, and its
first-integrator samples stay within 0.07 mV of the reference over the first
130 edges and within 0.27 mV over the record, against 0.55 mV for the former
setting before it parts at edge 203. No setting here holds the 0.1 mV over
the whole record, the former one included. The default truncation control
with 0.1 ns breakpoints up to 2 ns and a 3.333 ns cap was cheaper still
(0.83 of the former setting in a cpu pair), but it parts at edge 80, earlier
than the former setting, so it fails the test of parting no earlier. The same
with breakpoints every 0.25 ns parted at the same edge and made wrong latch
decisions at fast_hot (below). The breakpoints every 2 ns alone parted at
edge 203 but changed 32 decisions and made wrong latch decisions at typ and
slow_cold. The whole-record figures of the runs that part differ by up to
0.046 FS in waveform peak, which is the spread that the choice of cycles
gives this record, and not at all in fit_gain.

Device bypass (``.option bypass=1``) on the 0.1 ns setting cut the CPU of
the swing record at typ to 278 s, but the first-integrator samples drifted
away from the reference by up to 3.26 mV before the record parted at edge 61,
so bypass was dropped. On the latch bench (former setting with bypass) it
kept 0 wrong decisions at the three corners.

The latch bench
~~~~~~~~~~~~~~~

The latch bench also counts the windows whose latched output disagrees with
the sign of the comparator input at the open, which no row judges. It ran
with each setting (``signoff sim signoff/jolcif.toml latch``, schematic, the
former setting on a copy of f9d6898 beside the new one), and on copies of the
written decks with other breakpoints or options (marked).

.. list-table:: Latch bench, wrong decisions and margin before p2d
   :header-rows: 1

   * - Setting
     - typ
     - slow_cold
     - fast_hot
   * - former: gear trtol=1, 10 ns
     - 0, 10.458 ns
     - 0, 19.231 ns
     - 0, 7.154 ns
   * - gear, 2 ns breakpoints, 3.333 ns
     - 4, 10.401 ns
     - 10, 18.942 ns
     -
   * - the same with 0.25 ns breakpoints up to 2 ns
     - 0, 10.419 ns
     - 0, 19.090 ns
     - 16, 6.991 ns
   * - the 0.25 ns setting with 0.1 ns breakpoints added (copy)
     -
     -
     - 0, 7.100 ns
   * - gear trtol=2, 2 ns breakpoints (copy of the slow_cold deck), or 0.25 ns
       breakpoints (copy of the fast_hot deck)
     -
     - 0, 19.241 ns
     - 0, 7.162 ns
   * - gear, 0.1 ns breakpoints up to 2 ns, 3.333 ns
     - 0, 10.389 ns
     - 0, 19.062 ns
     - 0, 7.091 ns
   * - adopted: gear trtol=2, 2 ns breakpoints, 5 ns
     - 0, 10.452 ns
     - 0, 19.247 ns
     - 0, 7.160 ns

Every run counted 0 changes of V outside its window.

The setting of a2ee9e0 at the other corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same copies of the swing deck, with the adopted setting and its
breakpoints, ran at slow_cold and fast_hot side by side. V stayed inside its
window in all 350 cycles at both corners, as at typ. No reference run was
made at these corners, so their figures are compared only with the
clean-clone CI of 9b38a82 in the README (``trtol=1``, 10 ns cap), whose
records part from these within the spread above. The typ run is the one of
the table above. This table counts accepted points, whereas the tables
before it count every point, accepted or rejected, so the typ run's 173,721
accepted and 46,372 rejected points are the 220,093 given there.

.. list-table:: Swing record with the adopted setting, 350 cycles
   :header-rows: 1

   * - Corner
     - CPU per cycle
     - Points (rejected)
     - V outside the window
     - Waveform peak, fit_gain
     - CI of 9b38a82
   * - typ
     - 1.20 s
     - 173,721 (46,372)
     - 0
     - 0.4067 FS, 1.0324
     - 0.407 FS, 1.032
   * - slow_cold
     - 1.50 s
     - 179,779 (50,735)
     - 0
     - 0.4174 FS, 0.9916
     - 0.399 FS, 0.991
   * - fast_hot
     - 1.34 s
     - 173,430 (44,490)
     - 0
     - 0.4165 FS, 1.0318
     - 0.441 FS, 1.032

The 0.1 ns setting also kept V inside its window at these corners (0.3956 FS
and 0.9914 at slow_cold, 0.4164 FS and 1.0318 at fast_hot, at 1.17 and
1.13 s per cycle), as did the 1 ns breakpoints at 10 ns (0.4051 FS and
1.0303, 0.4832 FS and 0.9928), the 2 ns breakpoints at 3.333 ns (0.4207 FS
and 1.0302, 0.4322 FS and 1.0317) and the 0.25 ns breakpoints at slow_cold
(0.4252 FS and 0.9917).

The setting adopted at a2ee9e0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both configurations run ``method=gear trtol=2 klu``, the fixture carries the
breakpoint sources, and every deck that set a 10 ns cap now caps the step at
5 ns: the sine, swing, cpu, power, power_blocks, startup and latch decks, the
level bench's deck, the loop benches' settle (``benches/loopsettle.ngs``) and
the model bench's swing run. The supply bench and the model bench's supply
runs keep ``trtol=1`` and their 1 ns cap, and the latch deck and the model
bench's ``.noise`` deck still select the default sparse solver.

The cpu bench ran twice side by side, once on a copy of f9d6898 and once with
the adopted setting (``signoff sim signoff/jolcif.toml cpu --corner typ``,
int1 extracted, 40 cycles, two other simulations on the machine).

.. list-table:: cpu bench at typ, side by side
   :header-rows: 1

   * - Setting
     - CPU per cycle
     - Points (rejected)
     - Newton iterations
   * - gear trtol=1, 10 ns cap
     - 1.650 s
     - 27,694 (7,965)
     - 102,396
   * - gear trtol=2, 2 ns breakpoints, 5 ns cap
     - 1.495 s
     - 25,562 (5,375)
     - 90,495

The cycle costs 0.91 of what it cost in this pair, and the swing pair above
gave 0.88, far from half. The edges of the clock generator and the latch
still need their short steps, and every setting that took fewer of them
either parted from the reference earlier or made wrong latch decisions.

The loop, startup and power benches with the adopted setting (``signoff sim
signoff/jolcif.toml loop1 loop2 startup power --corner typ``, int1
extracted) read 79.1099 dB and 86.9018 deg for the first OTA, 75.2973 dB and
76.0925 deg for the second, 5.46 mV and 65.42 uW, against 79.11 dB,
86.90 deg, 75.30 dB, 76.09 deg, 5.46 mV and 65.42 uW in the clean-clone CI
of 9b38a82.

The records that the specification fixes add up to about 3,500 cycles (the
sine's 1,088 at typ, and the swing's 350 and the level's 450 at each corner).
At the cpu bench's 1.55 s per cycle alone on this machine and 0.9 of it, they
take about 25 CPU minutes for the sine, 24 for the swing and 31 for the
level, 80 minutes in all against about 90 before. A machine 2.85 times
slower takes 2.85 times as long.

Settings tried after the adopted one
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two more settings were judged as above, because a ten-cycle copy of the cpu
deck took 17% fewer Newton iterations with ``reltol=2e-3`` and 22% fewer
with ``method=trap`` than the adopted setting (``abstol=1e-11`` and
``vntol=1e-5`` moved them by under 2%, ``maxord=1`` tripled them, and
``itl4`` changed nothing, so no point is rejected for want of
convergence). The swing decks were written from the cpu deck of ``signoff
sim records/jolcif.toml cpu --corner typ`` at e4f968b with the swing's
stimulus, record and saved nodes, and the corners' headers of the supply
bench. The reference is ``method=gear trtol=1 klu`` at a 3.333 ns cap, now
with the fixture breakpoints. All eight runs shared the 8-core machine with
six to ten other simulations, so only their counts are compared. The latch
bench ran as ``signoff sim`` on copies of the configuration with the
options line changed.

.. list-table:: Swing record at typ against the reference, and the latch bench
   :header-rows: 1

   * - Setting
     - Points (rejected)
     - Newton iterations
     - First changed DOUT
     - Largest i1 difference before it
     - V outside the window, three corners
     - Wrong latch decisions, typ, slow_cold, fast_hot
   * - reference: gear trtol=1, 3.333 ns
     - 282,965 (60,813)
     - 934,088
     -
     -
     - 0 at typ
     -
   * - adopted: gear trtol=2, 5 ns
     - 220,093 (46,372)
     - 766,866
     - none
     - 0.294 mV
     - 0, 0, 0
     - 0, 0, 0
   * - the same with reltol=2e-3
     - 180,993 (33,382)
     - 639,820
     - edge 80 (4 of 351 changed)
     - 0.198 mV
     - 0, 0, 0
     - 0, 15, 10
   * - trap trtol=2, 5 ns
     - 171,481 (30,639)
     - 609,914
     - none
     - 0.262 mV
     - 0, 0, 0
     - 0, 15, 0

Both cheaper settings make wrong latch decisions at slow_cold, and
``reltol=2e-3`` also parts from the reference earlier than the adopted
setting, so the adopted setting stays. Trapezoidal integration kept every
decision of the swing record and would have cut the iterations of a cycle by
a fifth, but its steps across the StrongARM's regeneration decide 15 of the
latch bench's small inputs wrongly at slow_cold, where trapezoidal steps
across the p2d edge had flipped the latched comparator before the fixture
had its breakpoints. The adopted setting's figures at the other corners and
on the latch bench are those of the sections above.

The forced-step judge
---------------------

The loop is chaotic, so two closed-loop runs compared sample by sample show
where they part rather than how well either one integrates. The forced-step
judge takes the loop out: one closed loop gives the decisions, and the
setting under test and a reference then run the same modulator with those
decisions forced on the DAC. Both first integrators take their steps from one
DAC sequence, so the difference of their steps is the setting's integration
error, and it can be held against the circuit's own noise.

How it runs
~~~~~~~~~~~

You run it with ``make forced-steps-CORNER`` (``mk/accuracy.mk``, outside
CI), which calls ``benches/forced_steps.tcl`` on the folder of ``signoff sim
signoff/jolcif.toml swing --corner CORNER``. The script takes the corner's
header from that run's ``run.sp`` and the netlist from its ``cells.spice``
(int1 extracted). Every deck it writes is ``benches/swing.sp`` with the swing
record (50 + 300 cycles, -3 dBFS at 4.4 kHz):

- The closed loop runs the swing deck with the setting of a69c7f8 (Gear,
  ``trtol=2``, 2 ns breakpoints, 5 ns cap) and saves V and VB as well.
- Each forced deck carries ``spice/jolcif.spice`` with the comparator's
  outputs moved to V_LATCH and VB_LATCH, so the comparator stays on the
  summer as a load. V and VB are driven through 2 kohm from PWL sources with
  1 ns edges at the closed loop's crossings of VDD/2
  (``characterise::driver_pwl``), with corners on the ends of both phases.
- The setting's options replace those of the header, its breakpoints those
  of ``benches/breakpoints.inc``, and its cap that of the ``tran`` line.

At fast_hot, V and VB leave the operating point at about VDD/2, and VB
crosses VDD/2 twice within 0.18 ns at the first decision. The driver builder
refuses two crossings within 2 ns, so the script holds such a pulse at its
level first. The pulse falls in the first cycle, which is not judged.

The first integrator's differential output is read at the operating point
and 1 ns before each cycle ends. That gives 351 steps, one from the operating
point to the end of the first phase 2 and one for each of the 350 cycles.
Each step's difference is referred to the input as e[n] = (dI1 of the
setting - dI1 of the reference) / a1, where a1 is fitted on the reference's
steps against V, a constant and the input's sine and cosine
(``jolcif::meas::step_error`` in ``meas/steps.tcl``). The judge reads the
rms and the worst value of e from the third step on. The first two steps,
which start from the operating point, are reported apart, and the sum of
every e (the difference of the two integrators at the end, over a1) is
printed but not judged. The forced runs must repeat the closed loop's
decisions, and each run also counts the cycles in which its own comparator
latched the other way than the drive.

The reference is ``method=gear trtol=1 klu`` with the fixture's 2 ns
breakpoints and a 1.111 ns cap, three times below the smallest cap judged
(3.333 ns). One reference run serves every setting at its corner.

The budget
~~~~~~~~~~

The rms of e must be at most a third of the first integrator's own sampled
noise, referred to the input, at the same corner. The noise is the model
bench's noise_estimate_fs_rms in the clean-clone CI of 61f8b4c times FS
(0.9 V), from ``.noise`` on the extracted first integrator.

.. list-table:: Budget of the forced-step judge
   :header-rows: 1

   * - Corner
     - noise_estimate_fs_rms
     - Sampled noise (mV rms)
     - Budget (mV rms)
   * - typ
     - 3.75e-4
     - 0.338
     - 0.113
   * - slow_cold
     - 3.16e-4
     - 0.284
     - 0.095
   * - fast_hot
     - 4.27e-4
     - 0.384
     - 0.128

The model bench now refers the phase-1 noise from the charge that stays on
Cs, and in the clean-clone CI of b36accc it read 4.10e-4, 3.39e-4 and
4.74e-4 FS, which would raise the budget to 0.123, 0.102 and 0.142 mV. Every
verdict in the table below is the same against either budget.

The settings judged
~~~~~~~~~~~~~~~~~~~

The figures below come from ``tclsh benches/forced_steps.tcl
build/steps/signoff_CORNER build/steps/CORNER SETTING...`` at commit e8b4980
(the decks and raw files that the script wrote from a208270 on were reused
where their content had not changed). The signoff folders come from
``signoff sim signoff/jolcif.toml swing --corner CORNER --out
build/steps/signoff_CORNER`` at a69c7f8, with int1 extracted. Three runs at a
time shared the 8-core machine with four to nine simulations of other work,
so compare CPU within one corner only. CPU a cycle is ngspice's analysis time
over the 350 cycles, and the points are the accepted time points, with the
rejected ones in parentheses. The step figures are in mV, referred to the
input. The wrong latch decisions come from ``signoff sim
signoff/jolcif.toml latch --corner CORNER`` at 089e901 for the adopted
setting, and from copies of a208270 and 976f8e9 with the options line, the
latch deck's cap and the breakpoint include changed for the others. The
rows of the default control with 1 ns and 2 ns breakpoints at 10 ns and 5 ns
have no latch run. The latch figures of the 2 ns and 0.25 ns breakpoints at
3.333 ns and of ``reltol=2e-3`` are those of the sections above, with the
worst corner in parentheses.

.. list-table:: Forced-step judge on the swing record (350 cycles)
   :header-rows: 1

   * - Setting
     - Corner
     - CPU a cycle
     - Points (rejected)
     - rms
     - Worst
     - First two steps
     - Accumulated
     - Wrong latch decisions
   * - reference: gear trtol=1, 2 ns breakpoints, 1.111 ns
     - typ
     - 2.28 s
     - 321,344 (60,149)
     -
     -
     -
     -
     -
   * - previous: gear trtol=2, 2 ns breakpoints, 5 ns
     - typ
     - 1.37 s
     - 179,472 (44,216)
     - 0.265
     - 0.455
     - -0.76, 0.58
     - 0.85
     - 0
   * - gear, 0.1 ns breakpoints up to 2 ns, 3.333 ns
     - typ
     - 1.11 s
     - 198,157 (17,527)
     - 0.129
     - 0.218
     - -0.36, 0.00
     - -0.83
     - 0
   * - former: gear trtol=1, no breakpoints, 10 ns
     - typ
     - 1.81 s
     - 173,952 (66,167)
     - 1.125
     - 1.916
     - -0.30, 0.24
     - 1.19
     - 0
   * - gear trtol=1, 2 ns breakpoints, 3.333 ns
     - typ
     - 1.61 s
     - 226,929 (60,228)
     - 0.105
     - -0.178
     - -0.49, 0.40
     - -0.13
     - 0
   * - trap trtol=2, 2 ns breakpoints, 5 ns
     - typ
     - 1.02 s
     - 144,194 (29,174)
     - 0.055
     - 0.143
     - -0.32, 0.46
     - -1.39
     - 0
   * - adopted: trap trtol=2, 0.1 ns breakpoints up to 2 ns, 5 ns
     - typ
     - 1.19 s
     - 193,923 (24,158)
     - 0.047
     - 0.095
     - -0.30, 0.29
     - -0.31
     - 0
   * - gear, 1 ns breakpoints, 10 ns
     - typ
     - 0.90 s
     - 148,674 (18,366)
     - 1.182
     - 1.997
     - -0.58, 0.78
     - 5.98
     -
   * - gear, 2 ns breakpoints, 10 ns
     - typ
     - 0.86 s
     - 116,701 (21,095)
     - 1.200
     - 2.029
     - -0.90, 0.90
     - 5.75
     -
   * - gear, 2 ns breakpoints, 5 ns
     - typ
     - 1.00 s
     - 131,443 (20,982)
     - 0.342
     - 0.579
     - -0.86, 0.78
     - 4.67
     -
   * - gear, 2 ns breakpoints, 3.333 ns
     - typ
     - 1.02 s
     - 146,677 (20,958)
     - 0.188
     - 0.334
     - -0.57, 0.73
     - 4.33
     - 4 (10 at slow_cold)
   * - gear, 0.25 ns breakpoints up to 2 ns, 3.333 ns
     - typ
     - 1.10 s
     - 163,694 (18,507)
     - 0.133
     - 0.238
     - -0.59, 0.05
     - 1.26
     - 0 (16 at fast_hot)
   * - gear trtol=2 reltol=2e-3, 2 ns breakpoints, 5 ns
     - typ
     - 1.08 s
     - 151,664 (30,562)
     - 0.281
     - -0.464
     - -0.61, 0.23
     - 0.71
     - 0 (15 at slow_cold)
   * - reference: gear trtol=1, 2 ns breakpoints, 1.111 ns
     - slow_cold
     - 2.48 s
     - 328,159 (64,259)
     -
     -
     -
     -
     -
   * - previous: gear trtol=2, 2 ns breakpoints, 5 ns
     - slow_cold
     - 1.49 s
     - 185,679 (50,562)
     - 0.359
     - 0.630
     - 1.16, -1.93
     - -0.27
     - 0
   * - gear, 0.1 ns breakpoints up to 2 ns, 3.333 ns
     - slow_cold
     - 1.25 s
     - 199,962 (19,837)
     - 0.244
     - 0.466
     - 0.38, -2.63
     - -1.48
     - 0
   * - former: gear trtol=1, no breakpoints, 10 ns
     - slow_cold
     - 1.87 s
     - 182,548 (70,884)
     - 1.339
     - 2.369
     - 0.92, -2.28
     - -0.38
     - 0
   * - gear trtol=1, 2 ns breakpoints, 3.333 ns
     - slow_cold
     - 1.75 s
     - 235,980 (64,003)
     - 0.135
     - 0.330
     - 0.96, -1.14
     - 0.01
     - 0
   * - trap trtol=2, 2 ns breakpoints, 5 ns
     - slow_cold
     - 1.08 s
     - 144,349 (28,100)
     - 0.049
     - 0.120
     - 0.50, -1.14
     - 0.90
     - 15
   * - adopted: trap trtol=2, 0.1 ns breakpoints up to 2 ns, 5 ns
     - slow_cold
     - 1.31 s
     - 193,536 (24,138)
     - 0.043
     - 0.196
     - 0.88, -0.50
     - 1.11
     - 0
   * - reference: gear trtol=1, 2 ns breakpoints, 1.111 ns
     - fast_hot
     - 2.19 s
     - 318,174 (57,820)
     -
     -
     -
     -
     -
   * - previous: gear trtol=2, 2 ns breakpoints, 5 ns
     - fast_hot
     - 1.37 s
     - 178,183 (43,212)
     - 0.218
     - 0.370
     - -2.16, 1.79
     - -0.07
     - 0
   * - gear, 0.1 ns breakpoints up to 2 ns, 3.333 ns
     - fast_hot
     - 1.13 s
     - 198,332 (18,607)
     - 0.096
     - -0.269
     - -1.62, 1.20
     - -0.17
     - 0
   * - former: gear trtol=1, no breakpoints, 10 ns
     - fast_hot
     - 1.77 s
     - 164,864 (61,778)
     - 0.972
     - 1.589
     - -1.12, 0.84
     - 0.73
     - 0
   * - gear trtol=1, 2 ns breakpoints, 3.333 ns
     - fast_hot
     - 1.57 s
     - 223,029 (57,836)
     - 0.086
     - -0.144
     - -1.12, 0.94
     - -0.31
     - 0
   * - trap trtol=2, 2 ns breakpoints, 5 ns
     - fast_hot
     - 1.03 s
     - 142,051 (27,322)
     - 0.038
     - 0.074
     - -0.56, 0.55
     - 0.32
     - 0
   * - adopted: trap trtol=2, 0.1 ns breakpoints up to 2 ns, 5 ns
     - fast_hot
     - 1.12 s
     - 189,628 (22,042)
     - 0.040
     - -0.076
     - -0.58, 0.51
     - -0.06
     - 0

Only trapezoidal integration holds the budget at every corner: with the 2 ns
breakpoints alone (0.055, 0.049 and 0.038 mV) and with breakpoints every
0.1 ns up to 2 ns as well (0.047, 0.043 and 0.040 mV). Gear at ``trtol=1``
and a 3.333 ns cap, which is the tightest setting that the reference can
judge, holds it at typ and fast_hot but reads 0.135 mV at slow_cold. The
previous setting reads 1.7 to 3.8 times its budget. The 0.1 ns breakpoints
with the default control read 0.44 to 0.68 of its error at 0.81 to 0.84 of
its CPU a cycle, and still miss the budget at typ and slow_cold.

Gear's error comes in pairs at the changes of V. At typ, with the previous
setting, e is about -0.4 mV at the first step after a run of the other
decision and about +0.26 mV at the next one. During the steep part of that
phase 2 the setting's first-integrator output lies up to 0.6 mV from the
reference's, 1 ns before the cycle ends it is still 0.14 mV off, and about
0.09 mV of that stays through the next phase 1 (figures at the output).
Gear's own numerical damping is the likely cause, since trapezoidal
integration, which has none, follows the same settling at a 5 ns cap. Most
of a pair cancels, so the accumulated difference stays within 1.5 mV for
every setting except the default control with breakpoints no closer than
1 ns, which reaches 4.3 to 6.0 mV at typ.

The trapezoidal setting with the 2 ns breakpoints alone again makes 15 wrong
latch decisions at slow_cold, as in the section above. With breakpoints
every 0.1 ns up to 2 ns after each CLK edge, the steps across the
StrongARM's regeneration stay short, and the latch bench reads 0 wrong
decisions with margins of 10.440, 19.213 and 7.152 ns at typ, slow_cold and
fast_hot. That setting is therefore adopted: ``method=trap trtol=2 klu`` in
both configurations, the 0.1 ns and 2 ns breakpoints in
``benches/breakpoints.inc``, and the 5 ns cap of every deck, which is
unchanged. The supply bench's decks add ``trtol=1`` and their 1 ns cap to
the configuration's options and take the same fixture, so they now run
trapezoidal with these breakpoints as well. Their own checks have not been
rerun with it.

The forced runs' own comparator, which drives only V_LATCH and VB_LATCH,
latched the other way than the drive in 0 to 30 of the 351 cycles, and the
reference's in 0, 8 and 10 at typ, slow_cold and fast_hot. The forced path
is therefore not at every decision one that the loop itself would take, since
the closed loop ran with the previous setting. Both runs of a comparison see
the same drive, so the difference of their steps is not affected.

The cpu bench ran side by side, once on a copy of 976f8e9 and once at
089e901 (``signoff sim records/jolcif.toml cpu --corner typ``, int1
extracted, 40 cycles, beside one forced run and other work).

.. list-table:: cpu bench at typ, side by side
   :header-rows: 1

   * - Setting
     - CPU per cycle
     - Points (rejected)
     - Newton iterations
   * - gear trtol=2, 2 ns breakpoints, 5 ns cap
     - 1.224 s
     - 20,187 (5,375)
     - 89,837
   * - trap trtol=2, 0.1 ns breakpoints, 5 ns cap
     - 1.107 s
     - 21,897 (2,866)
     - 81,629

The cycle costs 0.90 of the previous setting's in the cpu bench, and 0.82 to
0.88 in the swing runs above.

With the adopted setting at 32dc350, ``signoff sim signoff/jolcif.toml loop1
loop2 startup power --corner typ`` (int1 extracted) read 79.11 dB and
86.90 deg for the first OTA, 75.30 dB and 76.09 deg for the second, 5.41 mV
and 65.45 uW, and ``signoff sim signoff/jolcif.toml swing --corner typ`` read
a waveform peak of 0.4068 FS and a fit_gain of 1.0324, against 79.11 dB,
86.90 deg, 75.30 dB, 76.09 deg, 5.46 mV, 65.42 uW, 0.4067 FS and 1.0324 with
the setting of a2ee9e0 above. The swing bench read 0.3983 FS and 0.9915 at
slow_cold and 0.4409 FS and 1.0317 at fast_hot, against 0.399 FS and 0.991,
and 0.441 FS and 1.032, in the clean-clone CI of 9b38a82. The sine, level,
model and supply benches have not been run with the adopted setting yet.
