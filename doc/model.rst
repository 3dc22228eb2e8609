Real-number model
=================

The model (``bustle_delta_model``) stands in for the error node, both comparators and the commutator. It follows the DAC's integral, the feedback, as the receiver would rebuild it, and derives the node from it:

- While the DAC drives the node up the feedback falls at S_UP, and while it drives the node down the feedback rises at S_DOWN. Both slopes are referred to the input.
- The node is g times the input less the feedback less a step of DELTA/2, whose sign follows the DAC direction. The step is the reversal kick through the 1 kOhm sources. With the input shorted for the self-test, DELTA_TEST takes its place.
- inc fires when the rising node reaches VT_INC, and dec when the falling node reaches -VT_DEC. Only the comparator that the node heads for can fire, once before each reversal.
- The DAC reverses TD_STEP + TD_RAMP / s after the crossing, where s is the node's approach slope in mV/ns. The time of each reversal is kept exactly (event_ns) and is not rounded to the time step.
- After each event the next threshold gets a fresh Gaussian draw of NOISE rms (seed SEED), which stands in for the comparators' noise.

The model steps in time by STEP. A step that holds a reversal is split at it, so the feedback is exact between events, and a crossing is placed by linear interpolation within its step. The model bench runs it at a STEP of 0.05 ns.

Parameters
----------

The model bench (``benches/model_bench.py``) measures every parameter in short block decks on the corner's models and cells, then prints it. Each deck runs on one thread.

.. list-table::
   :header-rows: 1

   * - parameter
     - deck
     - how
   * - S_UP, S_DOWN, GAIN, DELTA
     - slope
     - steering forced each way through the 1 kOhm sources, g from the gain probe, DELTA from the step of the pin difference at a forced reversal
   * - DELTA_TEST
     - short step
     - the same forced reversals with the input short closed and the pins held at common mode through 1 kOhm
   * - VT_INC
     - comparator
     - Vt plus threshold_mv, the inc comparator's DC trip at zero mismatch
   * - VT_DEC
     - comparator noise
     - the dec comparator's own DC trip at zero mismatch, found by bisection
   * - TD_STEP, TD_RAMP
     - comparator, commutator
     - fit to the comparator's delays at its three ramps, plus the latch delay (below)
   * - NOISE
     - comparator noise
     - input-referred noise at the trip point from .noise (below)

We fit delay = a + b / s by least squares to the comparator's delays at its three ramps, with s the node slope that the deck measures (near 3.1, 6.9 and 14 mV/ns). TD_STEP is a plus the latch delay, the mean of the commutator deck's set and rst edges to the current crossover. The comparator deck times its delays from the node crossing Vt, while the model times them from its own trip, threshold_mv further on, so TD_RAMP is b less threshold_mv. The largest residual of the fit is 0.14, 0.20 and 0.11 ns at tt, ss and ff, at the 6.9 mV/ns ramp. The 33 mV step delay is printed but not fitted, because no approach in the loop is a step.

We took the latch delay from the commutator deck rather than switch_ns from the loopdelay bench, because the two agree within 0.02 ns at every corner (0.34, 0.50 and 0.27 ns against 0.35, 0.52 and 0.27 ns) and the commutator deck takes 8 s where the loopdelay deck takes about 240 s.

.. list-table:: Parameters, model bench, schematic (commutator extracted)
   :header-rows: 1

   * - parameter
     - tt
     - ss
     - ff
   * - S_UP (mV/ns)
     - 11.88
     - 9.19
     - 15.91
   * - S_DOWN (mV/ns)
     - 11.88
     - 9.19
     - 15.93
   * - VT_INC, VT_DEC (mV)
     - 18.32, 18.32
     - 18.94, 18.94
     - 17.72, 17.72
   * - GAIN
     - 0.750
     - 0.776
     - 0.726
   * - DELTA (mV)
     - 8.96
     - 8.06
     - 10.23
   * - DELTA_TEST (mV)
     - 0.61
     - 0.61
     - 0.76
   * - TD_STEP (ns)
     - 3.81
     - 4.77
     - 3.28
   * - TD_RAMP (mV)
     - 4.74
     - 4.95
     - 4.22
   * - NOISE (mV rms)
     - 0.446
     - 0.409
     - 0.483

Comparator noise
----------------

ngspice's devices are silent in transient, so the threshold dither is an estimate. The noise deck drives the node from a noiseless source, finds each comparator's trip point and runs .noise there. The input-referred density is about 38 nV/rtHz above a few MHz, with flicker noise below. We integrate it from 10 kHz to 1 / (2 td), with td the comparator's delay at the 6.9 mV/ns ramp (96 to 139 MHz), because the comparator averages its input over about one delay. The estimate leaves out the noise of the node's own network (the DAC's current sources and steering pair, the 1 kOhm sources and the sense resistors), and it treats slow noise as if it were drawn afresh at every event. The dither costs about 5.5 dB of SNDR at tt (the sweep's threshold dither table).

SNDR
----

``model/sndr.py`` rebuilds the feedback from the event list alone. It integrates S_DOWN after each inc and -S_UP after each dec between the exact event times, and averages the result over each 0.5 ns interval of a grid, which is exact for a piecewise-linear signal and also filters the grid's aliases. The input sine is averaged over the same grid. Both get a 4-term Blackman-Harris window, and their spectra are compared bin by bin within 0.2 to 2 MHz. The rebuilt signal may lag the input by a pure delay of up to 50 ns, which is fitted and is no error. Its gain and sign are not fitted, so a wrong slope or a swapped inc and dec shows as error. The model bench runs 500 kHz at -1 dBFS (356.5 mV peak, full scale being 800 mV peak-to-peak differential) and reads SNDR over 64 us after 1 us of settling.

The fitted delay is 3.8, 4.8 and 3.3 ns at tt, ss and ff, about the model's own loop delay. Without it the same run at tt would read 38.4 dB.

Results
-------

The model bench runs the transistors on the tracking stimulus (gain probe, then the tracking deck, full-scale 2 MHz sine from 200 ns, counted from 300 to 2800 ns) and the model on the same stimulus, and compares the event counts. Each figure below comes from one ``signoff sim signoff/bustle_delta.toml model --corner CORNER`` run, with the converter's blocks on the schematic and the commutator extracted.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - events, transistors / model
     - 190 / 189
     - 136 / 138
     - 249 / 245
     -
   * - agreement_pct
     - 0.53 %
     - 1.47 %
     - 1.61 %
     - at most 5 %
   * - sndr_db, model
     - 64.4 dB
     - 64.5 dB
     - 64.9 dB
     - at least 30 dB
   * - idle interval between events, transistors / model
     - 11.97 / 12.05 ns
     - 15.52 / 15.40 ns
     - 9.53 / 9.71 ns
     -

The idle intervals are read from the same runs, between the loop's first events and the start of the sine at 200 ns (two to eight intervals on the transistors). They agree within 2 percent at every corner, which we checked before trusting SNDR.

SNDR is limited by the threshold dither in the model and rises by 1 dB for each dB of input level up to about -6 dBFS, so the in-band error is a floor rather than distortion. It falls with frequency to 53.4 dB at 2 MHz. The sweeps below were made at the parameters of the tt run.

.. include:: model_sweep.rst

.. image:: model_sweep.png

Time step
---------

The reversal times are exact and only the crossing is interpolated within a step, so STEP hardly matters. In the sweep's time step table (500 kHz at -1 dBFS, tt parameters), halving the bench's STEP from 0.05 to 0.025 ns moves SNDR by less than 0.001 dB against the 0.5 dB allowed, and the two event lists differ by at most 0.3 ps.

Planted fault
-------------

The fault ``dac_source_width`` draws the triode device of the p-side half-current source 4 um wide where 16 um was meant. The p side then sources less than the n side, the common-mode loop lowers pg for both, and S_UP falls while S_DOWN rises.

The commutator is drawn, so every bench simulates its extracted layout. A patch of the schematic alone does not reach the benches: in a scratch configuration with the slope bench, its row and that fault alone, the slopes stayed at 11.88, 9.19 and 15.91 mV/ns and the fault was not caught. The fault therefore changes the layout script in the same way (the two p-side triode devices drawn 2 um wide), so the layout still matches its schematic (signoff extract, LVS match), and its entry rebuilds the layout in the copy. The same scratch configuration then gave the figures below (slope bench, schematic with the patched commutator layout extracted) and caught the fault at ss: ``caught by spec:slope: 6.18108 mV/ns (at least 7.5) at ss_n20C_1v62``.

.. list-table::
   :header-rows: 1

   * - slope bench
     - tt
     - ss
     - ff
   * - S_UP / S_DOWN, clean (mV/ns)
     - 11.88 / 11.88
     - 9.19 / 9.19
     - 15.91 / 15.92
   * - S_UP / S_DOWN, with the fault (mV/ns)
     - 7.90 / 19.26
     - 6.18 / 13.27
     - 11.88 / 30.04

We ran the model bench once at ss in a patched copy of the project. The clean figures are from the ss run above.

.. list-table::
   :header-rows: 1

   * - model bench, ss
     - clean
     - with the fault
   * - S_UP / S_DOWN
     - 9.19 / 9.19 mV/ns
     - 6.18 / 13.28 mV/ns
   * - sndr_db
     - 64.5 dB
     - 63.7 dB
   * - events, transistors / model
     - 136 / 138
     - 105 / 120
   * - agreement_pct
     - 1.47 %
     - 14.3 %

SNDR barely moves, because the model's rebuild knows the faulty slopes. The event count does move: with S_UP at 6.18 mV/ns the node approaches +Vt at as little as 0.9 mV/ns during the sine, far below the comparator's slowest measured ramp, where the delay fit no longer holds. The fault's own catch is the slope row.

What was not run
----------------

- The model has no mismatch. Its thresholds are the comparators' systematic trips, and the window's spread is not in it.
- The comparators are not drawn, so their delays and noise are from the schematic with estimated wire loads.
- DELTA_TEST is measured, but none of these runs shorts the input. It is there for the controller's testbench.
- The sweeps ran at the tt parameters only, and the crossed corners were not run.
- The transistor tracking run takes most of the bench's CPU time. A 100 ps maximum step in place of 50 ps halved it at tt but moved the transistor count from 190 to 189 (a run not committed), so the bench keeps the tracking bench's deck unchanged.
