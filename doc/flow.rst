Self-test controller through the OpenROAD flow
==============================================

The self-test controller (module selftest in rtl/selftest.sv) is taken from RTL to a routed layout by the stock OpenROAD flow scripts on the sky130hd platform. It holds 29 flip-flops. The routed block has 213 cells, 50 of them taps, on a die of 68.45 um square, at 35 % utilisation after floorplanning and 49 % after timing repair.

The flow bench of signoff/bustle_delta.toml runs ``python3 flow/selftest_flow.py``, and ``make flow`` runs the same script into build/flow. The script runs the flow in its own folder, times the routed layout again at each corner and prints three figures, which the specification's flow rows judge: ``violations``, ``setup_slack_ns`` and ``hold_slack_ns``. It fails when the flow fails or times out, or when a report is missing or cannot be read.

Flow
----

We run the flow's ``finish`` and ``drc`` targets with flow/config.mk. The settings that differ from the platform's are these.

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog, read by Yosys's built-in read_slang
   * - CORNERS
     - slow fast
     - the flow repairs both corners, not only the typical one
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_n40C_1v60
     - slower than the hot ss library on this design (below)
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95
     - gives less hold slack than the hot ff library, and the kit has none above 1.95 V
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold is repaired with margin for the timing that follows
   * - CORE_UTILIZATION, CORE_MARGIN
     - 35 %, 2 um
     - a small block whose power straps still fit on the die
   * - NUM_CORES
     - 2
     - the machine is shared
   * - KLAYOUT_DRC_FILE
     - copy of the platform deck with threads(1)
     - KLayout's DRC runs on one thread here

After the flow, OpenROAD reads the final database, the flow's extracted parasitics and flow/selftest.sdc once for each corner, with that corner's Liberty alone loaded (flow/timing.tcl). The derate is set again there (0.95 early, 1.05 late, on cells and nets), recovery and removal checks are on, and the run reports the worst setup and hold paths, slew, capacitance, fanout and pulse-width violators, nets that have pins but no wire, and any unclocked, unconstrained or looped path. The script reads these reports and fails on an unknown time unit, a slack whose sign disagrees with its verdict, a missing section or an empty path report.

The violations figure is the sum of:

- the detailed router's DRC count at its last iteration,
- the nets that break the antenna rule after the router's last repair,
- the items of KLayout's DRC on the final GDS,
- the open nets,
- the slew, capacitance, fanout and pulse-width violators at both corners.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - constraint
     - value
     - reason
   * - clock tclk
     - 100 ns
     - the tester clock
   * - clock inc
     - 10 ns, high for 1 ns
     - the shortest event pulse at the highest self-oscillation, so the pulse-width check sees the worst case
   * - clock uncertainty
     - 0.2 ns setup, 0.05 ns hold
     -
   * - outputs pass and count
     - 20 ns before the next tclk edge, hold at 0 ns
     - the tester reads them long after they settle
   * - test, to every flop and to short_if
     - at most 10 ns, no hold or removal check
     - test resets every flop at once, and its release is retimed by reset_sync while every other flop holds its reset value until run rises
   * - short_if
     - at most 10 ns from any start
     - it drives the input gates, not the tester, so it has a bound in place of an output delay
   * - tclk registers to inc registers (window into window_sync)
     - at most 10 ns without clock latency, no hold check
     - a two-flop synchroniser, bounded to one inc period
   * - inc registers to tclk registers (events into count and pass)
     - at most 100 ns without clock latency, no hold check
     - the count is taken three tclk periods after the window closes, when the counter is quiet
   * - lim_lo and lim_hi
     - false path
     - static pins, set before test rises

The crossings are named by register pins rather than by clocks. OpenSTA leaves out the pulse-width check of a clock that an exception starts from, and with the clocks named the 1 ns inc pulse went unchecked.

Results
-------

The figures come from ``signoff sim signoff/bustle_delta.toml flow`` on a fresh clone of the commit that added the flow bench. Slack is in ns, with the 5 % derate.

.. list-table::
   :header-rows: 1

   * - corner
     - setup slack
     - hold slack
     - limit
   * - slow, ss_n40C_1v60
     - 3.719
     - 0.639
     - at least 0
   * - fast, ff_n40C_1v95
     - 8.117
     - 0.156
     - at least 0

Every count of violations is 0. The worst setup path is the inc-domain counter (events), and the worst hold path is the window_sync pair at the fast corner. The flow's own final report, with both corners loaded in one OpenROAD run, gives 3.719 ns and 0.154 ns.

The run took 217 s of CPU time (user and system time of every process that the script started) and 2 min 57 s of wall time. Detailed routing took 46 s and global routing 26 s of it.

We chose the cold slow library by timing an earlier routed layout of the same RTL by hand. There, ss_n40C_1v60 gave 3.59 ns of setup slack against 4.18 ns with ss_100C_1v60, and ff_n40C_1v95 gave 0.155 ns of hold slack against 0.169 ns with ff_100C_1v95.

Not run
-------

- The flow's own LVS (``make lvs``) is not run, because it fails as installed. Its deck cannot read a resistor in the cells' CDL. The routed layout therefore has no LVS. The open-net count is the only connectivity check.
- The platform's KLayout deck checks the back end and the grid only (its FEOL switch is off).
- The parasitics are the flow's one nominal extraction, so there are no RC corners beyond the 5 % net derate.
- The routed netlist is not simulated and is not checked for equivalence with the RTL.
- The fast library is characterised at 1.95 V, below the 1.98 V top of the supply range.
