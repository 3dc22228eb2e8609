Comparator offset budget
========================

The comparator's static trip at the error node moves with every device's mismatch draw. We budget that movement device by device on the schematic. Each MOSFET gets a 1 mV source in series with its gate, and each res_high_po segment gets 1 percent more body resistance and, separately, 1 percent more head resistance, one at a time. Each run finds the inc comparator's trip in the comparator bench's own circuit (its input network and hold resistors, the dec comparator and the latch loads). The trip shift per unit, times that draw's sigma from the kit, is the draw's share of the trip sigma. The draws are independent, so they add in root sum of squares.

Running it
----------

``make offset-budget`` runs the landed cell at tt and ss_n20C_1v62. ``make offset-budget COMPARATOR=FILE CORNERS=tt`` budgets a candidate cell file instead, which must define the subcircuit ``comparator`` with the landed ports. Each corner takes about one minute. The bench is a command bench in a configuration of its own under signoff/offset, so CI does not run it, and it simulates through the sign-off corner header with mismatch off. The device groups are listed in the groups file beside the script. A device that no group names stands alone, and a resistor chain's segments are grouped by their common name.

The log (``build/offset/budget/spec/offset/CORNER/command.log``) lists every draw with its sigma, its trip shift per unit and its trip sigma, then the groups sorted by share of the variance, and the figures below. The same rows go to ``offset_budget.csv`` in the run folder. The sign of a shift is that of a positive gate source (a lower NMOS threshold, a higher PMOS threshold magnitude).

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - trip_sigma_mv
     - trip sigma at the node with the sigmas that the models draw
   * - trip_sigma_constants_mv
     - the same with the plain constants, no nfet geometry factor and no poly heads
   * - mosfet_sigma_mv
     - the MOSFETs' part of trip_sigma_mv

Sigmas that the models draw
---------------------------

We read the sigmas from the combined library that signoff loads, since that is what every mismatch sample draws.

.. list-table::
   :header-rows: 1

   * - draw
     - sigma
   * - nfet_01v8 threshold
     - 3.356 mV um times f(W, L), over sqrt(W L mult)
   * - pfet_01v8 threshold
     - 5.856 mV um over sqrt(W L mult)
   * - res_high_po body resistance
     - 2.06 percent um over sqrt(W L mult)
   * - res_high_po head resistance
     - 6.3 percent um^0.5 over sqrt(W mult), of the head's 718 ohm at W = 0.35 um

Three things differ from the constants as they are usually quoted:

- The nfet_01v8 model multiplies its whole threshold term, mismatch included, by f(W, L) = (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999), with W and L in um. f is 1.04 for the 16/1 signal pair, 1.28 for the 2/0.5 second-stage pair and 1.73 for the 1/0.3 shunt-feedback and copy devices. The pfet_01v8 has no such factor.
- Each res_high_po instance has a head resistor with its own draw. At W = 0.35 um that is 10.6 percent of 718 ohm, about 0.25 percent of a 30 um segment.
- An instance's ``m`` does not enter the root. Its copies share one draw at the sigma of one copy, while ``mult`` divides it: in a deck run by hand on the tt mismatch header, a diode-connected 1/1 nfet at 10 uA spread by the same amount over three seeds with m=4 as with m=1, and by half with mult=4.

With mismatch only in the MOSFET thresholds, the MIM capacitance and the poly, a MIM capacitor has no DC effect on the trip and is not budgeted.

Trips are found by a servo
--------------------------

With the .spiceinit that signoff writes for its runs (tried as a whole), every point of a DC sweep starts its solution afresh, at about 180 iterations and 60 ms a point against about 3 iterations without it. Sweeps over 5 mV in 5 uV steps for each of the 94 draws had not finished after twelve minutes. The budget deck therefore finds each trip from two operating points with a servo from the comparator's output back to the hold source (0.2 V at the node per volt of output, a loop gain near 400), and a secant through the two points. With the servo gain at zero the circuit is the comparator bench again, and each run first finds the nominal trip with the bench's own sweeps and fails if the servo's trip differs from it by more than 1 uV. It fails too when a trip is missing, when the comparator's gain at the trip is under 100, or when the trip after all the draws are restored differs from the nominal one by more than 1 uV.

Landed comparator
-----------------

Commands ``make offset-budget`` (tt and ss_n20C_1v62) and ``signoff sim signoff/offset/budget.toml offset --corner ff_85C_1v98``, at commit 3067471 with the cells of commit 5e0e06a, on the schematic. ``make offset-budget`` gave the same figures again at commit a49e6c5. Each group's trip sigma at the node in mV, then its share of the variance.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - tt
     - ss_n20C_1v62
     - ff_85C_1v98
   * - second-stage pair
     - xmap, xman
     - 1.99, 35.0 %
     - 2.12, 36.0 %
     - 1.91, 33.0 %
   * - second-stage PMOS sources and diode
     - xmsr, xmpdio, xmsl
     - 1.76, 27.3 %
     - 1.91, 29.1 %
     - 1.71, 26.5 %
   * - signal pair
     - xmsp, xmsn
     - 1.23, 13.4 %
     - 1.23, 12.1 %
     - 1.23, 13.8 %
   * - preamplifier loads
     - xrpos, xrneg
     - 0.91, 7.3 %
     - 0.81, 5.2 %
     - 1.05, 10.1 %
   * - reference of the PMOS diode
     - xmpref
     - 0.73, 4.7 %
     - 0.79, 5.0 %
     - 0.71, 4.6 %
   * - threshold array
     - xmtn1a to xmtp2
     - 0.62, 3.4 %
     - 0.63, 3.2 %
     - 0.61, 3.4 %
   * - copy stage
     - xmc, xrcl1 to 3
     - 0.57, 2.9 %
     - 0.63, 3.2 %
     - 0.56, 2.8 %
   * - shunt-feedback stage
     - xmt, xrtl, xrtf
     - 0.57, 2.8 %
     - 0.61, 3.0 %
     - 0.58, 3.0 %
   * - second-stage tail
     - xmtail21, xmtail22
     - 0.52, 2.4 %
     - 0.56, 2.5 %
     - 0.50, 2.2 %
   * - preamplifier tails
     - xmtails1 to xmtailt2
     - 0.23, 0.5 %
     - 0.29, 0.7 %
     - 0.18, 0.3 %
   * - everything else
     - cascodes, output inverter, bias diode, left replica stage, xrtop
     - under 0.11 each, 0.2 %
     - under 0.12 each, 0.2 %
     - under 0.10 each, 0.2 %
   * - root sum of squares
     -
     - 3.36
     - 3.54
     - 3.32
   * - MOSFETs alone
     -
     - 3.23
     - 3.44
     - 3.15
   * - with the plain constants
     -
     - 2.99
     - 3.15
     - 2.96

Within the second stage only the sense side counts: xmsr and xmpdio each move the trip by 0.42 to 0.43 mV per mV at tt, and xmsl by 0.01. The second-stage pair moves it by 0.32 to 0.33 mV per mV, so the preamplifier's gain in front of it is near 3. The 1/0.3 devices xmt and xmc move the trip by only 0.05 mV per mV, but their 10.6 mV sigma gives 0.57 mV each. Every resistor but xrpos and xrneg is under 0.011 mV, heads included. The heads of xrpos and xrneg give 0.24 mV each, about 1 percent of the variance.

With the plain constants the budget gives 2.99 mV at tt, the figure of the first hand-made budget. The difference up to 3.36 mV is almost all the nfet geometry factor on the small second-stage and shunt-feedback devices.

The comparator's own budget is 2.45 g mV, 1.57 mV at g = 0.64. The signal pair alone takes 1.23 mV of it as the models draw, which leaves 0.97 mV for everything behind it, against 3.13 mV now. The groups behind the signal pair must therefore lose about 90 percent of their variance together, and the second-stage pair and the PMOS sources and diode alone are 62 percent of the total.

A candidate run shows how the tool is used on a trial file: the landed cell with xmap and xman at w=4 l=1 (four times the area, a copy in build/ that was not committed) gives 2.78 mV at tt and 2.80 mV at ff_85C_1v98, with the second-stage pair down to 0.85 mV and the PMOS sources and diode at the top with 37 percent (``make offset-budget COMPARATOR=build/candidate/comparator.spice CORNERS=tt,ff_85C_1v98``, same commit). That candidate's speed was not simulated.

Revised comparator
------------------

The revision V9 (design notes, Comparator, Third revision) lengthens the three PMOS sources of the second stage to 4 um, raises the preamplifier's loads to two 25.5 um segments under an 8 um top resistor, so its gain is near 5 in place of 3, and feeds the bias diode as two units in series. Command ``make offset-budget CORNERS=tt,ss_n20C_1v62,ff_85C_1v98`` at commit d71a16c, whose cells/comparator.spice is V9, on the schematic. Each group's trip sigma at the node in mV, then its share of the variance.

.. list-table::
   :header-rows: 1

   * - group
     - tt
     - ss_n20C_1v62
     - ff_85C_1v98
   * - signal pair
     - 1.23, 35.3 %
     - 1.23, 33.5 %
     - 1.23, 35.6 %
   * - second-stage pair
     - 1.14, 30.5 %
     - 1.23, 33.4 %
     - 1.09, 27.8 %
   * - preamplifier loads
     - 0.71, 11.6 %
     - 0.62, 8.6 %
     - 0.82, 15.8 %
   * - threshold array
     - 0.62, 8.9 %
     - 0.63, 8.7 %
     - 0.61, 8.7 %
   * - reference of the PMOS diode
     - 0.41, 3.9 %
     - 0.43, 4.1 %
     - 0.39, 3.6 %
   * - copy stage
     - 0.33, 2.5 %
     - 0.37, 3.0 %
     - 0.31, 2.2 %
   * - shunt-feedback stage
     - 0.32, 2.3 %
     - 0.35, 2.7 %
     - 0.31, 2.2 %
   * - second-stage tail
     - 0.29, 2.0 %
     - 0.32, 2.3 %
     - 0.28, 1.8 %
   * - second-stage PMOS sources and diode
     - 0.26, 1.5 %
     - 0.28, 1.8 %
     - 0.24, 1.3 %
   * - everything else
     - under 0.23 each
     - under 0.29 each
     - under 0.18 each
   * - root sum of squares
     - 2.07
     - 2.13
     - 2.07

The PMOS sources and diode fell from 1.76 to 0.26 mV at tt, and the doubled gain halved what sits behind the second-stage pair. The trip sigma is 38 percent below the landed cell's at every corner, but still 0.5 to 0.6 mV over the 1.57 mV budget. The signal pair and the second-stage pair then carry two thirds of the variance. The second pair cannot grow without slowing pos and neg (design notes, Area and trip tuning), and the signal pair cannot grow without lowering g, which the input-referred window divides by. V9 was drawn and run in the loop, where it missed the tracking row at ff, so the landed cell stays (design notes, Drawn revisions).

Window bench over 100 samples
-----------------------------

Command ``make window-samples`` (the window bench through the gain probe, ``--schematic --samples 100`` at tt), cells of commit 5e0e06a, on the schematic. It ran at commit 3067471 one process at a time, and again at commit a49e6c5 with two processes in 3.7 minutes, with the same figures. The trip correlation and the mean gain were added to the statistics after that run and were read from its logs by the statistics script of commit 1eefab7. Samples 1 to 30 have the seeds of CI's 30 and reproduce its figures.

.. list-table::
   :header-rows: 1

   * - figure
     - 100 samples
     - samples 1 to 30
   * - inc trip sigma at the node, with its 95 percent interval
     - 3.07 mV (2.70 to 3.57)
     - 2.43 mV (1.94 to 3.27)
   * - dec trip sigma at the node, with its 95 percent interval
     - 3.42 mV (3.00 to 3.97)
     - 3.82 mV (3.04 to 5.13)
   * - inc and dec trip means
     - 16.06 and -15.80 mV
     - 16.15 and -15.89 mV
   * - window mean
     - 49.46 mV
     - 49.76 mV
   * - window sigma, input-referred
     - 6.92 mV
     - 7.23 mV
   * - window, mean minus and plus 3 sigma
     - 28.69 to 70.23 mV
     - 28.06 to 71.46 mV
   * - variance ratio, larger over smaller
     - 1.23
     - 2.47
   * - two-sided probability of that ratio with equal variances (F test)
     - 0.30
     - 0.018
   * - correlation of the inc and dec trips
     - 0.06
     - -0.07
   * - mean coupling gain of the gain probe
     - 0.644
     - 0.644

The 1.6 times difference in sigma between the two comparators that the 30 samples showed is chance. Over 100 samples the ratio of the variances is 1.23, which equal variances give 30 percent of the time, and both 95 percent intervals contain both sigmas. The first 30 alone give a probability of 0.018, under the usual 5 percent, so a 30-sample sigma must not be used to tell the two comparators apart. The two are the same cell with their inputs swapped, so their budgets are the same.

The budget's 3.36 mV lies within both intervals, 3 percent above the pooled 3.25 mV of the 100 samples. The plain constants' 2.99 mV lies just below the dec interval. The inc and dec trips are almost uncorrelated, so the budget predicts a window sigma of sqrt(2) times 3.36 mV over the mean gain of 0.644, which is 7.4 mV, against the 6.9 mV measured. The bias and frontend also mismatch in the window bench, and their part is not in the budget.

With the supply headers
~~~~~~~~~~~~~~~~~~~~~~~

The comparators now take their supply through headers in the bias block, which adds devices to the netlist ahead of them, so every seed draws other mismatch values. ``make window-samples JOBS=6`` on commit e774a43 (the landed comparator with its headers, schematic) gave a window sigma of 6.93 mV over 100 samples (28.31 to 69.88 mV), inc and dec trip sigmas of 3.01 and 3.08 mV, and an F test probability of 0.82, the same statistics as without the headers. Over the first 30 seeds the same run gave 2.44 and 2.95 mV and a window of 35.06 to 64.72 mV, against 2.43 and 3.82 mV without the headers. The CI run of commit 29a0129 (extracted) printed edges 0.9 to 4.2 mV further out than the run of commit 3777add, which is within the spread of a 30-sample estimate.

Not run
-------

- The budget of the extracted comparator. The tool takes the schematic, and the window bench over 100 samples was run on the schematic only.
- The window over 100 samples at ss and ff.
