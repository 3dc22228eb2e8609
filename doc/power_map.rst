Power map
=========

The converter's supply current is split by block under the tracking stimulus, the full-scale 2 MHz sine through 1 kOhm sources, at tt. `make power-map` runs ``signoff sim signoff/power/map.toml power_map --corner tt``, which is outside CI. The bench (benches/power_map.py) rewrites the top level so that every block instance takes its supply through a 0 V source of its own, runs the gain probe, and then runs the tracking deck (benches/tracking.sp) on that netlist with nothing else changed. The comparators and the commutator are extracted, as signoff runs them, and the bias, frontend and pulse generator are simulated from their schematics. Each current is the mean over the tracking bench's span, from 300 ns to 2.8 us.

We count the currents as follows:

- The bias is charged only its own current. What its comparator headers pass belongs to the comparators.
- The pulse generator's current includes charging the 50 fF bench loads on inc and dec.
- The commutator's DAC share is the current of its ib pin. The tail copies it one to one, and the half-current sources return the tail's current on average, so this share does not follow the events. The rest of the commutator's current is charged to the events.
- The blocks' currents must add up to the supply source's within 0.1 percent, or the bench fails.

Block currents
--------------

The commit that adds this map (on commit 5e0e06a, before the comparator headers), comparators and commutator extracted:

.. list-table::
   :header-rows: 1

   * - block
     - current
     - share
   * - comparator, inc
     - 58.11 uA
     - 30.0 %
   * - comparator, dec
     - 58.06 uA
     - 30.0 %
   * - bias
     - 30.63 uA
     - 15.8 %
   * - commutator
     - 20.48 uA
     - 10.6 %
   * - pulse generator
     - 17.57 uA
     - 9.1 %
   * - frontend
     - 8.57 uA
     - 4.4 %
   * - whole converter
     - 193.42 uA, 348.15 uW
     -

The same run gave the tracking bench's own figures (error 65.99 mV, no event fault, reversal step 7.43 mV), so the split netlist converts as the tracking bench does.

Event rate and charge per event
-------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - events in the 2.5 us span
     - 267
   * - event rate
     - 1.068e8 per second
   * - pulse generator, charge per event
     - 0.165 pC
   * - commutator, DAC share
     - 5.74 uA
   * - commutator less its DAC, charge per event
     - 0.138 pC

The two blocks take 0.303 pC an event between them, so every 10 million events a second cost 3.0 uA, 5.5 uW at 1.8 V. The comparators are 60 percent of the power and do not depend on the event rate.
