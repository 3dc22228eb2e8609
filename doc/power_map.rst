Power map
=========

The converter's supply current is split by block under the tracking stimulus, the full-scale 2 MHz sine through 1 kOhm sources, at tt. ``make power-map`` runs ``signoff sim signoff/power/map.toml power_map --corner tt``, which is outside CI. The bench (benches/power_map.py) rewrites the top level so that every block instance takes its supply through a 0 V source of its own, runs the gain probe, and then runs the tracking deck (benches/tracking.sp) on that netlist with nothing else changed. The comparators and the commutator are extracted, as signoff runs them, and the bias, frontend and pulse generator are simulated from their schematics. Each current is the mean over the tracking bench's span, from 300 ns to 2.8 us.

We count the currents as follows:

- The bias is charged only its own current. What its comparator headers pass belongs to the comparators.
- The pulse generator's current includes charging the 50 fF bench loads on inc and dec.
- The commutator's DAC share is the current of its ib pin. The tail copies it one to one, and the half-current sources return the tail's current on average, so this share does not follow the events. The rest of the commutator's current is charged to the events.
- The blocks' currents must add up to the supply source's within 0.1 percent, or the bench fails.

Block currents
--------------

The current and share columns come from ``make power-map`` on the commit that adds the comparator headers, and the last column from the same run on commit 19a5aaf, before them.

.. list-table::
   :header-rows: 1

   * - block
     - current
     - share
     - before the headers
   * - comparator, inc
     - 57.86 uA
     - 30.0 %
     - 58.11 uA
   * - comparator, dec
     - 57.82 uA
     - 30.0 %
     - 58.06 uA
   * - bias
     - 30.63 uA
     - 15.9 %
     - 30.63 uA
   * - commutator
     - 20.49 uA
     - 10.6 %
     - 20.48 uA
   * - pulse generator
     - 17.63 uA
     - 9.1 %
     - 17.57 uA
   * - frontend
     - 8.57 uA
     - 4.4 %
     - 8.57 uA
   * - whole converter
     - 192.99 uA, 347.38 uW
     -
     - 193.42 uA, 348.15 uW

Each comparator's current includes its header, whose drop takes about 0.25 uA off each comparator. The same runs gave the tracking bench's own figures (error 66.01 and 65.99 mV, no event fault, reversal step 7.43 mV), so the split netlist converts as the tracking bench does.

Event rate and charge per event
-------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - before the headers
   * - events in the 2.5 us span
     - 268
     - 267
   * - event rate
     - 1.072e8 per second
     - 1.068e8 per second
   * - pulse generator, charge per event
     - 0.164 pC
     - 0.165 pC
   * - commutator, DAC share
     - 5.74 uA
     - 5.74 uA
   * - commutator less its DAC, charge per event
     - 0.138 pC
     - 0.138 pC

The two blocks take 0.302 pC an event between them, so every 10 million events a second cost 3.0 uA, 5.4 uW at 1.8 V. The comparators are 60 percent of the power and do not depend on the event rate.

A run of the bench took 195 s of ngspice analysis at tt and 3 min of wall time, with one other simulation of ours beside it.
