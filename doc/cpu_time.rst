CPU time of the benches
=======================

The table gives ngspice's total analysis time, in seconds, for each bench at each corner, as the ``rusage all`` report at the end of each run log states it. The logs are those of one ``.ci/run`` on a fresh clone of the commit that added the slew boost, which had up to eight simulations sharing the machine's eight cores, so the figures are higher than a run alone would take. In earlier runs alone at tt, before the slew boost, the tracking bench took 453 s and the self-test bench 289 s of user time. The sign-off command spent 1236 s of wall time on its spec check.

.. list-table::
   :header-rows: 1

   * - bench
     - runs a corner
     - tt
     - ss
     - ff
   * - tracking
     - 1
     - 772
     - 718
     - 801
   * - selftest
     - 1
     - 346
     - 324
     - 308
   * - loopdelay
     - 1
     - 317
     - 304
     - 319
   * - startup, 0.1 us ramp, en with the supply
     - 1
     - 103
     - 96
     - 98
   * - startup, 0.1 us ramp, en 1 us later
     - 1
     - 130
     - 99
     - 155
   * - startup, 10 us ramp, en with the supply
     - 1
     - 343
     - 307
     - 315
   * - startup, 10 us ramp, en 1 us later
     - 1
     - 308
     - 277
     - 270
   * - window, sum of the samples
     - 30
     - 628
     - 614
     - 541
   * - slope
     - 1
     - 33
     - 22
     - 23
   * - comparator
     - 1
     - 24
     - 27
     - 22
   * - cmfb
     - 1
     - 1.3
     - 2.0
     - 0.9

The whole set is about 8,650 seconds, most of it in the three closed-loop decks and the start-up runs, which carry the oscillating loop for microseconds each. The self-test bench is the only one that also runs Icarus, through d_cosim.
