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
from runs on 2026-12-23 with the first integrator extracted. The startup
and latch rows come from ``make crossings CROSSING_JOBS=4``. The loop rows
come from ``signoff sim crossings/jolcif.toml loop1 loop2 --corner
slow_cold_low_rc,fast_hot_low_vdd,fast_hot_high_rc --samples 0`` and, for
slow_cold, ``signoff sim signoff/jolcif.toml loop1 loop2 --corner
typ,slow_cold,fast_hot --samples 0``, both run after the loop benches began
to settle in the modulator's own loop (see below). The supply row comes from
``signoff sim crossings/jolcif.toml supply --corner
slow_cold_low_rc,fast_hot_low_vdd,fast_hot_high_rc --samples 0`` and, for
slow_cold, ``signoff sim signoff/jolcif.toml supply --corner
slow_cold,fast_hot --samples 0``, both with the supply bench's 1 ns step cap
(doc/accuracy.rst).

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
     - 59.61
     - 63.38
     - 70.45
     - 71.54
   * - ota1_gain
     - dB
     - 78.77
     - 78.82
     - 73.91
     - 78.77
   * - ota1_phase_margin
     - deg
     - 90.20
     - 89.68
     - 87.18
     - 86.67
   * - ota2_gain
     - dB
     - 76.11
     - 76.12
     - 72.85
     - 73.65
   * - ota2_phase_margin
     - deg
     - 83.00
     - 77.89
     - 76.70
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

With the 10 ns step cap and the quiet-supply run, the supply row read 59.04,
62.41, 71.13 and 71.25 dB. With the supply bench before its quiet-supply
run, it read 44.87, 65.62, 71.79 and 68.44 dB. At slow_cold the loop of the bench then
carried its own tone near 16 kHz, which the quiet run now removes (0.23 mV
of it remains in the quiet run at slow_cold).

The second OTA at fast_hot_low_vdd
----------------------------------

In the first ``make crossings`` run ota2_gain read 7.56 dB (and 196.48 deg)
at ff, 85 C and 1.62 V, and ota1_gain 65.12 dB. The loop benches then
settled for 20 cycles with the modulator loop open, and at this crossing the
second integrator integrated the first one's settled difference until its
outputs sat at 0.04 and 1.60 V, so the OTA was measured in triode. The
loop benches now settle in the modulator's own loop (benches/loopsettle.ngs)
and hold V, VB and CLK only for the AC analyses; the table above comes from
that bench. doc/failures.rst keeps the failure with its cause.
