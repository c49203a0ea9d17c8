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

The supply bench at 1 ns
------------------------

The choice above was made on the schematic before the first integrator was
drawn. With the extracted first integrator, the supply bench at 10 ns read
46.45 dB in its worst mismatch sample, and four samples carried about
0.4 mV of tone near 16 kHz in their quiet-supply run. The bench now caps its
step at 1 ns in all three of its runs. The table compares the samples at typ
(int1 extracted, seeds as signoff sets them):

- 10 ns: the clean-clone CI run of commit ffabc89.
- 1 ns: ``signoff sim signoff/jolcif.toml supply --corner typ --samples 8``
  with the bench as committed.
- 0.3 ns: for samples 5 and 6, copies of the decks of the 1 ns run with only
  the cap of the three ``tran`` lines changed, run alone with the start-up
  file that signoff writes. For samples 1 and 7, copies of the 10 ns decks
  of an earlier ``signoff sim`` run on the same circuit with the cap changed,
  run with ngspice's HSPICE compatibility mode only; at 1 ns those copies
  read 72.19 and 72.21 dB, as the bench does.

.. list-table:: Supply rejection at typ (dB)
   :header-rows: 1

   * - Sample
     - 10 ns
     - 1 ns
     - 0.3 ns
   * - nominal
     - 71.33
     - 71.55
     -
   * - 1
     - 72.75
     - 72.19
     - 71.92
   * - 2
     - 71.42
     - 71.96
     -
   * - 3
     - 71.23
     - 71.36
     -
   * - 4
     - 59.41
     - 69.77
     -
   * - 5
     - 56.38
     - 68.49
     - 66.37
   * - 6
     - 66.25
     - 65.76
     - 65.92
   * - 7
     - 46.45
     - 72.21
     - 72.08
   * - 8
     - 71.00
     - 71.11
     -

At 1 ns the quiet-run tone is 0.015 to 0.029 mV in samples 1 to 3, 7 and 8
and 0.39 to 0.43 mV in samples 4 to 6. At 0.3 ns samples 5 and 6 keep
0.43 and 0.39 mV, so that tone is the loop's own, set by the offset of those
samples, and the quiet-run subtraction removes it. The 0.3 ns figures lie
within 2.2 dB of the 1 ns ones and at least 15.9 dB above the row's 50 dB.
The rows judge the 1 ns figures. The supply bench was checked against a
cap 3.3 times smaller, not ten times: a 0.3 ns run of one sample took about
an hour, and a 0.1 ns run was not made.

A 1 ns supply run took 24 to 32 minutes of wall time with eight simulations
sharing the 8-core machine, about as long as the 10 ns runs earlier that
day under a similar load; the CPU time of the two caps was not measured
separately.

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
