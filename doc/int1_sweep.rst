First integrator sweep
======================

The first integrator takes the DAC charge at p2d. The Cs1 bottom plate then
moves to VREFP or VREFN by up to 0.77 V per side, through a poly resistor of
two res_high_po_0p35 segments (46.5 kohm each) that spreads the step over
about 15 ns. The first OTA must follow that step closely, because the swing
row bounds its whole waveform, and it must finish the transfer within p2,
because the charge left behind is what the supply and mismatch turn into an
input error. The OTA speed is set by IB1, which the bias tree builds from
cascoded mirror units of 1 uA. The landed design gives the first OTA two
units (2 uA).

The sweep varies IB1, the DAC resistor and a load of MIM units from each
Cs1 bottom plate to VSS, and runs the swing, supply and loop1 benches on
each variant. Every figure of the sweep comes from the schematic.

Running the sweep
-----------------

``make sweep-int1`` runs the default list. To run a part, pass the options
in ``SWEEP``, for example::

    make sweep-int1 SWEEP="-points '4:93:3' -benches mismatch"

A point is written as ``IB1:R`` or ``IB1:R:UNITS``. IB1 is in uA (one
mirror unit for each microampere), R is the DAC resistor in kohm (rounded
to whole segments of 46.5 kohm) and UNITS is the number of 5x5 um MIM units
from each bottom plate to VSS (default 0).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Option
     - Effect
   * - ``-points``
     - the points to run (default ``2:93 4:93 2:93:3 4:93:3``)
   * - ``-corners``
     - the corners to run (default ``typ slow_cold fast_hot``)
   * - ``-benches``
     - any of ``swing supply mismatch loop1 power``. ``mismatch`` runs the
       supply bench at typ over the fixed-seed samples and gives the nominal
       typ figure too, and ``power`` runs at typ only.
   * - ``-samples``
     - mismatch samples (default 8)
   * - ``-cores``
     - simulations at once, 1 to 8 (default 2)
   * - ``-report``
     - prints the table from the logs already there and runs nothing

For each point the script writes the changed netlists (bias.spice with the
IB1 units, sc1.spice with the resistor chain and the bottom-plate units)
next to copies of the other leaf cells in ``build/sweep/int1/POINT/``, and a
configuration ``build/sweep/int1/sweep.toml`` made from
``signoff/jolcif.toml`` with its schematic path pointed there. It then runs
``signoff sim`` once per point, bench and corner, keeps each log beside the
netlists, prints the table and writes it to ``build/sweep/int1/table.rst``.
Runs from earlier parts stay in the table, so you can run the sweep in
parts.

Note that the sweep simulates int1 from its leaf schematics
(``spice/int1.spice`` with ota, cmfb and the sc1 variant) and not from the
drawn cell, because the extracted int1 would hide the sc1 variants. The
mismatch samples use fixed seeds, but each draw belongs to a device in
netlist order, so a point that adds devices draws a different set of eight
samples. Compare the worst samples of two points with that in mind.

Results
-------

``make sweep-int1`` has not been run through on the circuit as it stands,
so its table is not given here. The points below were run one by one with
``signoff sim`` on 2026-12-23, each on the circuit of its day, and all of the
supply figures come from the supply bench before it gained its quiet-supply
run (doc/failures.rst), so a sample whose loop tone falls near 16 kHz reads
low in them.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 14 28 28

   * - IB1 (uA)
     - R (kohm)
     - Cb units
     - Netlist
     - Waveform peak (FS), typ, slow_cold, fast_hot
     - Mismatch worst (dB)
   * - 2
     - 93
     - 0
     - schematic
     - 0.541, 0.505, 0.539
     - 53.9 (of eight)
   * - 4
     - 93
     - 0
     - schematic
     - not run alone
     - 51.2 (of eight)
   * - 4
     - 93
     - 3
     - schematic
     - not run
     - 69.4 (the one sample that read 51.3 dB at 4 uA with 0 units)
   * - 4
     - 93
     - 0
     - extracted
     - 0.443, 0.403, 0.401 (CI run of commit c247186)
     - 38.9 (of six)

Where the supply tone enters
----------------------------

With IB1 at 4 uA the waveform peak met the swing row at every corner, but
supply_mismatch stayed near its 50 dB limit. The path was found on one
sample (the worst of a 4 uA run, schematic with the estimated wire loads,
Gear integration without trtol) by giving parts of the supply bench a quiet
supply, or a second clock generator on a quiet supply, while the rest saw
the 50 mV tone. The mismatch draws do not change between these runs, because
only sources are added. The figures come from the supply bench before its quiet-supply
run.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Run
     - Rejection (dB)
   * - every block on the tone
     - 51.3
   * - clock generator on a quiet supply
     - 70.8
   * - int1 (ota, cmfb, sc1) on a quiet supply
     - 52.0
   * - comparator on a quiet supply
     - 51.4
   * - bias tree on a quiet supply
     - 51.5
   * - second clock generator added on a quiet supply, unused
     - 52.5
   * - CMFB phases from the quiet generator
     - 51.2
   * - sc1 p1 and p1b from the quiet generator
     - 51.9
   * - sc1 p2 and p2b from the quiet generator
     - 64.0
   * - sc1 p1d and p1db from the quiet generator
     - 54.1
   * - DAC resistor shorted
     - 59.9
   * - DAC resistor cut to one segment
     - 54.2
   * - three MIM units from each bottom plate to VSS
     - 69.4

The tone enters through the p2 drive of the summing-node switches. When p2
falls, the Cs1 bottom plate is still tied to the reference through the DAC
resistor, so the top plate has no low-impedance path at the switching
instant and the switch charge lands on Ci1. How that charge splits follows
the edge of p2, which the supply moves, and the threshold mismatch of the
switches makes the split differ between the two sides. A larger resistor
leaves the top plate floating more completely, which is why 186 kohm and
279 kohm failed supply_mismatch earlier. Three MIM units (about 160 fF) from
each bottom plate to VSS hold the bottom plate while p2 opens. They also
slow the DAC edge, so the first OTA tracks the step with less wrong-way
dip.

Choice
------

IB1 is 4 uA, the DAC resistor stays at 93 kohm, and each Cs1 bottom plate
carries three MIM units to VSS. The current brings the waveform peak under
the 0.5 FS of the swing row at every corner. The bottom-plate units hold the
plate while p2 opens. With the drawn cell, the switching nets were also moved
a gap away from the bottom plates (doc/failures.rst). The figures of the
circuit as built are in the README.
