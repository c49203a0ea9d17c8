Datasheet plots
===============

JOLCIF is a second-order single-bit CIFF delta-sigma modulator with a 2 MHz
clock and a 16 kHz band (OSR 64). Its full scale (FS) is the differential
reference VREFP - VREFN = 0.9 V, and the bitstream reads as +1 or -1. The
plots below show the first integrator at work, the loop gain of both
integrators, and the output spectra of the transistor circuit and of the
real-number model. Every plot comes from one run at typ (tt, 1.8 V, 27 C), and
its title or legend says whether the data comes from the model, from the
schematic or from the extracted first integrator. In every transistor run
int1 is simulated from its extracted layout and every other block from its
schematic.

Making the plots
----------------

You remake one plot with ``make doc/NAME.png`` and all of them with ``make
plots``. The generators are in ``doc/plots/`` and run on ``/usr/bin/python3``.
When that Python cannot import matplotlib and numpy, the targets install
``python3-matplotlib`` and ``python3-numpy`` from Debian first. A missing run
is made with ``signoff sim signoff/jolcif.toml BENCH --corner typ --out
build/plots/BENCH``, and an existing one is reused, so you delete its folder
under ``build/plots/`` to run it again. Each generator prints the run folder
it read. The PNG files are generated and committed with their generators.

.. list-table::
   :header-rows: 1

   * - Plot
     - Generator
     - Data
     - Circuit
   * - ``doc/swing_waveform.png``
     - ``swing_waveform.py``
     - ``build/plots/swing`` (swing bench)
     - transistors
   * - ``doc/loop_gain.png``
     - ``loop_gain.py``
     - ``build/plots/loop1``, ``build/plots/loop2``
     - transistors
   * - ``doc/sine_spectrum.png``
     - ``sine_spectrum.py``
     - ``build/plots/sine``, and ``build/model/`` when present
     - transistors, model overlay
   * - ``doc/model_spectrum.png``
     - ``model_spectrum.py``
     - ``build/plots/model`` (model bench)
     - model
   * - ``doc/model_amplitude.png``
     - ``model_amplitude.py``
     - ``build/model/amplitude.csv`` (``make model-amplitude``)
     - model
   * - ``doc/int1_layout.png``
     - ``doc/int1_layout.py``
     - ``build/layout/int1.gds``
     - drawn layout

First integrator waveform
-------------------------

``doc/swing_waveform.png`` shows the differential first-integrator output
v(xdut.i1p) - v(xdut.i1n) in FS over six clock cycles around its largest
excursion, with phase 1 shaded and the 0.5 FS swing limit drawn. The DAC step
at p2d is the short kick at the start of each phase-2 transfer. The data comes
from the swing bench (-3 dBFS at 4.4 kHz, input peak at cycle 200), run with
``signoff sim signoff/jolcif.toml swing --corner typ --out build/plots/swing``.
That run read a waveform peak of 0.4068 FS and a settled peak of 0.4043 FS.

Loop gain
---------

``doc/loop_gain.png`` shows the magnitude and phase of the loop gain of each
integrator with CLK held low, as the loop1 and loop2 benches measure it after
20 cycles in the modulator's loop. The data comes from ``signoff sim
signoff/jolcif.toml loop1 --corner typ --out build/plots/loop1`` and the same
command for loop2. The benches write the loop-gain vectors to ``loopgain.raw``
in their run folders. The runs read 79.1 dB DC gain, 7.38 MHz and 86.9 deg of
phase margin for int1, and 75.3 dB, 12.7 MHz and 76.1 deg for int2.

Transistor spectrum
-------------------

``doc/sine_spectrum.png`` shows the spectrum of the 1024-bit DOUT record of the
sine bench (-3 dBFS on bin 2, 3.9 kHz, after 64 cycles of settling), with a
Hann window and 0 dBFS for a full-scale sine. The 16 kHz band edge is marked.
The data comes from ``signoff sim signoff/jolcif.toml sine --corner typ --out
build/plots/sine``, which took 30 minutes on one core and read an in-band SNDR of
67.45 dB. When ``make model-sine`` has left a model bitstream of the same
record in ``build/model/`` (a file named ``sine*bits*.txt``), the model's
spectrum is drawn beneath the transistor spectrum, and the legend gives the
spread of the model's SNDR over the seeds in ``build/model/sine_seeds.csv``. Seed 1
of the model reads 64.20 dB on this record, and the 20 seeds read 62.6 to
72.0 dB.

Model spectrum
--------------

``doc/model_spectrum.png`` shows the 8192-point spectrum of the real-number
model at typ parameters (-3 dBFS on bin 19, 4.6 kHz, Hann window). The data is
``model_bits.txt`` from ``signoff sim signoff/jolcif.toml model --corner typ
--out build/plots/model``, which characterises the blocks at typ before it runs
the model. The last 8192 bits of that file are used. That run took 162 s of
CPU and read an in-band SNDR of 66.23 dB.

SNDR against amplitude
----------------------

``doc/model_amplitude.png`` shows the in-band SNDR of the model against the
input amplitude from -60 to 0 dBFS, with the specification's 56 dB at
-3 dBFS marked. The data is ``build/model/amplitude.csv`` from ``make
model-amplitude``. The generator takes the one column whose name contains
"amplitude" and the one whose name contains "sndr". The SNDR rises
to 65.7 dB at -3 dBFS and falls to 40.2 dB at 0 dBFS.
