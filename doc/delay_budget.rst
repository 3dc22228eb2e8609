Comparator delay budget
=======================

The comparator's delay on the slowest approach is split by stage, so that a revision can be aimed at the stages that take the time and at the nets where the drawn wiring slows them. The chain is the one in the comparator's schematic:

- the node (errp - errn at the cell's inp and inn),
- the signal pair's drains (dn - dp) and, above the cascodes, the preamplifier output (neg - pos),
- the second stage's sense output,
- the shunt-feedback stage (rise),
- the copy stage (fall),
- the output inverter (out).

A DC sweep of the node finds the static trip, where out is at half supply, and gives the level that every signal holds there. On the 3.1 mV/ns ramp of the comparator bench, each signal's crossing of its own trip level is timed, and a stage's share is its output crossing less its input crossing. The chain starts where the node crosses Vt, as the comparator bench does, so the systematic threshold error is the first stage and the shares add up to the bench's slow_delay_ns.

Running it
----------

``make delay-budget`` runs benches/delay_budget.py at ss_n20C_1v62 through its own configuration (signoff/budget/comparator_delay.toml, which CI does not run), once on the schematic and once on the extracted layout, extracts the cell, and prints both tables below. A candidate cell is budgeted with ``make delay-budget COMPARATOR=path/to/comparator.spice``, with ``COMPARATOR_LAYOUT=path/to/comparator.gds`` once it is drawn, or with ``COMPARATOR_LAYOUT=`` for the schematic column alone. The candidate's subcircuit must be called comparator and keep the net names of the chain above, and its drawn cell must label them.

The bench reuses the circuit of the comparator bench unchanged (same input network, node calibration, loads and ramp) and replaces only its control section. The run stops with an error when the trip is not found exactly once, when a signal starts on the wrong side of its level or never crosses it in the expected direction, or when any measure, column or printed capacitance is missing.

Stage table
-----------

``make delay-budget`` at ss_n20C_1v62 on commit e6c9a07, whose comparator is that of commit 5e0e06a. The node moved at 3.07 mV/ns in both runs, and the totals agree with the comparator bench's slow_delay_ns as the architecture gives it (2.37 ns on the schematic without wire loads, 3.07 ns extracted).

.. list-table::
   :header-rows: 1

   * - stage
     - schematic, ns
     - extracted, ns
     - added by the layout, ns
   * - node from Vt to its static trip
     - 0.163
     - 0.163
     - 0.000
   * - signal pair to its drains (dn - dp)
     - 0.699
     - 0.885
     - 0.186
   * - cascodes and loads (neg - pos)
     - 0.335
     - 0.490
     - 0.156
   * - second stage (sense)
     - -0.349
     - -0.630
     - -0.281
   * - shunt-feedback stage (rise)
     - 0.535
     - 0.830
     - 0.295
   * - copy stage (fall)
     - 0.456
     - 0.744
     - 0.288
   * - output inverter (out)
     - 0.535
     - 0.589
     - 0.054
   * - node crossing Vt to out at half supply
     - 2.374
     - 3.071
     - 0.697

Notes on the table:

- The first stage is the systematic threshold error. The static trip sits 0.50 mV above Vt at the node, which the ramp covers in 0.16 ns. It is the same both ways and is inside the comparator's own threshold row.
- The second stage comes out negative because sense is the input of the shunt-feedback stage, not a free output. Its level follows rise through the feedback resistor, and rise lags on the ramp, so sense passes its static level before neg - pos does. The two stages must be read together: from neg - pos to rise takes 0.186 ns on the schematic and 0.200 ns extracted.
- Without the threshold error, the preamplifier (pair, cascodes and loads) takes 1.03 ns of the schematic's 2.37 ns and the copy stage and inverter 0.99 ns. The second and shunt-feedback stages together are the cheapest part of the chain.
- The layout adds 0.70 ns. Of that, 0.34 ns is in the preamplifier, 0.29 ns in the copy stage and 0.05 ns in the inverter. Between neg - pos and rise it adds only 0.01 ns.

A stage's share is measured on the ramp that the previous stage hands it, so a stage that gets a later but steeper input can show less added time than its own RC alone would give. The added column is therefore where the time appears, not a set of independent RC products.

Capacitance on each net
-----------------------

The wiring column is the extracted capacitance from ``signoff extract`` of the drawn comparator (the same netlist that the extracted run simulated), summed over every capacitor on the net: to vss and vdd, and coupling to other nets. The device column is from the schematic run: the capacitances that ngspice reports for each device at the static trip (cgg at a gate, cdd and the drain junction at a drain, css and the source junction at a source), plus the oxide capacitance of each poly resistor head. It leaves out the gate overlap capacitance (the kit's cgdo and cgso are about 0.25 fF per um of width for nfet_01v8), and no Miller gain is applied to either column. Net names starting with net\_ are inner nodes of the resistor chains.

.. list-table::
   :header-rows: 1

   * - net
     - device, fF
     - wiring, fF
     - of it to vss and vdd, fF
     - largest coupling, fF
   * - inp
     - 76.0
     - 4.79
     - 1.39
     - 1.10 to tails
   * - inn
     - 74.0
     - 4.31
     - 1.41
     - 1.23 to dn
   * - dp
     - 32.8
     - 25.85
     - 10.99
     - 3.75 to tailt
   * - dn
     - 32.9
     - 25.42
     - 9.73
     - 3.27 to tails
   * - pos
     - 7.7
     - 4.95
     - 2.45
     - 1.23 to dp
   * - neg
     - 7.7
     - 5.04
     - 2.87
     - 1.16 to dn
   * - left
     - 6.7
     - 8.93
     - 6.63
     - 0.82 to pgate
   * - sense
     - 5.2
     - 5.27
     - 3.90
     - 0.38 to pgate
   * - rise
     - 3.6
     - 2.80
     - 1.88
     - 0.31 to net_50_97_48_1
   * - fall
     - 3.6
     - 3.72
     - 2.58
     - 0.30 to net_53_46_48_1
   * - out
     - 1.4
     - 2.43
     - 1.95
     - 0.32 to left

What the two tables show together:

- The pair drains carry 26 fF of wiring against 33 fF of devices. Each of dp and dn joins the signal pair, the threshold array's two drain devices and the cascode, drawn as seven devices, and the pair stage gains 0.19 ns. Per femtofarad it is the cheapest wiring in the cell (see below).
- fall carries 3.7 fF of wiring against 3.6 fF of devices on an 86 kOhm load, so its RC doubles and the copy stage gains 0.29 ns. pos and neg gain 5 fF on 7.7 fF behind 28 kOhm, which is the 0.16 ns of the cascode stage.
- sense and rise also gain about their own device capacitance in wiring, yet the two stages together gain only 0.01 ns.
- left carries the most wiring after the drains (8.9 fF), but it lies off the signal path.
- The node inputs (inp, inn) carry under 5 fF of wiring, which is small beside about 75 fF of gate.

Wiring on one net at a time
---------------------------

To tell which nets' wiring costs the time, trial copies of the schematic each got the total extracted wiring of one net (or of one pair of nets) as a single capacitor to vss, and ran as candidates with ``signoff sim signoff/budget/comparator_delay.toml budget --corner ss_n20C_1v62 --schematic -D schematic=TRIAL`` on commit 00bbe2e. The copies were not committed. A lumped capacitor to vss treats coupling as if the other net stood still, so the figures are an attribution, not a second extraction.

.. list-table::
   :header-rows: 1

   * - wiring added
     - fF
     - total, ns
     - added, ns
   * - none (schematic)
     -
     - 2.374
     -
   * - fall
     - 3.7
     - 2.629
     - 0.254
   * - pos and neg
     - 5.0 each
     - 2.544
     - 0.170
   * - dp and dn
     - 25.8 and 25.4
     - 2.545
     - 0.171
   * - sense
     - 5.3
     - 2.542
     - 0.168
   * - out
     - 2.4
     - 2.423
     - 0.049
   * - rise
     - 2.8
     - 2.408
     - 0.034
   * - inp and inn
     - 4.8 and 4.3
     - 2.374
     - 0.000
   * - left
     - 8.9
     - 2.318
     - -0.057
   * - sense, rise and left together
     -
     - 2.516
     - 0.142

The single nets add up to 0.79 ns against the 0.70 ns of the full extraction. Per femtofarad, fall costs about 0.07 ns, sense about 0.03 ns and pos and neg together about 0.017 ns, while dp and dn cost under 0.004 ns each. The redraw should therefore shorten fall and sense first, then pos and neg, and only then the large drain nets. Note that capacitance on left makes the comparator slightly faster, so wiring on left need not be shortened.

Loop delay with and without the drawn wiring
--------------------------------------------

``signoff sim signoff/bustle_delta.toml loopdelay --corner ss_n20C_1v62``, once with ``--schematic`` and once without, on the cells and benches of commit 5e0e06a (this branch adds no change to them). In the extracted run the comparators and the commutator are the drawn cells, and bias, frontend and pulse generator are schematics in both runs.

.. list-table::
   :header-rows: 1

   * - loopdelay figure at ss
     - schematic, ns
     - extracted, ns
     - added by the layout, ns
   * - worst event (delay_ns, the slow approach)
     - 2.760
     - 3.515
     - 0.755
   * - idle loop (idle_delay_ns)
     - 2.294
     - 3.123
     - 0.829
   * - comparator output to DAC reversal (switch_ns)
     - 0.299
     - 0.423
     - 0.124

The revised budgets (bustle-delta architecture, Second revision: the drawn comparator, Revised budgets) allow at most 2.8 ns extracted and at most 0.55 ns added by the extraction, so at most 2.25 ns on the schematic. Against them:

- The extraction adds 0.755 ns on the worst event, 0.205 ns over its 0.55 ns budget. About 0.12 ns of it is between the comparator output and the DAC reversal (the drawn commutator and the wiring on out), and roughly the remaining 0.63 ns is in the comparator, which on the comparator bench's 3.1 mV/ns ramp adds 0.70 ns.
- If the commutator's part stays at 0.12 ns, the comparator's own adder must come down to about 0.43 ns in the loop, which is roughly the copy stage's 0.29 ns or the preamplifier's 0.34 ns removed.
- On the schematic the worst event is 2.76 ns against 2.25 ns, so the circuit itself must be about 0.5 ns faster before any layout.

Not run
-------

Only ss_n20C_1v62 was run, since it is the corner that misses. The budget was not run at tt or ff, nor on a circuit with the lead capacitors or the larger Cc of the architecture's trials. The stage times are on the comparator bench's slow ramp alone, not on the 6.9 and 14 mV/ns ramps or the step, although the script could be pointed at them.
