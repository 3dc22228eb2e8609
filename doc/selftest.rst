Self-test controller testbench
==============================

The self-test controller (rtl/selftest.sv) is checked in Icarus against the real-number model of the converter (model/bustle_delta_model.sv). In each rig of the testbench one controller drives the model's short_if from its own short_if, and the model's inc pulses clock the controller's counter. tclk runs at 10 MHz and the testbench drives test, lim_lo and lim_hi. The model's IF input is held at zero, so with short_if high the loop oscillates at a frequency set by the model's slope and loop delay.

The testbench is benches/selftest_tb.sv. The logic bench of the sign-off configuration runs benches/logic.py, which builds it with ``iverilog -g2012``, runs it in vvp in the bench's run folder and prints ``failures`` and ``unknown_outputs`` for the rows logic_bench and logic_reset. ``make logic`` does the same into build/logic. The script exits with an error when the build or the simulation fails, or when the log has no summary line or one that disagrees with its case and failure lines. Its log checks have their own tests in tests/test_logic.py.

Checks
------

The testbench measures the oscillation frequency itself, from the model's inc edges in the 1.6 us counting window. Every self-test run is then held to these rules:

- count is within one of 1.6 us times the measured frequency, or reads 255 where that product exceeds 255
- pass is 1 exactly when lim_lo is at most count and count is at most lim_hi
- short_if is high when the window opens and at the capture
- count and pass are read 24 tclk periods after test rises and must hold for a further 200 ns
- the measured frequency lies in the range that the parameter set stands for

Two rules hold at all times. While test is low, short_if, pass and count must read 0. From the first tclk edge or the first fall of test, whichever comes first, none of the three may be X or Z. The outputs are read 1 ps after every change of an output or of test and after every tclk edge. An output found unknown counts once a case in ``unknown_outputs``, and every other failed check counts once in ``failures``. Each failure is printed as a line that names its case.

Every run restarts the model with en two periods before test rises, at the same point of tclk, so the runs at one parameter set repeat exactly. The limit runs rely on this to place lim_lo and lim_hi on, below and above the count, and a count that differs from the set's first run is a failure.

Parameter sets
--------------

The other model parameters are the model's defaults (thresholds of 18.76 mV at the node, g of 0.75, a 1 mV reversal step in test mode). The model runs with a 0.1 ns time step in place of its 10 ps default, which runs about ten times faster. Its integral is split at each reversal, so only the pulse edges move to the coarser grid. In a run not committed, the frequencies of the slow and fast sets agreed within 4 ppm at steps of 10, 50 and 100 ps.

.. list-table::
   :header-rows: 1

   * - set
     - S_UP and S_DOWN
     - TD_STEP
     - frequency
     - count
     - 1.6 us times the frequency
   * - slow
     - 7.5 mV/ns
     - 5.0 ns
     - 30.23 MHz
     - 48
     - 48.38
   * - typical
     - 11.9 mV/ns
     - 2.5 ns
     - 54.83 MHz
     - 87
     - 87.72
   * - fast
     - 18.0 mV/ns
     - 1.25 ns
     - 95.71 MHz
     - 153
     - 153.14
   * - saturating
     - 40.0 mV/ns
     - 0.5 ns
     - 224.66 MHz
     - 255
     - 359.46

The reset rig and the held rig use the typical set.

Cases and results
-----------------

The figures are from ``signoff sim signoff/bustle_delta.toml logic`` on the commit that added the testbench. It printed ``failures = 0`` and ``unknown_outputs = 0``, and both rows were met. The vvp run took about 12 s of CPU time and the whole bench 14 s of wall time.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - case
     - stimulus
     - result
   * - count_slow, count_typical, count_fast
     - power-up with test low for 2 us, then one run with limits 0 to 255
     - pass, counts 48, 87 and 153
   * - limits_slow, limits_typical, limits_fast
     - seven runs each, with lim_lo at count minus one, count and count plus one (lim_hi 255), lim_hi at the same three values (lim_lo 0), and both limits at count
     - pass, every run repeated the first count
   * - saturated_count
     - saturating set, limits 250 to 255 and then 250 to 254
     - pass, count 255 and pass 1 then 0
   * - power_up_tclk_still
     - test unknown until the supply is up at 10 ns, then low, with tclk still and the loop running for 2 us
     - pass, all three outputs 0 from 10 ns
   * - short_low_pulse
     - test low for 30 ns mid-window, with no tclk edge inside the pulse
     - pass, count and pass still 0 at 24 periods after the first rise, count 87 after the second
   * - tclk_stopped_then_fall
     - tclk stopped mid-window, test held high for 500 ns, then test falls
     - pass, short_if 0 within 1 ps of the fall with no tclk edge, count 87 after a restart
   * - fall_mid_count
     - test falls mid-window, low for 300 ns, then a full run
     - pass, outputs 0 within 1 ps, count 87 after the restart
   * - limits_crossed
     - lim_lo one above the count and lim_hi one below it
     - pass, count 87 and pass 0
   * - dead_loop
     - a run that counts 87, the loop stopped before test falls, then a run with the loop stopped
     - pass, count 0 and pass 0
   * - test_high_from_power_up
     - test high from 10 ns with tclk running, outside the datasheet's power-up rule, then test falls and rises once
     - outputs unknown until test first falls (next section), then count 87 and pass 1

The dead_loop case stops the loop while test is still high, so no inc edge reaches the counter while it is reset. A counter cleared only on inc edges keeps the old count and passes, and this case is the one that fails it.

Test held high from power-up
----------------------------

The datasheet must state that test stays low until 2 us after both the supply and en are up. We ran the opposite once to record what the controller does. test rises at 10 ns, as the supply comes up, and stays high for 30 tclk periods with tclk running.

- The synchroniser reads 11 after two tclk edges, because its input is a constant 1.
- phase and done are never reset and stay unknown. The sequence advances only on run AND NOT done, which is unknown, so it never starts.
- short_if, pass and count read unknown at every sample from the first tclk edge (50 ns) for as long as test stays high.

In silicon these flops power up at random. The input short can then stay closed and pass can read either value for as long as test is held high. The first fall of test clears every flop at once, and the run after it counted 87 and passed. The testbench prints the unknown readings before that first fall as notes and does not count them in ``unknown_outputs``, because the case breaks the datasheet's power-up rule. Every check after the fall counts.

Planted fault
-------------

The fault logic_window (tests/faults/logic_window.patch) takes ``<=`` for ``<`` in the compare that closes the counting window, so the window stays open for 17 periods. Run alone from a scratch configuration with only this fault, ``signoff run --only faults`` reported it caught by the logic_bench row with 29 failures at tt. The counts read 51, 93 and 163 against 48.38, 87.72 and 153.14. The saturated and dead-loop cases still passed, and no output was unknown.

Limits of the testbench
-----------------------

- The simulation has zero delay, so metastability and reset recovery at tclk are not exercised. test always rises 20 ns after a tclk edge.
- short_q is cleared asynchronously by test as well, so a controller without the AND in front of short_if passes every case. The AND is kept so that the gates open on test alone.
- The controller's RTL was not changed. No case showed a fault in it.
