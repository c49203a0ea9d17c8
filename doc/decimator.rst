Decimator
=========

The decimator (``rtl/sinc3.sv``) turns the modulator's bitstream into 16-bit
words at 1/64 of the clock rate. It is a sinc3 filter built as three
integrators at the bit rate and three combs at the word rate, all clocked on
the rising edge of CLK, which is where DOUT is valid. An input bit of 1 counts
as +1 and a 0 as -1.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - 2 MHz modulator clock, rising edge active
   * - ``reset``
     - input
     - synchronous, active high
   * - ``din``
     - input
     - bitstream (DOUT of the modulator)
   * - ``dout[15:0]``
     - output
     - signed output word
   * - ``valid``
     - output
     - high for one clock cycle after each new word

Scaling and clamp
-----------------

Each word is the sum of the last 190 bits weighted by the sinc3 impulse
response (the 64-sample boxcar convolved with itself twice). The weights add
up to 64^3 = 2^18, so the sum lies between -2^18 and +2^18. The word is that
sum shifted right by 3 (rounded toward minus infinity) and saturated to the
signed 16-bit range, so a bitstream mean of m gives about m x 32768. A run of
ones gives +2^15, which is clamped to 32767, and a run of zeros gives exactly
-32768. The registers are 20 bits wide and wrap, which is exact because the
result fits in 20 bits.

Latency and reset
-----------------

Count the rising edges of CLK from the first one that samples ``reset`` low
(edge 0). ``valid`` is high after edges 64j + 63, and the word then on ``dout``
sums the bits sampled at edges up to 64j + 60, so the newest bit in a word is
three clock cycles old.

You must hold ``reset`` high over at least one rising edge of CLK. It clears
the integrators, the combs, the word counter, ``dout`` and ``valid``, whatever
``din`` is meanwhile. The filter then behaves as if every bit before edge 0
were zero, so the first three words (j = 0 to 2) are partial sums and word 3
is the first that spans 190 bits.

Testbench
---------

``make decimator`` runs ``benches/decimator.tcl`` through ``signoff sim``. It
compiles and runs two testbenches in Icarus, each with the real-number model
(``model/jolcif_model.sv``) as the bit source:

- ``benches/decimator_tb.sv`` feeds the filter 8704 bits of the model's record
  (-3 dBFS on bin 19 of 8192), then 320 ones and 320 zeros, so that both ends
  of the output range are reached by whole words. Its reference is the direct
  190-tap convolution of the sampled bits with the sinc3 weights in 64-bit
  integers, shifted and clamped, and placed by the testbench's own count of
  clock edges. Every word is compared bit-exact. A word that differs, a
  ``valid`` at the wrong edge, a missing word or an unknown input bit each
  adds one to ``mismatches``.
- ``benches/decimator_reset_tb.sv`` first checks that the outputs are unknown
  before reset (otherwise it could not see a missing reset), holds reset over
  one rising edge with ``din`` unknown, and counts the unknown output bits
  (x or z) after each of the next 264 rising edges (``unknown_bits``).

The bench writes the bitstream (+1 or -1) and the output words, one value a
line, to ``decimator_bits.txt`` and ``decimator_words.txt`` in its run
folder. It exits non-zero when a compile or run fails or a count can't be
read.

.. list-table:: ``signoff sim signoff/jolcif.toml decimator --out build/scratch/decimator`` (model and Icarus)
   :header-rows: 1

   * - Figure
     - Value
   * - bits fed
     - 9344
   * - words compared
     - 146 (3 at 32767, 3 at -32768)
   * - ``mismatches``
     - 0
   * - ``unknown_bits``
     - 0 (17 before reset)

The planted fault ``tests/faults/sinc3_clamp_bound.patch`` moves the clamp
bound from 32767 to 32768, so the sum of a run of ones wraps to -32768. On a
patched copy of the tree the same command read ``mismatches = 3`` (the three
words in the run of ones).

Flow
----

``make flow`` runs ``flow/run.tcl``, which takes the filter through the stock
OpenROAD flow on sky130hd with ``flow/config.mk`` and
``flow/constraint.sdc``, writing everything into the run folder. The flow
repairs timing at two corners (``CORNERS = slow fast``) with a hold margin of
0.1 ns. The script then times the routed design with ``flow/timing.tcl`` in
OpenROAD, reading the extracted SPEF and the SDC again, and prints the worst of
setup and hold slack at each corner. The figures are read from the flow's
detailed-route log (the last violation count and the last antenna check) and
from the timing report, by the procedures in ``flow/report.tcl``
(tests in ``tests/flow.test``). A missing report or an unparsed line fails
the bench.

The SDC constrains a 500 ns clock and derates every cell and net delay by 5%,
early and late. DOUT of the modulator changes after the falling edge of CLK
plus the comparator delay, so ``din`` and ``reset`` carry a maximum input
delay of 0.6 of the period. Their minimum input delay is 0, which is
pessimistic for hold. The outputs carry a maximum output delay of 0.2 of the
period.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Liberty
   * - slow
     - ``sky130_fd_sc_hd__ss_100C_1v60``
   * - fast
     - ``sky130_fd_sc_hd__ff_n40C_1v95``

Note that the slow Liberty lies beyond the specification's range (100 C
against 85 C, 1.60 V against 1.62 V), and the fast one stops at 1.95 V, the
highest supply of the kit's ff views, against 1.98 V. One extraction, with
the platform's OpenRCX rules, is read at both corners, so the corners differ
only in their cell delays.

.. list-table:: ``signoff sim signoff/jolcif.toml flow --out build/scratch/flow`` (OpenROAD)
   :header-rows: 1

   * - Figure
     - Value
   * - ``violations`` (routing DRC plus antenna)
     - 0
   * - setup slack, slow
     - 194.569 ns
   * - hold slack, slow
     - 0.373 ns
   * - setup slack, fast
     - 198.343 ns
   * - hold slack, fast
     - 0.089 ns
   * - ``slack_slow_ns``
     - 0.373
   * - ``slack_fast_ns``
     - 0.089
   * - cells
     - 143 flip-flops, 3863 instances with fill and taps
   * - core
     - 23402 um^2, 46% used
   * - wall time on 2 cores
     - 164 s

The worst setup path runs from ``din`` into the first integrator, so its slack
is set by the input delay. The worst hold path at the fast corner runs from
``din`` too, through the input buffer that the flow sized to a delay cell
(``sky130_fd_sc_hd__clkdlybuf4s15_1``).
