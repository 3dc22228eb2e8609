Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the plan in hand. They worked concrete cases through it by hand and reported the faults they could show. A second reading added three more cases. Each finding below is in the project's own words, with the fix that the design carries and the run that covers it.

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
     - slope bench (delta_mv), tracking bench (delta_mv); the model comparison is not built yet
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
     - rtl/selftest.sv; the reset tests in Icarus are not built yet
   * - 7
     - Start-up and self-test decks that run for tens of microseconds put CI near 130 CPU minutes.
     - medium
     - The four starts are separate short runs, the self-test starts from the operating point with test rising at 0.1 us, and faults go on short benches.
     - doc/cpu_time.rst
   * - 8
     - Loop delay was gated only for the idle loop, while a full-scale input approaches a threshold at less than half the idle slope and lengthens the comparator's delay.
     - high
     - delay_ns is the worst event over an idle span and one full cycle of a full-scale 2 MHz input; the comparator is also judged at a 3.1 mV/ns ramp.
     - loopdelay bench (delay_ns, slow_approach_ns); comparator bench slow_delay_ns
   * - 9
     - A start-up that brings up the core but leaves the CTAT share dead would pass a settling test measured against its own final value.
     - high
     - The CTAT branch is driven from the started core. Settling is measured on the DAC current against the operating point of a second, steadily supplied bias block in the same deck.
     - startup bench settle_us
   * - 10
     - A tester that raises test together with en, or ties test high at power-up, gets a count from a loop that has not started, or a controller that never saw a reset.
     - medium
     - test must stay low until 2 us after both the supply and en are up. The 24 periods count from its last rise.
     - README port table; not simulated
