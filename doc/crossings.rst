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
with the first integrator extracted. The supply and latch rows come from
the present settings (trapezoidal integration with the 0.1 ns breakpoints,
and the supply bench's 40 + 125-cycle record with Gear, ``trtol=2`` and a
1.667 ns cap): ``signoff sim crossings/jolcif.toml supply latch --corner
slow_cold_low_rc,fast_hot_low_vdd,fast_hot_high_rc --samples 0 -j 4`` at
3d052ac, the supply bench at fast_hot_low_vdd again at b36accc (see below),
and slow_cold from the clean-clone CI of b36accc. The loop and
startup rows were not run again. They come from runs on 2026-12-23 with the
setting of that day (Gear, ``trtol=1``, 10 ns cap): the startup row from
``make crossings CROSSING_JOBS=4``, and the loop rows from ``signoff sim
crossings/jolcif.toml loop1 loop2 --corner
slow_cold_low_rc,fast_hot_low_vdd,fast_hot_high_rc --samples 0`` and, for
slow_cold, ``signoff sim signoff/jolcif.toml loop1 loop2 --corner
typ,slow_cold,fast_hot --samples 0``.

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
     - 56.06
     - 62.79
     - 65.21
     - 73.00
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
     - 19.21
     - 14.90
     - 10.73
     - 9.17

Every crossing meets its rows. The forced runs' comparator decided as
driven at every decision at the three crossings (``latch_left_drive`` 0).
At fast_hot_low_vdd the supply bench first stopped: V left the operating
point at about VDD/2 and crossed it twice within 0.13 ns at 50.8 ns, before
the first decision, and the driver builder refused the pulse. The drivers
now hold such a pulse in the first cycle, which no read instant sees, and
the bench then read 65.21 dB. The latch bench made no wrong decision at the
crossings (``wrong_decisions`` 0).

On 2026-12-23 the closed-loop supply bench, with its quiet-supply run
subtracted, read 59.61, 63.38, 70.45 and 71.54 dB at a 1 ns cap and 59.04,
62.41, 71.13 and 71.25 dB at a 10 ns cap. Those figures are not comparable
with the table, because the closed-loop runs parted at slow_cold and their
records held a fraction of the tone's period (``doc/accuracy.rst``, The
supply bench record).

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
