JOLCIF datasheet
================

JOLCIF is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator on SKY130 for the 16 kHz baseband of a sub-GHz
receiver. It runs at a 2 MHz clock (OSR 64) from the shared 1.8 V supply
between -40 and 85 C. The loop is a chain of two delaying integrators with
weighted feed-forward summation (CIFF) and an input feed-forward path, so
both integrators carry only shaped quantization error. The noise transfer
function is (z-1)^2/(z^2-1.25z+0.5). Full scale (FS) is VREFP - VREFN =
0.9 V differential, and the bitstream DOUT reads as +1 (high) or -1 (low).
A sinc3 decimate-by-64 filter (``rtl/sinc3.sv``) turns DOUT into 16-bit
words at 31.25 kHz.

::

  INP/INN -+---------------------------------------------- c0 = 1 ----+
           |                                                          v
           +-(+)-> int1, a1 = 0.3 -+-> int2, a2 = 2/3 -- c2 = 1.25 -> summer -> comparator -+-> DOUT -> sinc3 -> 16 bit
              ^                    +------------------------ c1 = 2.5 --^                   |
              +------------- 1-bit DAC (VREFP/VREFN) on Cs1 <-------------------------------+

Pinout
------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
   * - VDD, VSS
     - supply
     - 1.8 V (1.62 to 1.98 V)
   * - INP, INN
     - input
     - VCM plus or minus up to FS/2 each, through 1 kohm per side
   * - VREFP, VREFN
     - input
     - 1.35 V and 0.45 V
   * - VCM
     - input
     - 0.9 V
   * - IBIAS
     - input
     - 2 uA into the pin
   * - CLK
     - input
     - 2 MHz, 0 to VDD, phase 1 while high
   * - DOUT
     - output
     - bitstream, high reads as +1, valid at the rising edge of CLK

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - typ
     - tt
     - 1.8 V
     - 27 C
     - nominal
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high R and C
   * - fast_hot
     - ff
     - 1.98 V
     - 85 C
     - low R and C

Specification
-------------

Every figure comes from the ``signoff run signoff/jolcif.toml`` of
``.ci/run`` in a clean clone of commit b36accc (2026-12-25, 8 cores), with
trapezoidal integration and the supply bench's 40 + 125-cycle record. "Transistors"
means int1 from its extracted layout and every other block from its
schematic with estimated wire loads. Model rows use block parameters that
the model bench simulates at the same corner. An empty cell is a corner that
the row does not run.

.. list-table::
   :header-rows: 1
   :widths: 18 30 14 11 11 11 14

   * - Row
     - Figure
     - Limit
     - typ
     - slow_cold
     - fast_hot
     - Source
   * - function_typ
     - in-band SNDR, -3 dBFS sine, 1024 points
     - at least 56 dB
     - 67.63 dB
     - 
     - 
     - transistors
   * - function
     - fitted signed gain, swing record
     - 0.95 to 1.05
     - 1.032
     - 0.992
     - 1.032
     - transistors
   * - level
     - bitstream mean, half-scale DC
     - 0.48 to 0.52
     - 0.500
     - 0.505
     - 0.500
     - transistors
   * - level_agreement
     - model mean against transistors
     - at most 0.015
     - 0.005
     - 0.005
     - 0.000
     - model, transistors
   * - swing
     - first-OTA waveform peak
     - at most 0.5 FS
     - 0.407 FS
     - 0.398 FS
     - 0.441 FS
     - transistors
   * - supply
     - rejection, 50 mV 16 kHz supply tone
     - at least 50 dB
     - 71.0 dB
     - 56.1 dB
     - 65.9 dB
     - extracted int1
   * - supply_mismatch
     - the same, worst of 8 samples
     - at least 50 dB
     - 68.8 dB
     - 
     - 
     - extracted int1
   * - ota1_gain
     - first OTA DC gain
     - at least 55 dB
     - 79.1 dB
     - 78.6 dB
     - 78.8 dB
     - extracted int1
   * - ota1_phase_margin
     - first integrator loop
     - at least 55 deg
     - 86.9 deg
     - 90.4 deg
     - 86.5 deg
     - extracted int1
   * - ota2_gain
     - second OTA DC gain
     - at least 55 dB
     - 75.3 dB
     - 76.1 dB
     - 73.6 dB
     - transistors
   * - ota2_phase_margin
     - second integrator loop
     - at least 55 deg
     - 76.1 deg
     - 83.0 deg
     - 75.7 deg
     - transistors
   * - startup
     - output CM error after the supply ramp
     - at most 50 mV
     - 5.4 mV
     - 7.4 mV
     - 9.9 mV
     - transistors
   * - power
     - all bench sources
     - at most 150 uW
     - 65.5 uW
     - 
     - 
     - transistors
   * - resolution
     - SNDR, -3 dBFS on bin 19 of 8192
     - at least 56 dB
     - 69.27 dB
     - 62.73 dB
     - 67.74 dB
     - model
   * - resolution_stretch
     - the same (gates nothing)
     - at least 64 dB
     - 69.27 dB
     - 62.73 dB, missed
     - 67.74 dB
     - model
   * - supply_spur_stretch
     - 20 mV 1 kHz supply tone (gates nothing)
     - at most -70 dBFS
     - -74.2 dBFS
     - -62.4 dBFS, missed
     - -84.9 dBFS
     - model
   * - decimator
     - words unlike the direct convolution
     - 0
     - 0
     - 
     - 
     - model, Icarus
   * - decimator_reset
     - unknown output bits after reset
     - 0
     - 0
     - 
     - 
     - Icarus
   * - flow_violations
     - routing DRC and antenna
     - 0
     - 0
     - 
     - 
     - OpenROAD
   * - flow_slack_slow
     - worst slack, ss_100C_1v60, 5% derate
     - at least 0 ns
     - 0.373 ns
     - 
     - 
     - OpenROAD
   * - flow_slack_fast
     - worst slack, ff_n40C_1v95, 5% derate
     - at least 0 ns
     - 0.089 ns
     - 
     - 
     - OpenROAD
   * - latch_changes
     - V changes outside its window (project row)
     - 0
     - 0
     - 0
     - 0
     - transistors
   * - latch_deadline
     - margin of V before p2d (project row)
     - at least 0 ns
     - 10.44 ns
     - 19.21 ns
     - 7.15 ns
     - transistors

Power by block
--------------

Mean power over 50 converting cycles at typ with a -3 dBFS 4.4 kHz input,
from ``signoff sim records/jolcif.toml power_blocks --corner typ`` (int1
extracted, the other blocks from their schematics, 2026-12-24). Each block
has its own supply source in that bench. The total equals the power row's
figure.

.. list-table::
   :header-rows: 1

   * - Block
     - Power
   * - first integrator (OTA, CMFB, switches), 4 uA bias
     - 43.4 uW
   * - second integrator, 1 uA bias
     - 10.6 uW
   * - clock generator
     - 5.2 uW
   * - IBIAS current (2 uA from VDD)
     - 3.6 uW
   * - bias mirror tree
     - 1.7 uW
   * - comparator, SR latch and DOUT buffer
     - 0.4 uW
   * - references and VCM
     - 0.4 uW
   * - summer, input and clock sources
     - under 0.01 uW
   * - DOUT flip-flop (bench load)
     - 0.06 uW
   * - total
     - 65.4 uW

Figure of merit
---------------

The Schreier figure of merit, SNDR + 10 log10(BW / P), with the model's
69.27 dB at typ, the 16 kHz band and the power row's 65.5 uW, is
69.27 + 83.88 = 153.2 dB. The SNDR is the model's and the power the
transistors', both from the CI run above.

Plots
-----

.. list-table::
   :header-rows: 1

   * - Plot
     - Shows
   * - ``doc/model_spectrum.png``
     - the model's spectrum on the resolution row's record at typ
   * - ``doc/sine_spectrum.png``
     - the transistor spectrum of the sine bench at typ, with the model's on
       the same record
   * - ``doc/model_amplitude.png``
     - the model's SNDR against input amplitude at typ
   * - ``doc/swing_waveform.png``
     - the first OTA output through its largest DAC step at typ
   * - ``doc/loop_gain.png``
     - the loop gain of each integrator in its integrating phase at typ
   * - ``doc/int1_layout.png``
     - the drawn first integrator

``doc/plots.rst`` names the run behind each plot.

Planted faults
--------------

Each fault is a patch that ``signoff run`` applies to a copy of the project.
It must turn a passing row or check into a failing one.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``int1_load_plates`` (``signoff/int1.toml``)
     - the first integrator's output-load units drawn with their plates
       swapped
     - LVS of the drawn first integrator
   * - ``ota2_cascode_bias``
     - the OTA's nmos output cascodes on the pmos cascode bias
     - ota2_gain (loop2 bench), the second OTA loses its DC gain
   * - ``ota1_bias_starved``
     - three of the four 1 uA mirror units of the first OTA's bias branch
       with their gates on VSS, so the first OTA runs at 1 uA
     - resolution (model bench), through the first OTA's gain, bandwidth,
       slew and supply rejection that the model takes from its block
       simulations
   * - ``sinc3_clamp_bound``
     - the decimator's clamp compares with 32768 in place of 32767, so a run
       of ones wraps to -32768
     - decimator (self-checking bench against the direct convolution)

Not verified, and known limits
------------------------------

- The transistor spectrum runs at typ only. The corners of the resolution
  row come from the model, whose parameters are simulated at each corner.
- One 1024-point transistor spectrum is one sample of a spread. The model on
  the same record moves by several dB over noise seeds (``doc/model.rst``),
  and a few microvolts change decisions of the transistor loop.
- The sampled noise is an estimate from ``.noise``. ngspice has no periodic
  noise analysis, and its devices are silent in transient.
- The 64 dB stretch row lies at or above the ideal loop's 63.6 dB for this
  noise transfer function and record, so it is not expected to hold at every
  corner.
- Only the first integrator is drawn. Every other block is simulated from
  its schematic with estimated wire loads, and the whole modulator has no
  layout yet.
- The drawn first integrator is not mirrored about one axis. In its
  extraction the Cs1 top-to-bottom-plate wiring is 23.6 fF on P against
  15.4 fF on N (about 5% more sampling capacitance on P), the DAC node on P
  couples 11.0 fF onto SP against 0.4 fF on N, INN couples 10.5 fF onto SN
  against 0.06 fF from INP onto SP, and SP has 60.3 fF to VSS against
  34.9 fF on SN. The cell is 318 x 194 um, with 3.2% of its area in MIM.
  Every row still passes on that extraction.
- The mismatch run covers the supply row at typ (8 seeded samples). No other
  row is run over mismatch.
- The model's supply coupling comes from a record of 8 + 32 cycles, which
  reads within 1 dB of the supply bench at typ but 3.6 and 4.0 dB above it at
  slow_cold and fast_hot (``signoff/pending``, model_supply_record). The
  supply bench's own record agrees exactly but doubles the model bench's
  CPU. The model's supply_spur_stretch run uses the 8 + 32 coupling
  (``doc/model.rst``).
- A supply tone also moves the DAC level, by a share that follows V. At
  common-mode input it leaves the band with the idle pattern, but with a
  signal the mean of V follows the input, and the product puts sidebands at
  the signal frequency plus and minus the tone's. The supply bench reads the
  share as ``supply_dac_gain`` (volts at the input per volt of supply, int1
  extracted): 0.0259, 0.0986 and 0.0088 at typ, slow_cold and fast_hot in
  the clean-clone CI of b36accc, which is 0.029, 0.110 and 0.0098 FS per
  volt. The model takes the share from its own 8 + 32 record (0.0285, 0.105
  and 0.0097 FS per volt in the same CI), and with a -3 dBFS sine and the
  20 mV 1 kHz tone its largest sideband reads
  -74.2, -62.4 and -84.9 dBFS at typ, slow_cold and fast_hot (the same CI,
  ``doc/model.rst``), so supply_spur_stretch is missed at slow_cold.
- That share is set by the DAC's settling through its 93 kohm resistor, not
  by the charge of its switches. Copies of the slow_cold forced decks of the
  former 20 + 24-cycle supply bench (``signoff sim signoff/jolcif.toml
  supply --corner slow_cold`` at a69c7f8, quiet and supply-tone runs, int1
  extracted, 0.100 as drawn) read
  ``supply_dac_gain`` 0.021 with the resistor at a quarter of its value,
  with the integrator gain fitted on the quiet run up from 0.309 to 0.339,
  so part of the DAC charge is still moving when phase 2 ends. With the
  clock generator on a quiet supply it read 0.0027, so the supply reaches
  that charge through the clock phases. The DAC switches' gate drives on a
  quiet supply left 0.092 and the bulks of their pmos devices 0.101. No
  circuit change is made for it.
- The supply bench's 40 + 125-cycle record agrees with a 250-cycle record
  within 0.5 dB at slow_cold, the row's smallest margin, and within 0.10 to
  0.30 of the supply-gain error that would move a 50 dB figure by 0.5 dB at
  the three corners and the two lowest samples. In dB it misses 0.5 dB at
  typ, fast_hot and sample 4, where the figure lies 16 to 21 dB above the
  row (``doc/accuracy.rst``, The supply bench record).
- At slow_cold the forced run's own comparator leaves the forced drive at
  13 of its decisions, each one where the closed loop's comparator decided
  alike on the same input, so that run is not exactly a path that the loop
  would take (``signoff/pending``, supply_forced_latch).
- The decimator is timed with the kit's ss_100C_1v60 and ff_n40C_1v95
  libraries. The slow one lies beyond the specification's 85 C and below its
  1.62 V, and the fast one is at 1.95 V against the specification's 1.98 V.
