CPU time of the benches
=======================

The table gives ngspice's total analysis time, in seconds, for each bench at each corner, as the ``rusage all`` report at the end of each run log states it. The logs are those of one ``.ci/run`` on a fresh clone of the commit that added the drawn commutator, the bootstrapped input short and the feed-forward bias of the DAC sources. Up to eight simulations shared the machine's eight cores, so the figures are higher than a run alone would take. Where a bench runs several times a corner (starts, pin states or mismatch samples), the figure is their sum.

.. list-table::
   :header-rows: 1

   * - bench
     - runs a corner
     - tt
     - ss
     - ff
   * - wakeup, five starts
     - 5
     - 2180
     - 1868
     - 2357
   * - tracking
     - 1
     - 629
     - 604
     - 655
   * - startup, four starts
     - 4
     - 1078
     - 952
     - 1157
   * - selftest, pins driven and open
     - 2
     - 567
     - 513
     - 625
   * - loopdelay
     - 1
     - 238
     - 247
     - 248
   * - window, sum of the samples
     - 30
     - 345
     - 338
     - 345
   * - testmode, pins driven then open
     - 1
     - 104
     - 96
     - 104
   * - comparator
     - 1
     - 33
     - 37
     - 32
   * - slope
     - 1
     - 11
     - 13
     - 12
   * - cmfb
     - 1
     - 0.6
     - 1.3
     - 1.1

The whole set is about 15,400 seconds. The sign-off command spent 2,203 s of wall time on the converter's spec check, and the whole ``.ci/run`` took about 40 minutes, over the 30 minutes that CI aims at. The wake-up bench was 42 percent of the total, because each of its runs carried a second copy of the error node for the gain probe through the whole transient: the en-low start at tt took 86 s with the probe left out and 271 s with it (runs alone, not committed). The probe's copy also doubled the tracking bench. The next section describes how the probe now runs.

The commutator's own configuration (DRC, LVS, extraction, its latch bench at three corners and its layout fault) took about 30 s of wall time, and the converter's circuit fault reruns the cmfb bench at three corners in a few seconds.

Gain probe run first
--------------------

The tracking, wakeup and window benches divide by the coupling gain g of the fully loaded error node, which the gain probe (benches/gain_probe.inc) measures from the change in the node's slope while its steering is forced and its input ramps. The probe used to sit in each bench's own deck and was simulated for the whole transient, although g is read in its first 100 ns. Each of these benches is now a command bench, benches/probe_first.py, which writes two decks into the run folder on the corner header and the cells that signoff supplies:

- the probe alone for 100 ns (benches/gain_probe.sp), which prints g,
- the bench's deck without the probe, with g passed in as the parameter probe_gain.

Both run in ngspice on one thread. The script stops with an error on any ngspice error, failed measure or missing g, and then prints the same figures as before through events.py. We did not use a second circuit in one ngspice run (source and setcirc), because signoff writes the kit's models into the deck itself and a netlist sourced from the control section could not reach them.

The probe deck keeps the wakeup deck's 0.2 ns maximum step. In the window bench the probe now draws its mismatch with the sample's seed in a run of its own, so the g of a sample differs from that of the old in-deck copy by up to about 0.3 percent.

The figures below are from ``signoff sim signoff/bustle_delta.toml BENCH --corner tt`` on the commit before the change and on the change itself, with the commutator extracted and every other block on the schematic. The tracking and wakeup benches ran one simulation at a time (``-j 1``) and window two (``-j 2``). Other projects' simulations shared the eight cores throughout, so the CPU times are again higher than a run alone would take. CPU time is ngspice's total analysis time summed over the bench's runs, probe runs included.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - before
     - after
   * - tracking
     - g
     - 0.75061
     - 0.75054
   * - tracking
     - error_mv
     - 95.40
     - 94.96
   * - tracking
     - event_faults, events
     - 0, 190
     - 0, 190
   * - tracking
     - power_uw, delta_mv
     - 255.93, 8.916
     - 255.94, 8.916
   * - tracking
     - CPU time
     - 471 s
     - 210 s (probe 1.6 s)
   * - wakeup
     - g
     - 0.75054
     - 0.75054
   * - wakeup
     - wake_us at tramp and ten of 0.1u and 0, 10u and 0, 0.1u and 1u, 10u and 1u, 0 and 0.5u
     - 2.985, 2.983, 2.979, 3.000, 2.991
     - 2.986, 2.986, 2.979, 2.996, 2.986
   * - wakeup
     - CPU time, five starts
     - 1,605 s
     - 603 s (probe 10 s)
   * - wakeup
     - CPU time, en-low start
     - 192 s
     - 78 s
   * - window
     - window_mv, 3 sigma of 30 samples
     - 27.23 to 69.36
     - 27.22 to 69.31
   * - window
     - CPU time, 30 samples
     - 224 s
     - 110 s (probe 51 s)

The tracking error moved by 0.46 percent, and most of that is the solver's step sequence, which changes once the probe's edges no longer share it. The same tracking deck after the change with a 40 ps maximum step in place of 50 ps read 94.77 mV (a run not committed). Every wake-up start still reads the end of its run, for the reason given in the README. The slope bench already simulates the probe alone and is unchanged.

Scaled by these ratios, the set in the table above would fall from about 15,400 s to about 9,800 s of CPU time.

Model bench
-----------

The model bench runs seven ngspice decks and two model runs in Icarus at each corner, one after another. The table gives ngspice's elapsed time for each deck (one thread, so close to its CPU time) and the CPU time of the model runs and of the whole bench as the bench counts them itself (spice_cpu_s plus model_cpu_s). Each column is one ``signoff sim signoff/bustle_delta.toml model --corner CORNER`` run. The tt run had no other simulation of ours beside it, the ss run shared the machine with a second model bench and the ff run with the model sweep, and other projects' simulations ran throughout.

.. list-table::
   :header-rows: 1

   * - run
     - tt
     - ss
     - ff
   * - slope deck
     - 15.2
     - 14.7
     - 13.6
   * - short step deck
     - 10.4
     - 12.0
     - 11.6
   * - comparator deck
     - 28.7
     - 48.8
     - 36.6
   * - commutator deck
     - 5.1
     - 9.1
     - 8.0
   * - comparator noise deck
     - 5.2
     - 8.1
     - 6.5
   * - gain probe
     - 2.1
     - 3.6
     - 3.1
   * - tracking deck, transistors
     - 177
     - 243
     - 232
   * - model, tracking stimulus and 65 us for SNDR
     - 14.4
     - 15.4
     - 16.4
   * - whole bench
     - 258
     - 354
     - 327

The bench adds about 940 s of CPU time over the three corners, about 70 percent of it in the transistor tracking run, which must match the tracking bench's deck to be a fair reference. Each corner is one serial job of 4 to 6 minutes. The CI run below includes it.

The first noise deck found the trip points with DC sweeps, and it took 212 s at tt: under the HSPICE compatibility that signoff sets, ngspice restarted every sweep point with gmin stepping. The deck now bisects with single operating points and takes 5 to 8 s.

The circuit fault dac_source_width rebuilds the commutator layout (about 3 s) and reruns the slope bench at three corners, about 45 s of CPU time.

Whole CI
--------

One ``.ci/run`` on a fresh clone of commit 7fe4cfc, with an empty HOME and nothing beside the clone, took 29 min 47 s of wall time and 205 min of user CPU time (the ``time`` of the whole script). It ran every bench above with the gain probe run first, the model bench, the logic and flow benches, three circuit and logic faults and the commutator's configuration with its layout fault. No other simulation of ours ran beside it. A second run, of commit d12fd28 (the pending list's figures on top), took 32 min 34 s with the same figures, so CI now sits at or just over the 30 minutes it aims at. An earlier run of commit 6cab96d, before the model, logic and flow benches, took 32 min 51 s while comparator candidates were simulated beside it.

Drawn comparator
----------------

With both comparators extracted, each loop bench simulates about twice as many nodes and capacitors. In single runs with ``signoff sim`` the loopdelay bench took 468 s of analysis at ss against 226 s with the comparators on the schematic, and the tracking bench 412 s at tt against 218 s. The comparator bench took 36 s at ss against 12 s. The other benches and corners were not rerun, but if they scale alike the converter's spec check roughly doubles, which would take CI well past its 30 minutes.

The comparator's own configuration (DRC, LVS, extraction and its bench at three corners) took 1.5 to 2.5 min of wall time in three runs, 34 to 36 s of analysis a corner. With the second floorplan two runs took 1 min 27 s and 1 min 47 s of wall time and about 3 min 40 s of user CPU time, 21 to 26 s of analysis a corner, while another CI run used most of the machine. Its comparator bench alone took 53 to 83 s of user CPU time a corner with ``signoff sim``.

One ``.ci/run`` on a fresh clone of commit 3777add, with both comparators extracted in every loop bench, an empty HOME and shared/ beside the clone, took 55 min 2 s of wall time, against about 30 minutes before the comparators were drawn. No other simulation of ours ran beside it. The converter's spec check alone took 3,024 s. CI is therefore well over the 30 minutes it aims at. The wakeup bench (fifteen starts with the gain probe) and the window bench (ninety mismatch runs) carry most of it, and neither has been cut down yet.

Supply current with en low
--------------------------

The row supply_off reads the start-up bench's two starts with en 1 us after the supply, which the start-up and alive rows already run, so the bench runs no more starts than before. It now also saves the supply current and writes it to its table. With the comparators and the commutator extracted, its four starts took 687 s of analysis at tt and 624 s at ss in single runs with ``signoff sim`` (commit 714b1eb), each beside one other simulation of ours. The bench was not timed with the extracted cells before the change.

The power map (``make power-map``) is outside CI. It runs the gain probe and the tracking deck at tt, 197 s of analysis in all.


Budgets and the third revision
------------------------------

One ``.ci/run`` on a fresh clone of commit 29a0129, with an empty HOME and shared/ beside the clone, took 25 min 57 s of wall time and 169 min of user CPU time. It ran the same benches as the run of commit 3777add, with the comparators behind their supply headers, and the converter's spec check took 1,382 s. For about 5 minutes of it ``make sim`` ran on another fresh clone beside it. No other simulation of ours ran. The run of commit 3777add took 55 min 2 s with the same benches. What made that run twice as long was not found.

The budgets run outside CI. In the runs made for the notes:

- ``make offset-budget`` takes about one minute a corner.
- ``make window-samples`` took 3.7 minutes with two processes and about 2 minutes with six.
- ``make delay-budget`` runs the comparator bench's circuit twice and the extraction once, about 2 minutes.
- ``make power-map`` takes 197 s of analysis at tt.
- ``make crossed`` took about 8 minutes of wall time with the comparators extracted.
