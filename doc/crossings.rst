Corner crossings
================

The locked corners pair slow transistors with high resistance and
capacitance at 1.62 V and -40 C, and fast transistors with low resistance
and capacitance at 1.98 V and 85 C. The ranges of the specification allow
other pairings, and each block's shortest bench is run once at those
crossings. These runs are outside CI and the figures are recorded here.

Corners
-------

``crossings/jolcif.toml`` includes ``signoff/jolcif.toml``, so it has the
same cells, benches, integration options and rows, and adds three corners.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 16

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - R and C
   * - slow_cold (locked)
     - ss
     - 1.62
     - -40
     - high
   * - slow_cold_low_rc
     - ss
     - 1.62
     - -40
     - low
   * - fast_hot_low_vdd
     - ff
     - 1.62
     - 85
     - low
   * - fast_hot_high_rc
     - ff
     - 1.98
     - 85
     - high

The two passive crossings keep the supply and temperature of the locked
corner whose transistors they share, so each one differs from it in the
passives alone. Slow transistors at 1.62 V are the slowest and have the
least headroom, and low R and C give them the fastest DAC edge and the
lightest loads. Fast transistors at 1.98 V and 85 C have the lowest OTA
gain and the most leakage, and high R and C give them the slowest DAC edge
and the heaviest loads.

Running the crossings
---------------------

``make crossings`` runs loop1, loop2, supply and startup, and latch once
the configuration has it, at the four corners above, two simulations at a
time and without mismatch samples. It prints the rows that signoff judges,
then a table of every figure by corner, which it also writes to
``build/crossings/table.rst``. The first integrator is simulated from its
extracted layout, as in ``signoff/jolcif.toml``.

Results
-------

The table gives the rows at the four corners of ``crossings/jolcif.toml``,
from two runs on 2026-12-23 with the first integrator extracted. Every row
but supply comes from ``make crossings CROSSING_JOBS=4``. The supply row
comes from ``signoff sim crossings/jolcif.toml supply --corner
slow_cold,slow_cold_low_rc,fast_hot_low_vdd,fast_hot_high_rc --samples 0``,
run after the supply bench gained its quiet-supply run
(doc/failures.rst), and the first run's supply figures are given below it.

.. list-table::
   :header-rows: 1
   :widths: 28 10 14 16 16 16

   * - Row
     - Unit
     - slow_cold
     - slow_cold_low_rc
     - fast_hot_low_vdd
     - fast_hot_high_rc
   * - supply
     - dB
     - 59.04
     - 62.41
     - 71.13
     - 71.25
   * - ota1_gain
     - dB
     - 78.69
     - 78.69
     - 65.12
     - 78.78
   * - ota1_phase_margin
     - deg
     - 90.42
     - 90.01
     - 87.39
     - 86.66
   * - ota2_gain
     - dB
     - 75.87
     - 75.07
     - **7.56, missed**
     - 73.64
   * - ota2_phase_margin
     - deg
     - 83.05
     - 78.15
     - 196.48
     - 78.10
   * - startup
     - mV
     - 7.27
     - 7.31
     - 4.81
     - 8.71
   * - latch_changes
     -
     - 0
     - 0
     - 0
     - 0
   * - latch_deadline
     - ns
     - 19.23
     - 14.94
     - 10.75
     - 9.17

With the supply bench before its quiet-supply run, the supply row read
44.87, 65.62, 71.79 and 68.44 dB. At slow_cold the loop of the bench then
carried its own tone near 16 kHz, which the quiet run now removes (0.23 mV
of it remains in the quiet run at slow_cold).

The second OTA at fast_hot_low_vdd
----------------------------------

The one row missed is ota2_gain at ff, 85 C and 1.62 V. The loop2 bench
settles the loop open for 20 cycles and then measures each OTA about its
settled state. At this crossing the starting operating point put both
integrator outputs near the rails, the first integrator settled 0.14 V
apart, and the second integrator integrated that difference open-loop until
its outputs sat at 0.04 and 1.60 V. The OTA was then measured with its
output stage in triode.

The following runs point at the bench and not at the second OTA:

- A scratch copy of the same deck, with the outputs tied to the common mode
  through 10 Mohm in the starting operating point (1 TH holds that link in
  the transient), read 71.7 dB and 76.7 deg at this crossing.
- The same change in ``benches/loopfixture.inc``, run through ``signoff sim
  crossings/jolcif.toml loop1 loop2`` at the four corners, read 22.9 dB at
  this crossing and 72.5 to 76.9 dB at the other three. The second
  integrator still left the rail only slowly within the 20 cycles, so the
  change was not kept.
- The swing bench at this crossing (``signoff sim crossings/jolcif.toml
  swing --corner fast_hot_low_vdd``), where the modulator loop is closed,
  read a fitted gain of 0.992 and a first-OTA waveform peak of 0.429 FS.

The case is listed in ``signoff/pending`` as a crossing left open, until the
loop benches start from a defined integrator state.
