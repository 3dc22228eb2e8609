Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the plan in hand. They worked concrete cases through it by hand and reported the faults they could show. Each finding is in the project's own words, with the fix that the design carries and the run that covers it. Rows 1 to 7 are the first review of the plan, rows S1 to S3 a second reading of it, rows 8 to 17 the review of the first cut, and rows 18 to 25 the review of the drawn comparator.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Each DAC reversal returns current through Cc and the 1 kOhm sources, so the node steps towards the far threshold. With 1 pF and 12 uA the loop's own window shrank to about 30 mV and a model that knew only slopes, thresholds, g and td would miss the transistor event count by 20 to 35 percent.
     - high
     - Cc is 0.5 pF and I is 5.75 uA, so the step is about 8 mV. The step is measured through the real sources and carried as a model parameter.
     - slope bench (delta_mv), tracking bench (delta_mv), model bench (agreement_pct)
   * - 2
     - A PTAT DAC current spans 0.68 to 1.52 of typical over the corners, so the self-test oscillation exceeds 100 MHz at ff, more so with a resistive test short.
     - high
     - The DAC current is PTAT plus a CTAT share (a Vgs over res_high_po). The test-mode gates are at most 200 Ohm at ff.
     - slope and selftest_freq rows at every corner; selftest bench prints tg_ohm
   * - 3
     - The preamplifier's balance level follows the supply while a plain gain inverter trips near half of it, so both thresholds move together by 11 to 27 mV at the supply corners, up to a dead loop.
     - high
     - The gain stage switches at the preamplifier's balance level by construction.
     - comparator bench threshold_mv at every corner; window row; alive row
   * - 4
     - With Vt fixed and Cp only bounded, the window's mean can sit near its lower edge, and a 3 sigma estimated from 30 samples carries about 13 percent error.
     - high
     - Vt is one bench constant, 25 mV times g measured at tt. The threshold pair has four times the signal pair's area, which keeps the offset small without loading the node.
     - window row at every corner
   * - 5
     - At ss, -20 C, 1.62 V the comparator is ramp-limited, and the extracted loop delay came to 3.0 to 3.5 ns.
     - medium
     - Comparator at most 1.9 ns at 6.9 mV/ns, latch to crossover at most 0.6 ns, both shown at every corner on the schematic.
     - comparator bench delay_ns; loop_delay row (extracted once drawn)
   * - 6
     - The controller had no reset without tclk, so a flop that powered up high could short the IF for good, and a short low pulse on test could be missed.
     - high
     - Every flop is reset asynchronously while test is low, released through the synchroniser; the gate control is test AND short; pass and count read 0 while test is low.
     - logic bench reset cases with tclk still from power-up, tclk stopped before test falls, a 30 ns low pulse on test, a fall mid-count and a loop stopped before test falls; logic_reset and logic_bench rows
   * - 7
     - Start-up and self-test decks that run for tens of microseconds put CI near 130 CPU minutes.
     - medium
     - The four starts are separate short runs, the self-test starts from the operating point with test rising at 0.1 us, and faults go on short benches.
     - doc/cpu_time.rst

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Loop delay was gated only for the idle loop, while a full-scale input approaches a threshold at less than half the idle slope and lengthens the comparator's delay.
     - high
     - delay_ns is the worst event over an idle span and one full cycle of a full-scale 2 MHz input; the comparator is also judged at a 3.1 mV/ns ramp.
     - loopdelay bench (delay_ns, slow_approach_ns); comparator bench slow_delay_ns
   * - S2
     - A start-up that brings up the core but leaves the CTAT share dead would pass a settling test measured against its own final value.
     - high
     - The CTAT branch is driven from the started core. Settling is measured on the DAC current against the operating point of a second, steadily supplied bias block in the same deck.
     - startup bench settle_us
   * - S3
     - A tester that raises test together with en, or ties test high at power-up, gets a count from a loop that has not started, or a controller that never saw a reset.
     - medium
     - test must stay low until 2 us after both the supply and en are up. The 24 periods count from its last rise.
     - README port table; logic bench case test_high_from_power_up records what test held high from power-up does, outside that rule and not counted

Review of the first cut
-----------------------

The first cut was read as a netlist and run: the sign-off run of its CI, the tracking waveform at tt, and further decks on the landed cells. The revised budgets are in the plan's section on the first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - The comparator takes 3.5 to 4.9 ns against 1.9 ns, and 3.3 ns at tt even for a 33 mV overdrive step, so most of it is propagation after the preamplifier, whose second stage carries both gain-stage gates on about 5 uA a side. The node swings 35 to 70 mV beyond each threshold and tracking misses by 20 to 24 mV.
     - high
     - Partly fixed. The comparator is now the symmetric second stage of doc/design_notes.rst (Comparator, Adopted comparator), drawn and extracted, after eleven recorded attempts. In the CI run of commit 3777add the tracking row is met at every corner (65.9 / 68.2 / 69.6 mV) and the loop delay at tt and ff (2.62 and 2.26 ns), and the loop delay at ss (3.52 ns) stays pending, with the comparator at 3.07 ns at 3.1 mV/ns against its 1.8 ns budget (extracted).
     - comparator bench (three ramps and a step, every corner) and signoff/comparator.toml; tracking row; loop_delay row, pending at ss
   * - 9
     - Offset sigma is 4.6 mV at the node: the 4 um2 signal pair alone gives about 2.5 mV, and the second stage is divided by a preamplifier gain of about 3.
     - high
     - Not fixed. The attempts reached 2.4 to 4.5 mV, because the preamplifier load carries the threshold array's current too and keeps its gain between 2.6 and 3.4. The committed comparator gives 2.8 to 3.7 mV in the CI run of commit 3777add (window bench, comparators extracted).
     - window row, 30 samples at every corner, pending
   * - 10
     - With en low for 0.5 us the node drifts to 1.7 V, the common-mode loop undershoots to 0.55 V after en and the error reaches 0.42 V at tt and 0.65 V at ss, more than 1 us after en.
     - high
     - The DAC sources take their gate from a diode-connected replica fed by a copy of the DAC reference, and the common-mode amplifier only trims pg, so there is no integrator to recover. Read from the waveforms, the node is back within 1.3 us of the supply or en at every start and corner.
     - wakeup bench, rows wakeup and wakeup_enable, met in the CI run of commit 3777add (at most 1.25 us at ss over the five starts, comparators extracted)
   * - 11
     - At ss the input gates measure 21 kOhm, so test mode does not short the pins; with the pins open the oscillation moves from 32.8 to 55.4 MHz and the count error is 1.57.
     - high
     - A bootstrapped NMOS short with a precharged MIM capacitor (about 160 Ohm at every corner), and the controller's window now opens two periods after the short closes, so the recovery from the step that open pins put on the node falls before it.
     - testmode bench (test_pins row, spread of the two frequencies); selftest rows with the pins driven and open (at rif)
   * - 12
     - make sim fails on a fresh clone: the sign-off simulation exits non-zero on the missed tracking row, and the plot needs matplotlib, which only .ci/run installed.
     - medium
     - make sets up build/venv from requirements.txt itself, and the main job runs on to its plot whether or not a row is met; make check keeps the verdict.
     - make sim on a fresh clone with an empty HOME
   * - 13
     - The loop delay chain has no figure for the part after the comparator.
     - medium
     - The loopdelay bench prints switch_ns, the comparator output to the current reversal (stretch row at 0.5 ns), and the drawn commutator has its own configuration with the latch row at 0.6 ns at ss.
     - loopdelay bench switch_ns; signoff/commutator.toml, latch row
   * - 14
     - Two ramp delays cannot separate a fixed propagation part from a ramp-following one.
     - medium
     - The comparator bench measures ramps of 3.1, 6.9 and 14 mV/ns at the node and a 33 mV overdrive step.
     - comparator bench delay_ns, slow_delay_ns, fast_delay_ns, step_delay_ns
   * - 15
     - A 2.0 mV offset budget leaves the window's upper edge at 64.5 mV at ff, so about a third of seed sets would print over 65 mV.
     - high
     - The offset budget is 1.6 mV. It is not met yet (row 9).
     - window row, pending
   * - 16
     - A full-scale input in the start-up bench would let the alive row pass with a dead DAC.
     - medium
     - The start-up bench keeps its input at common mode, and wake-up with a full-scale input is a bench of its own. The start-up current is now read at the bias block's DAC outputs, which stay a schematic when the commutator is drawn.
     - startup bench (alive and startup rows); wakeup bench
   * - 17
     - The gain probe's meas lines, the latch .ic line and the end-time margin are copied into three decks each, and the tracking deck simulates a second copy of the node for its whole run to read g.
     - low
     - The probe's measurement is one control script (benches/gain_probe.ngs), the latch line one include (benches/latch_start.inc), and the closed-loop decks take their run-past margin from benches/thresholds.inc and their end time from a netlist .tran, which ngspice reads at full precision. The tracking, wakeup and window benches run the probe on its own for 100 ns at the same corner (benches/gain_probe.sp) and pass g into their deck, so the second copy of the node is no longer simulated for the whole run.
     - tracking, window, slope, loopdelay, selftest, testmode and wakeup decks; probe_first.py tests in tests/test_events.py; CPU table in doc/cpu_time.rst
   * - 18
     - At ss the same cells give a worst loop delay of 2.76 ns on the schematic and 3.52 ns extracted. The wiring is 2 to 9 fF a net, on nodes of 28 to 172 kOhm.
     - high
     - The extraction adder is budgeted at 0.55 ns, so at most 2.25 ns on the schematic. The delay budget splits the comparator's delay by stage and lists the wiring on each net, and the loopdelay bench runs at ss both ways. Two revisions were drawn and added 0.92 and 0.86 ns in the comparator at ss, against 0.70 ns for the landed cell, so the landed cell stays and the row is not met.
     - doc/delay_budget.rst (make delay-budget); loopdelay bench at ss with and without --schematic; loop_delay row, pending at 3.51 ns at ss in the CI run of commit 29a0129
   * - 19
     - The trip sigma at the node is about 3.2 mV against 1.57 mV, and about 3 mV of it comes from behind the preamplifier.
     - high
     - The offset budget gives each device group's share from the trip's DC sensitivity and the kit's mismatch draws (3.36 mV at tt for the landed cell, 13 percent of the variance in the signal pair). The revision V9 took it to 2.07 mV at tt with longer PMOS sources and a preamplifier gain near 5, but drawn it missed the tracking row at ff. A 100-sample window run shows the difference between the inc and dec sigmas over CI's 30 seeds to be chance.
     - doc/offset_budget.rst (make offset-budget, make window-samples); window row, pending at 26.8 to 75.4 mV over the corners in the CI run of commit 29a0129
   * - 20
     - A noiseless transistor run rebuilt with fitted slopes gives 52.8 dB at tt where the model gives 63.3 dB, and the fitted slopes are 2 to 4 percent under the slope bench's.
     - high
     - Not covered yet. The model's agreement on the event count and its SNDR rows are met, and the comparison of model and transistors on SNDR over the same record is still to be built.
     - model bench (sndr and model_agreement rows); no run yet for the finding
   * - 21
     - A faster loop raises the event rate, and each event costs about 0.3 pC in the pulse generator and the commutator, against a power row met by 2 uW.
     - high
     - The power map gives each block's current at tt under the tracking stimulus, the event rate (1.07e8 a second) and the charge per event (0.30 pC, 5.4 uW for every 10 million events a second). A comparator reference of half a unit current saved 5.5 uA in the drawn revisions, which were not kept.
     - doc/power_map.rst (make power-map); power row
   * - 22
     - With 100 fF lead capacitors the loop delay at ss would be about 3.10 ns extracted.
     - high
     - Lead capacitors were tried at 100 to 200 fF. They made the node nonlinear, because the capacitors' far plates move with the pair's current split, and the gain probe read up to 1.20 at ff. With the array on cascodes of its own the node was linear but its coupling gain fell by about 18 percent. They were dropped.
     - design notes, Comparator, Third revision (attempt 13)
   * - 23
     - The window budget used the mean of 50 mV, but the means at ss and ff are 47.9 and 52.3 mV, and a 30-sample 3 sigma edge has a standard error of 0.434 sigma.
     - medium
     - Each comparator's budget is 2.45 g mV at the node. The offset budget is run at every sign-off corner.
     - window row at every corner; doc/offset_budget.rst
   * - 24
     - With the supply up and en low the IP draws 64 uA at tt and 81 uA at ff through the comparators' resistor-loaded stages.
     - medium
     - Each comparator takes its supply through a pfet header in the bias block that en turns off. With en low the IP draws 0.024 uA at tt, 0.0045 uA at ss and 0.85 uA at ff (CI run of commit 29a0129).
     - startup bench, row supply_off (at most 2 uA at every corner)
   * - 25
     - The README and the datasheet marked figures of the extracted comparators and commutator as schematic.
     - low
     - Their source reads extracted comparators and commutator, other blocks schematic.
     - README and datasheet tables
