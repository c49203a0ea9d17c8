Integration accuracy
====================

Every bench runs with Gear integration and ``trtol=1`` (``[spice] options``
in ``signoff/jolcif.toml``), and with a 10 ns time-step cap, except the
supply bench, which caps the step at 1 ns (see the last sections). Edges
made inside the circuit, such as the StrongARM reset and the DAC gate, are not
breakpoints. With ngspice's default truncation-error control (``trtol=7``) a
10 ns cap let steps cross the reset, and the latch then moved V and DOUT about
6 ns after the rising edge of CLK, outside the decision window. Tightening the
truncation-error control removes these changes at a lower cost than cutting
the cap.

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
smaller cap on the supply and sine benches, so the project keeps ``trtol=1``,
the cheapest setting checked on all of them.

The supply bench record
-----------------------

The supply bench (``benches/supply.tcl``) runs the extracted first
integrator with its clock generator and bias in two ngspice processes. A
closed-loop quiet run gives the decisions. Three runs then drive V and VB
with those decisions through 2 kohm from PWL sources with 1 ns edges, placed
where V and VB crossed VDD/2 in the closed loop and high at each run's own
supply. The comparator stays on I1 as a load. The three runs are quiet, with
the 50 mV 16 kHz supply tone, and with a 5 mV 16 kHz differential tone, all
with the input at common mode. Their DAC sequences are identical, so the
differences of their I1 steps hold the added tone alone. The PWL corners
fall on the ends of phase 2, where I1 is read, so that the solver steps onto
those instants. The forced quiet run must repeat the closed loop's
decisions, and its I1 must stay within 1 mV of the closed loop's
(``forced_departure_mv``), which shows that both processes drew the same
mismatch. Most of that departure arises in the first two cycles and then
stays. It read 0.10 to 0.54 mV in the bench's runs, but 0.94 mV at fast_hot
over 116 cycles, so a longer record would need a check on its drift rather
than its size.

The supply tone moves the DAC's charge by an amount that follows V (about
2% of the tone's share per state at typ and 10% at slow_cold, printed as
``supply_dac_gain``). It alternates with the idle pattern and enters the
band only through the mean of V, so the fit takes it apart: the steps of
each difference are fitted with sine and cosine at 16 kHz, the same two
multiplied by V, and V itself. A plain constant is not fitted. On records
of 24 to 48 cycles it is hard to tell from the cosine, and with it the
figure moved by up to 20 dB between windows of the same run.

Record and step cap
~~~~~~~~~~~~~~~~~~~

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

The bench does not meet the record check: against the 12 + 96 record it
reads 1.34 dB high at typ and 4.18 dB low at slow_cold, where 0.5 dB is
asked for. At slow_cold the supply's share in the steps of I1 is about
45 uV at its peak and does not follow a 16 kHz sine and cosine over the
108 cycles. A node that follows the supply is still settling from the
tone's start, so short windows read 51 to 53 dB and long ones 57 to 60 dB. A
settle of 20 cycles instead of 12 moved the 24-cycle figure by 1.8 dB at
slow_cold. A ramp added to the fit did not help (31.0 to 56.3 dB over the
same windows at slow_cold). Starting the tone at its peak with the operating
point made the start transient at typ about ten times larger, so the tone
starts at zero after 100 ns as before. At fast_hot the bench reads 0.29 dB
below the 20 + 96 record, within the check. The record check was not run on
the mismatch samples.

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

Against the closed-loop bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~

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

The loop benches settle 20 cycles in the modulator's loop at the 10 ns cap
before their AC analyses (benches/loopsettle.ngs). Copies of the loop2 decks
of ``signoff sim signoff/jolcif.toml loop1 loop2 --corner typ`` and of
``signoff sim crossings/jolcif.toml loop1 loop2 --corner
fast_hot_low_vdd`` (int1 extracted, int2 schematic), with only the settle's
cap cut to 1 ns, read 75.2554 dB and 76.0946 deg at typ against 75.2551 dB
and 76.0946 deg, and 72.8518 dB and 76.7041 deg at the crossing against
72.8501 dB and 76.7041 deg.

The KLU solver
--------------

Both configurations run with ``.options klu`` beside ``method=gear
trtol=1``. Before the change, the swing and supply benches at typ were run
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
