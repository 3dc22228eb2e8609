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

The whole set is about 15,400 seconds. The sign-off command spent 2,203 s of wall time on the converter's spec check, and the whole ``.ci/run`` took about 40 minutes, over the 30 minutes that CI aims at. The wake-up bench is 42 percent of the total, and each of its runs carries a second copy of the error node for the gain probe: the en-low start at tt took 86 s with the probe left out and 271 s with it (runs alone, not committed). The probe's copy also doubles the tracking bench. A cheaper coupling-gain measurement in the same deck would bring CI back under 30 minutes, and it is not built yet.

The commutator's own configuration (DRC, LVS, extraction, its latch bench at three corners and its layout fault) took about 30 s of wall time, and the converter's circuit fault reruns the cmfb bench at three corners in a few seconds.
