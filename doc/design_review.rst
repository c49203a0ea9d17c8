Design review
=============

The plan was reviewed before any circuit was designed. The reviewers worked
by reading, hand calculation and an ideal difference-equation model of the
loop, and each finding below is a case that failed on paper. A second reading
of the plan added the last two rows. Every fix is part of the design as built,
and no limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At -3 dBFS and 4.4 kHz, a cycle near the input peak with V opposite to
       U steps the Cs1 bottom plate by up to 1.71 FS at p2d. The capacitors
       push the first OTA output the wrong way before it slews, so the
       waveform reaches 0.8 to 1.0 FS while the settled output stays near
       0.4 FS.
     - serious
     - The swing row judges the settled output at the end of p1 and p2d,
       which is the state that Cs2 and the summer sample. The step is in the
       headroom and slew budgets. The waveform peak is judged as well, by the
       project's own row swing_waveform.
     - swing bench at three corners (swing, swing_waveform)
   * - The supply row with the first integrator clocked open-loop and its
       input at VCM. Each cycle adds a1 times the offset to I1, so a few
       millivolts of mismatch offset ramp the output and fill the 16 kHz bin.
     - serious
     - The supply bench closes a first-order loop around int1 with the
       comparator and clock generator, and measures the 16 kHz content of the
       reconstructed input u[n] = (I1[n+1] - I1[n])/a1 + V[n] against a known
       differential tone.
     - supply bench at three corners and eight mismatch samples
   * - A plain AC run of either integrator with frozen switches. The CMFB
       control node and the summing nodes have no DC path, so the operating
       point is set by leakage.
     - serious
     - int1 and int2 bring out cmc, sp/sn and gp/gn. The loop benches settle
       the circuit in a clocked transient, hold the settled voltages through
       1 TH inductors, and run AC with CLK held low. Zero-volt probes between
       sp and gp give the loop gain by Tian's method.
     - loop1 and loop2 benches at three corners
   * - At fast_hot the summer was reset on p2, 3 ns after p1 falls, while the
       comparator was allowed up to p2d.
     - minor
     - The summer holds until p2d, and the comparator, latch and DAC gating
       must finish within the p1-to-p2d gap.
     - block benches outside CI at the three corners: the comparator decides
       1 mV in 1.22 ns at slow_cold, and the p1-to-p2d gap is 8.1 ns at
       fast_hot (schematic); the latch bench now keeps it at three corners
       (latch_changes and latch_deadline, project rows)
   * - The plan claimed 65 to 67 dB of ideal SQNR. At bin 19, -3.00 dBFS and
       zero start phase the ideal loop gives 63.6 dB.
     - minor
     - The margin to the 56 dB row is 7.5 dB. The 64 dB stretch row lies at
       or above the ideal loop, so it is out of reach for this NTF and record
       and gates nothing.
     - model bench at three corners: resolution_stretch reads 66.80, 61.86
       and 64.24 dB (CI, see README), missed at slow_cold
   * - A sine fit with free phase and DC over 0.66 of an input period spans
       0.956 to 1.038 on the ideal loop, and a free phase hides a swapped
       polarity.
     - minor
     - The signed amplitude is fitted at the known frequency and phase of the
       sampling instants.
     - function row, and the swapped-polarity test of the measurements
   * - The second OTA swings 0.54 FS with a feedback factor near 0.45, against
       0.41 FS and 0.7 for the first.
     - minor
     - The shared OTA cell takes its headroom from the second integrator and
       its speed from the first. gain_db is the OTA's own gain and pm_deg that
       of the loop gain.
     - ota2 rows, and the second OTA peak printed by the swing bench
   * - Two ideal loops that start apart differ by up to 0.010 in a 400-sample
       mean, and an unmodelled offset above 4.5 mV uses the rest of the 0.015
       agreement.
     - minor
     - The model starts from zero states like the transistors and takes the
       first integrator's input-referred offset from the same corner.
     - level_agreement row (model not built yet)
   * - The first CLK rising edge after reset comes before the first decision,
       so an unknown latch value enters the sinc3 integrators.
     - minor
     - Reset is held past the first falling edge of CLK, and the model's latch
       starts at a defined value.
     - decimator_reset row (decimator not built yet)
   * - The sine run takes about 18 minutes at 1 s per cycle and the level
       bench 12, and planted faults rerun their rows at every corner.
     - minor
     - The sine bench has 40 minutes, and faults are aimed at loop1, loop2,
       the model and the decimator.
     - CI time of each run
   * - The swing row passes on settled samples while the waveform exceeds the
       0.5 FS limit of the specification.
     - serious
     - The swing row now judges the waveform peak over the whole record
       (waveform_peak_fs), and the bench prints the settled peak beside it.
       The first OTA runs at 4 uA, so it tracks the DAC step at p2d.
     - swing row at three corners, on the extracted first integrator
   * - The transistor SNDR bench on bin 3 of 1024 puts the third harmonic at
       bin 9, just outside the 16 kHz band, so third-order distortion escapes
       the function_typ row.
     - serious
     - The sine bench runs on bin 2 (3.9 kHz), so the third harmonic falls
       on bin 6. The SNDR removes the mean before the Hann window and counts
       every in-band bin outside the signal's three.
     - function_typ row, and the SNDR tests of the measurements
   * - The benches' 10 ns time-step cap let steps cross the StrongARM reset,
       and V changed about 6 ns after the rising edge of CLK in most cycles.
       Figures that hinge on internal edges could pass on integration error.
     - serious
     - Gear runs with trtol=1, the cheapest setting checked whose swing,
       supply and sine figures and latch count match runs with a 1 ns cap.
       The benches start in phase 1, so the comparator decides once before
       the first p2d.
     - doc/accuracy.rst; latch bench (latch_changes row) at three corners
   * - The comparator deadline (1 mV decided, latched and gated before p2d)
       was simulated only in scratch benches.
     - minor
     - The latch bench measures the decision time for 1 mV against the
       p1-to-p2d gap at every corner.
     - latch_deadline row at three corners
   * - The power bench added v(vdd) times 2 uA for the bias current, which
       the vdd source already carries.
     - minor
     - Each source is counted once.
     - power row
   * - The drawn first integrator read 38.9 dB of supply rejection in its
       worst mismatch sample. DACHB, which swings to VDD at p2d, ran on the
       metal1 track next to BPN across a whole channel and coupled 13.0 fF
       onto one bottom plate only.
     - serious
     - The layout script keeps the switching nets and VDD together in each
       channel and among the trunks, three track pitches from other nets.
       Each Cs1 bottom plate carries three 5x5 um MIM units to VSS.
     - supply and supply_mismatch rows on the extracted first integrator
   * - The supply bench read the first-order loop's own idle tone near
       16 kHz as supply tone. With an offset of 0.0042 FS, a run with a
       quiet supply gave 4.8e-4 FS at 16 kHz against 5.0e-4 FS with the tone.
     - serious
     - The bench adds a quiet-supply run and takes the 16 kHz part that the
       supply adds, from the fitted sine and cosine parts.
     - supply rows; measurement tests meas-5.7 to meas-5.12
   * - A slip in the OTA schematic that costs the second OTA its gain had no
       planted case, and the first OTA no longer shows it, since it is
       simulated from its layout.
     - minor
     - A planted fault puts the OTA's nmos output cascodes on the pmos
       cascode bias. With the loop benches' closed-loop settle, loop2 in
       a copy of the project with the patch applied (``signoff sim
       signoff/jolcif.toml loop2 --corner typ,slow_cold``, int2 from its
       schematic) read 35.1 dB at typ and 1.9 dB at slow_cold, where the
       loop gain never reaches 0 dB, so
       ota2_gain fails. The benches print no phase margin when the loop
       gain does not cross 0 dB (benches/loopgain.ngs), so the DC gain
       still counts there.
     - [[fault]] ota2_cascode_bias in signoff/jolcif.toml
   * - At ff, 85 C and 1.62 V the loop2 bench read 7.6 dB for the second OTA,
       whose outputs sat at the rails after the open-loop settling.
     - minor
     - The loop benches settle in the modulator's own loop, with V and VB
       from the comparator and the clock starting in phase 1, and hold V,
       VB and CLK only for the AC analyses (benches/loopsettle.ngs). loop2
       reads 72.85 dB and 76.7 deg at that crossing.
     - loop1 and loop2 rows at three corners; doc/crossings.rst
   * - The drawn first integrator is not mirrored about one axis. Its
       channel tracks are ordered by first terminal, so the Cs1
       top-to-bottom-plate wiring reads 23.6 fF on P against 15.4 fF on N
       (about 5% more sampling capacitance on P, many times the random
       sigma of Cs1), the DAC node on P couples 11.0 fF onto SP against
       0.4 fF from the DAC node on N onto SN, INN couples 10.5 fF onto SN
       against 0.06 fF from INP onto SP, and SP has 60.3 fF to VSS against
       34.9 fF on SN. The cell is 318 x 194 um, and its merged MIM layer
       covers 3.2% of that area.
     - minor
     - None in this drawing. Every row passes on the extraction, and the
       datasheet lists these figures among its known limits. A
       mirror-symmetric redraw belongs to the layout of the whole
       modulator, which is later work.
     - figures read from the extracted int1 netlist of ``signoff sim
       signoff/jolcif.toml swing --corner typ`` (build/signoff netlists,
       2026-12-24) and from the GDS with KLayout
   * - The supply bench subtracts a closed-loop quiet run from a
       closed-loop run with the supply tone. At slow_cold the two runs part
       after cycles 108 and 112, so the loop's own 16 kHz content no longer
       cancels, 128-cycle windows of one record read 42.4 to 67.1 dB, and
       the row's 59.21 dB is one draw of that spread.
     - serious
     - The supply bench forces the decisions of a closed-loop quiet run on
       the DAC in a quiet run, a supply-tone run and a 5 mV
       differential-tone run of one ngspice process, so the differences hold
       the tones alone. It fails unless the forced quiet run repeats the
       closed loop's decisions within 1 mV of I1. slow_cold now reads about
       52.5 dB. Its record check is not met (``doc/accuracy.rst``).
     - supply and supply_mismatch rows, ``doc/accuracy.rst`` (The supply
       bench record)
   * - A cheaper integration setting judged by its figures alone. The loop
       parts on microvolts, so a setting can change many decisions and
       still read within the spread of a 1024-point spectrum, and a coarse
       step can cross the StrongARM reset and move V outside its window.
     - serious
     - A setting is judged against a run of the same swing record with the
       cap cut three times: first-integrator samples at every edge up to
       the first changed decision, that decision no earlier than the former
       setting's, zero changes of V outside the window at three corners and
       no wrong decision on the latch bench at three corners. The adopted
       setting (Gear, ``trtol=2``, breakpoints every 2 ns after each CLK
       edge, 5 ns cap) changed no decision of the reference.
     - ``doc/accuracy.rst`` (Breakpoints and the truncation control), latch
       bench at three corners
   * - The model refers the first integrator's whole ``.noise`` total to the
       input through a1, as if every source were in series with Cs. The
       first OTA's own noise leaves only a1 beta Ctop / Cs of its output in
       I1, so the estimate was 10 to 12 dB too high in power and set the
       modelled SNDR.
     - minor
     - The model bench splits the ``.noise`` total by device, refers sc1's
       switches and DAC resistor through a1 and every other device through
       beta Ctop / Cs from the run's netlist, and takes phase 1 from its own
       ``.noise`` run. A transient check injects a known sequence at three
       points and reads each within 10% of the formula at typ.
     - resolution rows at three corners, ``make model-noise-check``
       (``doc/model.rst``)
   * - CI on a machine with two cores, 2.85 times slower per cycle than the
       machine of the last landings. The records that the specification
       fixes alone take about 214 CPU minutes there.
     - serious
     - Each bench's minutes hold on that machine with eight simulations
       sharing it. The supply bench costs about a fifth of the closed-loop
       bench, and the trapezoidal setting about 0.9 of the Gear setting
       before it. The sine record's serial run alone takes about 94 scaled
       minutes on 8 cores, so the 8-core and two-core goals stay open
       (``ci_slowest_machine`` and ``ci_two_cores`` in ``signoff/pending``).
     - the clean-clone CIs in ``doc/verification.rst``
   * - Plus and minus 50 mV DC steps of the supply read 45.00 dB at
       slow_cold, and the supply row's slow_cold margin is the smallest of
       the transistor rows. Which node carries the coupling was not known.
     - minor
     - None in the circuit, since the supply row holds. In copies of the
       forced-decision supply decks at slow_cold (20 + 24 cycles, 1 ns cap,
       int1 extracted) the tone on the clock generator's supply alone reads
       51.62 dB, on int1's own supply alone 64.39 dB and on every supply
       52.51 dB, so the coupling enters through the swing of the clock
       phases that drive int1's switches. The 46 extracted capacitors that
       end on VDD carry little of it (79.07 dB alone), and the bias tree
       and the CMFB reference read 83 to 98 dB each on the schematic
       integrator. The drawn int1 turns the clock swing into input charge
       about 40 dB more strongly than its schematic (92.70 dB). Its clock
       wiring to the summing nodes, plates and outputs is symmetric within
       0.05 fF. A supply-dependent shift of the clock edges against the
       first OTA's unfinished settling fits what was seen, but it was not
       run.
     - supply row at slow_cold, scratch copies of its decks
   * - The supply bench fitted 24 cycles, a fifth of the 16 kHz period,
       with no constant. Over that record the fit's condition number is 36
       against 1.4 over 125 cycles, a constant step offset reads as a tone,
       and 24-cycle windows of one settled slow_cold run read 41.4 to
       62.2 dB.
     - serious
     - The bench fits 40 + 125 cycles, one whole period, with a constant,
       prints the fit's condition number (1.44) and the standard error of
       the supply gain, and fails when that error exceeds 1.8e-4 of the
       differential gain, which would move a 50 dB figure by 0.5 dB. Its
       125- and 250-cycle records agree within 0.5 dB at slow_cold
       (0.31 dB) and within 0.10 to 0.30 of the budget at the three corners
       and the two lowest samples.
     - supply and supply_mismatch rows; ``supply_record_check`` in
       ``signoff/pending`` for the 0.5 dB form at typ, fast_hot and sample 4
       (``doc/accuracy.rst``, The supply bench record)
   * - Where V repeats, a DAC part modelled by V's state misses the step by
       about 0.8 mV at slow_cold, 22 times the supply's share.
     - serious
     - The fit models the DAC part by V's transition as well as its state.
       A settled 60 + 96 slow_cold run reads 57.20 dB with and without the
       repeat's step.
     - supply bench fit, meas tests of ``step_tone``
   * - The decision check compared the closed loop's V with the forced
       runs' V, which the drivers build from the same crossings, so it
       could only catch a slip in the driver builder. The 1 mV departure
       check grows by a few microvolts a cycle and would stop a long record
       at fast_hot.
     - minor
     - The forced runs save the comparator's own latch nets, and a decision
       that leaves the drive fails unless the closed loop's comparator
       decided alike on the same input. Such decisions are counted
       (``latch_left_drive``), and the strict form stays in
       ``signoff/pending``. The departure is bounded by 1 mV over cycles 2
       to 20 and by its growth after that (at most 20 uV a cycle), with
       the first cycle from the operating point printed apart.
     - supply bench at every corner and sample; meas tests with a raw file
       whose latch flips one decision
   * - The supply bench's cap check compared figures near 70 dB, where runs
       of one setting scatter by 1 to 2.5 dB.
     - minor
     - The check forces one closed loop's decisions on both settings and
       states the difference as an error in supply gain against the
       1.8e-4 budget. ``trtol=2`` at 1.667 ns stays within 0.075 to 0.32 of
       it against ``trtol=1`` at 0.556 ns.
     - ``doc/accuracy.rst``, The supply bench record
   * - The modulator's setting was judged by first-integrator samples
       within 0.1 mV of a reference up to the first changed decision, which
       in a chaotic loop mostly measures where two runs part.
     - serious
     - One closed loop's decisions are forced on each setting and on a
       reference with a three times smaller cap, and the first
       integrator's step differences, referred to the input, must stay
       below a third of its sampled noise in rms. The setting in use then
       read 2.4 to 3.8 times that budget, and trapezoidal integration with
       breakpoints every 0.1 ns after each edge replaced it.
     - ``make forced-steps-CORNER`` outside CI, latch rows at three corners
       (``doc/accuracy.rst``, The forced-step judge)
   * - The supply moves the DAC's charge by 0.100 FS per volt at slow_cold.
       With a signal the loop's mean follows the input, so a 20 mV 1 kHz
       tone puts sidebands at the signal plus and minus 1 kHz of about
       -63 dBFS, which the model left out and the spur figure did not read.
     - minor
     - The model takes the DAC's supply share from its own supply record
       and reads the largest of the spurs at the tone and at the signal
       plus and minus the tone. The stretch row now reads missed at
       slow_cold. The share comes from the DAC charge still settling
       through the 93 kohm resistor when phase 2 ends, and the datasheet
       states it at each corner. No circuit repair was made, because the
       row gates nothing.
     - model bench at three corners (supply_spur_stretch)
   * - The phase-1 noise was referred from the voltage across Cs, whose
       variance is kT over Cs with the top-plate and bottom-plate
       capacitances in series, whereas the charge that stays when p1 opens
       has kT (Cs + Ct). The estimate was about 2 dB low.
     - minor
     - The model bench refers phase 1 from the charge,
       (Ctop / Cs) v(tp) - v(bp), and the transient check injects at the
       bottom plate and the top plate in phase 1 too, each within 1% of
       the formula at typ.
     - resolution rows at three corners, ``make model-noise-check``
   * - The documents disagreed with the configuration: a setting marked as
       adopted that the text rejected, a failure note that gave a dropped
       setting, two point counts of one run, three explanations of the
       slow_cold record, and crossing figures from before the present
       setting.
     - minor
     - The documents were corrected, ``doc/accuracy.rst`` opens with a
       table of every setting tried, and the crossings of the supply and
       latch benches were run again with the present settings. One crossing
       (ff, 1.62 V, 85 C) stopped the supply bench on a latch pulse from
       the operating point, which the drivers now hold in the first cycle.
     - ``doc/crossings.rst``
