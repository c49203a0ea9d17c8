Verification
============

CI runs ``.ci/run`` in a clean clone: it installs make, then ``make check``
runs the Tcl tests (``tclsh tests/all.tcl``) and ``signoff run`` on
``signoff/int1.toml`` and ``signoff/jolcif.toml``, and last prints
``signoff/pending``. The int1 configuration signs off the drawn first
integrator (DRC, LVS, extraction, the loop1 rows on its extraction and its
layout fault). The jolcif configuration runs every bench at the three
corners, the supply bench over eight mismatch samples as well, and then its
three planted faults. signoff takes its job count from the CPU affinity, so
``taskset -c 0,1`` runs CI as a two-core machine would.

Machine speed
-------------

Machines of this kind differ in speed by more than two times, and the load
of other simulations costs as much again, so every CI time is scaled by the
``cpu`` bench of commit f9d6898 (40 cycles of the modulator at typ, int1
extracted), run in a separate clone with ``make cpu``. The slowest machine
seen reads 4.41 s a cycle alone and about 7 s with eight simulations sharing
it. An 8-core CI is held to 100 minutes scaled by 7 s over the bench read
with eight simulations sharing the machine, and a two-core CI is recorded
scaled by 2.1 s over the bench read alone (a goal of 110 minutes).

On 2026-12-25 the bench read 1.295 and 1.242 s a cycle alone on the machine
of the runs below (median 1.27 s) and 1.703 to 1.824 s, median 1.74 s, as
eight copies run at once. The scale factors are therefore 7 / 1.74 = 4.02
for the 8-core run and 2.1 / 1.27 = 1.65 for the two-core run.

CI time
-------

The clean-clone CI of commit b36accc ran on all 8 cores with an empty HOME
beside the shared folder, as ``time CI=true HOME=$(mktemp -d) bash .ci/run``.
It exited 0 after 27 min 16 s of wall time and 166.0 CPU minutes of user
time. The tests passed, int1.toml read SIGNOFF PASS, and jolcif.toml read
SIGNOFF PASS with 21 of 21 rows met in 1404 s and its three planted faults
caught in 195 s. Scaled by 4.02, that is about 110 minutes on the slowest
machine with eight simulations sharing it, over the 100 minutes that an
8-core CI must fit, so ``ci_slowest_machine`` stands in ``signoff/pending``.

The clean-clone CI of commit 1e92113, whose code differs from b36accc only
by the shared check of the step records and the supply fit, ran the same way
under ``taskset -c 0,1``, with nothing else on the machine. It exited 0
after 80 min 33 s of wall time and 157.3 CPU minutes of user time, with 192
of 192 tests passed, both configurations SIGNOFF PASS, 21 of 21 rows met in
4383 s and the three faults caught in 394 s. Every figure of its values.csv
equals that of the 8-core run. Scaled by 1.65 that is about 133 minutes,
over the 110 that a two-core CI is held to, so ``ci_two_cores`` stands in
``signoff/pending``. The runs of the records that the specification fixes (the sine's 1,088
cycles at typ, the swing's 350 and the level's 450 at three corners) took
68.8 minutes of run time between them, from their run folders' first and
last files: the sine 20.4, each swing 6.3 to 6.8 and each level bench 7.8 to
10.8, the level bench's figure including its block runs and the model.
That is about 34 minutes of the two cores.

.. list-table:: Clean-clone CI on 2026-12-25
   :header-rows: 1

   * - Run
     - Wall
     - CPU (user)
     - Scale
     - Scaled wall
     - Goal
   * - b36accc, 8 cores
     - 27 min 16 s
     - 166.0 min
     - 4.02
     - 110 min
     - 100 min
   * - 1e92113, ``taskset -c 0,1``
     - 80 min 33 s
     - 157.3 min
     - 1.65
     - 133 min
     - 110 min

Bench minutes
-------------

Each bench's ``minutes`` in ``signoff/jolcif.toml`` must hold on the slowest
machine with eight simulations sharing it, 4.02 times a run's wall time in
the 8-core CI above. The longest run of each bench in that CI, from its run
folder's first and last files:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run (min)
     - Scaled (min)
     - minutes
   * - sine
     - 1
     - 23.4
     - 94
     - 130
   * - swing
     - 3
     - 8.5
     - 34
     - 50
   * - level
     - 3
     - 10.2
     - 41
     - 60
   * - supply
     - 11
     - 6.2
     - 25
     - 30
   * - model
     - 3
     - 2.6
     - 11
     - 20

The supply bench's runs took 282 to 324 s of CPU each (its cpu_s), 54.6 CPU
minutes for the eleven runs, and the model bench's 190 to 208 s. The sine
run is the longest path of the CI, so the 8-core CI cannot take less than
about 94 scaled minutes however its other runs are spread.

The ``cpu`` bench
-----------------

``make cpu`` runs 40 cycles of the whole modulator at typical
(``records/jolcif.toml``) and prints the CPU time per clock cycle that
ngspice reports. A copy of the previous setting (Gear, ``trtol=2``, 2 ns
breakpoints) read 1.224 s a cycle and the present trapezoidal setting
1.107 s, run side by side (``doc/accuracy.rst``, The forced-step judge).
