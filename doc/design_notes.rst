Design notes
============

These notes record each design failure met while the first cut was built, with its cause and the fix. Figures are from the schematic, in the block benches named.

Comparator
----------

Preamplifier with a PMOS mirror load
   The pfet_01v8 needs 1.1 to 1.3 V of source-gate voltage, so the stage after an integrating mirror load sat in triode and never switched, and the high-impedance nodes idled at a rail. The preamplifier now has res_high_po loads and the mirror moved to a second stage.

Gain device sized by width
   A gain PMOS four times wider than its mirror device had a threshold 40 mV higher, because the kit's threshold depends on width, and the stage stayed off. Every ratio in the comparator is now built from identical unit instances.

Large input pair
   A w=24 l=1 signal pair loaded each node with about 150 fF and cut the node slope to 4.6 mV/ns. The signal pair went back to w=8 l=0.5.

Delay
   Three attempts (resistive preamplifier with a matched gain stage, a sweep of about 50 sizings, and a current-mode version with replica inverters) gave 4.1, 3.1 at 54 to 60 uA, and 3.7 ns against the 1.9 ns budget. The preamplifier output carries about 30 fF at about 5 uA a device, which is too slow for a 6.9 mV/ns ramp within 45 uA. The row stays pending with the attempts recorded.

   The comparator bench now also runs a 14 mV/ns ramp and a step to 33 mV beyond Vt, and the step comes first, while the node still sits at zero. The first cut then measures as below (comparator bench, schematic). Its 6.9 mV/ns figure at ss rose from 4.92 to 5.19 ns because that ramp now starts from the node left 2.6 mV low by the step, so the slow internal nodes start further from balance.

   .. list-table::
      :header-rows: 1

      * - corner
        - 6.9 mV/ns
        - 3.1 mV/ns
        - 14 mV/ns
        - step
        - threshold error
        - current
      * - ss
        - 5.19 ns
        - 5.86 ns
        - 4.48 ns
        - 3.82 ns
        - 0.17 mV
        - 27.9 uA
      * - tt
        - 4.23 ns
        - 4.84 ns
        - 3.67 ns
        - 3.08 ns
        - -0.45 mV
        - 36.1 uA
      * - ff
        - 3.60 ns
        - 4.04 ns
        - 3.17 ns
        - 2.61 ns
        - -1.05 mV
        - 48.5 uA

   At ss the internal nodes show where the time goes. In the 33 mV step, sense crosses diode 1.5 ns after the node crosses Vt and rise reaches half supply 3.6 ns after it. The gain stage's PMOS copies see only about 25 mV of swing on sense, so rise is charged by a small difference of two currents.

Offset
   A 30-sample run gave 4.6 mV sigma at the node against the 1.8 mV budget. The pair's matching coefficient is near 4.9 mV um, so 1.8 mV needs about 20 um2 a device and about 100 fF on each node input, which the node's coupling gain cannot afford. This is a trade-off for the next revision, not a sizing slip.

   In the kit's models only the threshold voltage mismatches, at 3.36 mV um for one nfet_01v8, so a pair of 16 um2 devices gives 1.3 mV and a threshold array of four times that area 0.65 mV. Every stage after the preamplifier is divided only by the preamplifier's gain. In attempt 3 below, a second stage of 1 um2 NMOS and 1.2 um2 PMOS devices behind a gain of 2.6 raised the sigma at the node to 3.1 mV (inc trip) and 3.5 mV (dec trip) at ss (window bench, 30 samples, schematic). The 3 sigma window then spanned 22.8 to 64.3 mV against 35 to 65 mV.

Systematic threshold at ff
   At ff the trip sits 1.2 mV below Vt. The threshold array's transconductance is about 4 percent short of the signal pair's (0.8 mV) and the gain stage adds 0.4 mV.

Revision for speed and offset
   Three attempts were made against the revised budgets (at ss: 1.4 ns at 6.9 mV/ns, 1.8 ns at 3.1 mV/ns, 1.6 mV offset sigma, 0.5 mV threshold error, 60 uA). All three share a new front end:

   - a signal pair of w=16 l=1 (16 um2) and a threshold array of four such devices in two series strings, each pair on its own tail from unit mirrors of ib
   - NMOS cascodes between the pair drains and res_high_po loads of 15 to 21 kOhm, because the 48 um of pair drains otherwise put about 70 fF on the load nodes
   - an NMOS pair with a PMOS mirror that turns the preamplifier output into one current

   The figures come from the comparator bench with the candidate cell in place of cells/comparator.spice, at ss and schematic unless stated.

   .. list-table::
      :header-rows: 1

      * - attempt
        - 6.9 mV/ns
        - 3.1 mV/ns
        - 14 mV/ns
        - step
        - threshold error
        - current
      * - 1, CMOS inverter with 100 kOhm shunt feedback, a copy of it, output inverter
        - 2.99 ns
        - 3.13 ns
        - 2.74 ns
        - 2.26 ns
        - -1.93 mV
        - 39.8 uA
      * - 2, NMOS stage with a 80 kOhm load and 40 kOhm shunt feedback, a copy of it, output inverter, tails of 4, 4 and 3 units
        - 1.85 ns
        - 1.63 ns
        - 1.85 ns
        - 1.71 ns
        - -3.01 mV
        - 57.6 uA
      * - 3, as 2 with tails of 3, 3 and 2 units and a 120 kOhm load
        - 2.66 ns
        - 2.61 ns
        - 2.57 ns
        - 2.37 ns
        - -2.60 mV
        - 41.7 uA
      * - 3 at tt
        - 2.15 ns
        - 2.01 ns
        - 2.11 ns
        - 1.84 ns
        - -1.85 mV
        - 55.2 uA

   - Attempt 1 was dropped because a CMOS inverter held at its trip point carries only 1.8 uA at ss (n 1/0.15, p 2/0.15), against 25 uA at tt and 81 uA at ff. At ss its output slewed about 0.5 V through the feedback resistor, and the two inverters took about 1 ns of the delay.
   - Attempt 2 replaced the inverters by NMOS stages with resistor loads, whose speed does not depend on the weak pfet. It is the fastest, but it draws about 72 uA at tt (operating point), which would take the IP over 315 uW.
   - Attempt 3 cut the currents to fit the power budget and lost most of the gain. It misses the delay, offset and threshold budgets, and in the tracking bench at tt the loop never started (no events, error node at 2.7 V, schematic). It was not kept.

   The first cut therefore stays in place. The preamplifier alone reaches balance 2.2 mV (at its output) before the node reaches Vt at ss, so the series threshold strings at w=16 l=1 fall about 5 percent short of the signal device's transconductance. The rest of the threshold error comes from the second stage's mirror, whose output sits about 0.3 V above its diode at ss, and from the output inverter, which trips about 0.1 V away from the balance level of the NMOS stages.

Second revision, switched bias and other gain chains
   Six more attempts followed, none kept. The figures come from a reduced deck that is not committed: the bias block and two comparators, their inputs driven by ideal sources, with a step from -Vt to 33 mV beyond Vt and a 3.1 mV/ns ramp from -Vt, the static trip from a DC sweep, and offset from 12 samples of the kit's mismatch models with ngspice in HSPICE compatibility (the first cut gives 4.7 mV there, against 4.6 mV from the window bench). Delays are from the node crossing Vt to the output at half supply, schematic.

   .. list-table::
      :header-rows: 1

      * - attempt
        - step, ss / tt
        - ramp, ss / tt
        - trip error, ss / tt / ff
        - offset sigma, tt
        - current a comparator, tt
      * - 4, a chain of resistor-loaded NMOS pairs, a PMOS mirror stage and a replica PMOS output against a copy of half its tail
        - 1.77 / 1.51 ns
        - 2.54 / 2.19 ns
        - 0.17 / -0.06 / -0.87 mV
        - not run with per-device mismatch
        - 100 uA
      * - 5, attempt 2 above with its tails switched by the latch state, so that only the comparator that can fire next runs at full current, and a temperature-flat bias share
        - 1.88 / 1.48 ns
        - 2.12 / 1.61 ns
        - -1.34 / -1.15 / -0.13 mV
        - 3.3 mV
        - 82 uA active, 37 uA waiting
      * - 6, attempt 5 with the shunt-feedback stage replaced by a diode load and two resistor-loaded copies
        - 2.24 / 1.85 ns
        - 2.78 / 2.49 ns
        - -1.54 / -0.80 / 0.82 mV
        - not run
        - 96 uA active, 45 uA waiting
      * - 7, the first cut with its tails switched by the latch state
        - no trip
        - no trip
        - not run
        - not run
        - 54 uA active, 31 uA waiting

   - Attempt 4 was dropped on power. Its first version, a mirror stage into a plain inverter, tripped 9.6 mV late at ff, because the mirror stage's output cannot fall far enough below the inverter's threshold when its input common mode is high. The replica output fixed the trip but added two slow nodes.
   - Attempt 5 was the most promising on speed and power, and it failed in the loop. Its shunt-feedback stage reverses for node errors beyond about 0.1 V: the mirror stage then sinks its whole tail through the 40 kOhm feedback resistor and drags the stage's output below the next stage's threshold. The closed loop starts from a latch set for the operating point, with the node split by more than 1 V, so the comparator that must fire says the opposite and the loop locks up (tracking bench at tt and loopdelay bench at ss, no events, schematic). Its offset also stays at 3.3 mV, because the preamplifier load carries the threshold array's current as well, which keeps its gain near 2.6 and lets the second stage and the load resistors (2 percent um in the kit's models) through.
   - Attempt 6 fixed the reversal (the output stays tripped for node errors up to 1.4 V at every corner), but the two extra resistor-loaded stages cost about 25 uA each, so both comparators together would take the IP over 350 uW at tt.
   - Attempt 7 saturated the 19 kOhm preamplifier loads at three times their current.

   Two more attempts were run in the loop benches (schematic, drawn commutator extracted):

   - Attempt 8, attempt 5 with the feedback resistor at twice the load and thinner gain devices (w=1 l=0.3, 95 kOhm loads), which keeps the output tripped for node errors up to 1.4 V at every corner. With its tails still switched by the latch state, the loop ran but stalled at events at ss: the comparator that had just fired and dropped to its waiting current held its output high for about 15 ns, so when the other comparator fired both latch inputs were asserted, both steering switches conducted and the DAC stood still until the first output fell (loopdelay bench at ss, no reversal within 10 ns of a crossing). A waiting comparator must therefore either recover as fast as a running one or have its output gated by the latch state, and then it must not fire stale on being switched back.
   - Attempt 9, attempt 8 with every tail on all the time, three units in each preamplifier tail and the first cut's PTAT bias. It is the first to meet the loop's own rows: 70.1 mV tracking error with no event fault in 265 events at tt (tracking bench), and a worst loop delay of 2.62 ns at ss (loopdelay bench, 2.59 ns idle, 0.59 ns comparator output to reversal). It draws 58.6 uA a comparator at tt and took the IP to 369 uW at tt against the 350 uW row, so it was not kept. In the reduced deck its trip sits -2.7, -0.4 and +2.4 mV from Vt at ss, tt and ff (-2.5, -0.2 and +2.7 mV with Vt at zero), because the shunt-feedback stage holds the mirror stage's output at its own balance level, which moves against the mirror's diode level from corner to corner. At ff that makes the 3.1 mV/ns delay 2.7 ns. With four bias units in place of five it drew 52 uA, and the ff delay rose to 3.2 ns.

   The first cut therefore stays, and the tracking, loop_delay and window rows stay pending. What the next revision needs is clear from these runs: a preamplifier load that carries the threshold array's current without dropping it (so that its gain can reach 5 without running the pairs out of headroom at ss), a gain chain with no feedback path that can reverse under overload and no level that moves against another over the corners, and either about 10 uA less a comparator than attempt 9 or a switched bias whose waiting comparator recovers within a few nanoseconds.

Symmetric second stage
   Attempt 10 kept attempt 9's front end (a 16 um2 signal pair, NMOS cascodes, res_high_po loads under a common top resistor) and removed the corner-moving level that set its trip error. The mirror second stage is replaced by an NMOS pair fed by two matched PMOS current sources, with the same shunt-feedback stage on each drain, so both drains sit at the same level. Only one side goes on to the copy stage and the output. The threshold array became one series string of two w=16 l=1 devices and one w=16 l=2 device a side, because at the preamplifier output the strings alone balance 0.6 to 1.0 mV low and the long devices alone 0.2 to 0.8 mV high.

   The figures come from the comparator bench with each candidate in place of cells/comparator.spice (schematic), from the window bench at tt with 12 mismatch samples, and from the loopdelay bench at ss (schematic, drawn commutator extracted). None of the candidate cells is committed.

   .. list-table::
      :header-rows: 1

      * - candidate
        - 3.1 mV/ns, tt / ss / ff
        - trip error, tt / ss / ff
        - current a comparator, tt
        - other runs
      * - 10a, attempt 9's chain with two units in each preamplifier tail and 30 kOhm loads
        - 2.19 / 2.29 / 2.30 ns
        - -1.50 / -3.01 / -0.11 mV
        - 51.5 uA
        -
      * - 10g, the symmetric second stage, mixed threshold array, 1 um2 second pair
        - 2.33 / 3.10 / 1.92 ns
        - 0.16 / 0.67 / -0.13 mV
        - 61.8 uA
        - loop delay 3.81 ns at ss (0.64 ns output to reversal); offset sigma 2.4 and 3.4 mV at the node
      * - 10i, 10g with minimum-size shunt-feedback and copy devices
        - 2.28 / 3.42 / 1.55 ns
        - 0.31 / 1.53 / -0.85 mV
        - 60.9 uA
        - loop delay 4.26 ns at ss
      * - 10k, 10g with three units in each preamplifier tail, 20 kOhm loads and two more inverters at the output
        - 1.93 / 2.66 / 1.58 ns
        - 0.07 / 0.49 / -0.13 mV
        - 71.5 uA
        - offset sigma 4.5 and 3.1 mV at the node

   - The symmetric stage works for accuracy. The stages after the preamplifier moved the trip by -2.4 to +0.9 mV with the mirror and by at most 0.45 mV without it, and with the mixed array the whole trip stays within 0.7 mV of Vt at every corner.
   - Speed and current do not meet together. A 3.1 mV/ns ramp driven straight onto the node of 10g at ss spends 1.06 ns in the preamplifier, 0.78 ns in the shunt-feedback stage, 0.64 ns in the copy stage and 0.60 ns in the output inverter (a reduced deck, not committed). Each resistor-loaded stage is an RC of about 0.7 ns at 9 uA. 10k comes within reach of the loop's delay but draws 71.5 uA a comparator at tt, which would take the IP to about 380 uW against 350 uW.
   - The offset is worse than the front end alone predicts (1.3 mV for the signal pair and 0.65 mV for the array). The second pair of 1 um2 behind a preamplifier gain near 3.4 and the narrow load resistors (0.78 percent each in the kit's models) bring it to 2.4 to 4.5 mV, and with g at 0.64 the window's 3 sigma reaches 18 to 22 mV against 15 mV.
   - Note that the larger signal pair alone takes g from 0.75 to 0.64 at tt, so Vt would follow to about 16 mV.

   Three more variants of 10k were run with the comparator bench (schematic):

   - 10n, 10k with the comparator bias taken from a PTAT and a CTAT share like the DAC's. The current at ss rose from 54.4 to 57.8 uA and the 3.1 mV/ns delay at ss only went from 2.66 to 2.64 ns, because the resistor-loaded stages set their own currents. It draws 70.3 uA at tt.
   - 10p, 10n with 60 kOhm loads in the shunt-feedback and copy stages. These two stages then took 0.76 ns at ss in place of 1.30 ns, but the output inverters took 0.81 ns, because the copy stage's smaller swing crosses their threshold slowly, and the trip error spread to +1.34 and -1.29 mV. It draws 84.2 uA at tt.
   - 10r, 10n with a PMOS current-source load on the copy stage in place of its resistor. The copy stage took 1.8 ns at every corner, so this was dropped at once.

   The first cut therefore still stays. The runs point to three changes for the next revision: a comparator bias that is flat in temperature like the DAC's, since the PTAT share leaves the comparator 24 percent below its tt current at ss, where the delay binds; smaller comparator reference currents, which would free about 7 uA of the IP's budget; and a second pair of at least 4 um2 behind a preamplifier gain of 5, which needs the loads to carry less than the full tail current.

   A fourth lever is in the loop rather than the comparator, and it was worked out by hand only. The worst event at ss is the slowest approach, where the node moves at g (S - 5.03 mV/ns), only about 3 mV/ns with S at 9.2 mV/ns. S spans 9.2 to 15.9 mV/ns because the PTAT share of the DAC current and the MIM corner both fall at ss. A DAC current with a larger CTAT share would be higher when cold and lower when hot, so S would spread less over the sign-off corners, and the slowest approach at ss would be about 5 mV/ns at the node. Such a DAC current is lowest at ss and 85 C, a crossing that the slope row must then hold too.

Latched second stage
   Attempt 11 was a different topology: the attempt 10 preamplifier followed by a regenerative stage, an NMOS pair whose PMOS loads are each a diode in parallel with a cross-coupled device of twice its size, so the stage has hysteresis and switches by positive feedback. The pair device on the firing side was made twice as wide as the other, so that the flip should come where the preamplifier balances. A PMOS copy of the firing node into a current sink and one inverter gave the output. The figures come from a reduced deck that is not committed (the bias block and two comparators, the node driven by ideal sources, a 0.1 mV/ns ramp for the static fire and release points and ramps of 3.1 and 14 mV/ns, schematic).

   - With pfet_01v8 loads the stage could not be biased. The PMOS devices need about 1.2 V of source-gate voltage at 9 uA, so the latch nodes sat at 0.62 V at tt with the pair's gates at 1.23 V, and the pair ran in triode. At ff the DC sweep of the comparator bench found no trip at all, because a bistable stage lets the sweep land in either state.
   - With low-threshold PMOS loads (only as an experiment, since the specification names pfet_01v8) the stage fired 2.7, 0.9 and 8.6 mV before Vt at tt, ss and ff and released about 22 mV below it. The hold is lost once the off node falls far enough to turn its own load on, not at the current ratio the widths set, and that point moves with the corner.
   - It was also slow: 5.5 / 7.6 / 3.1 ns at 3.1 mV/ns (tt / ss / ff). In the held state the off node sits near the supply, and it must slew about 0.6 V on the small difference of two currents before the regeneration starts.

   Positive feedback strong enough to save time gives a hysteresis that moves the trip by millivolts at the node and swings a node far from its switching point, so it was dropped.

Comparator output straight into the latch
   The inverters between the last resistor-loaded stage and the commutator's NAND latch (the comparator's output inverter and the commutator's input inverter) were removed in a candidate, so that the active-low copy-stage output drove the latch directly. The loop delay at ss rose from 3.55 to 3.95 ns (loopdelay bench, schematic commutator, attempt 10g's comparator), because the NAND gate's larger input load slows the resistor-loaded node and its threshold sits lower in that node's swing. The inverters stay.

Larger second pair
   A second pair of 4 um2 (w=4 l=1) and load resistors of twice the width and length were tried on attempt 10g for the offset. The 3.1 mV/ns delay at ss rose from 3.10 to 3.72 ns (comparator bench, schematic), so the offset and the speed trade against each other within this current, and the candidate was dropped. A milder step, a second pair of w=4 l=0.5 with the same wider loads, cost 0.24 ns at ss (3.32 against 3.07 ns) and brought the offset at tt only from 3.5 and 3.0 to 3.1 and 2.6 mV sigma (window bench, 30 samples, schematic), so it was dropped as well.

Adopted comparator
   Attempt 10g is the committed comparator. Its replica shunt-feedback stage, which only holds the second pair's other drain at the level of sense, now runs at half current (half the W/L, twice the resistances), which saves about 5 uA a comparator. Vt follows the coupling gain of the larger input pair (g = 0.640 at tt, slope bench, schematic) to 15.99 mV, and with both comparators drawn (g = 0.631 at tt, slope bench, extracted) to 15.78 mV.

   On the schematic with the drawn commutator extracted, the comparator bench gives 2.32 / 3.07 / 1.91 ns at 3.1 mV/ns (tt / ss / ff), a trip within 0.6 mV of Vt and 57.3 uA a comparator at tt. The tracking bench gives 66.3 / 71.1 / 67.6 mV with no event fault and 347.9 uW at tt, and the wakeup bench at tt gives at most 0.55 us over its five starts. The comparator still misses its delay budget and the loop delay row, and its offset (3.5 and 3.0 mV sigma at tt, window bench, 30 samples) the window row. These rows stand pending with the runs that give their figures.

   With both comparators drawn and extracted in the second floorplan, one ``.ci/run`` on a fresh clone of commit 3777add gave tracking errors of 65.9 / 68.2 / 69.6 mV (tt / ss / ff), loop delays of 2.62 / 3.52 / 2.26 ns, wake-up within 1.25 us at every start, 348 uW at tt, and a window whose 3 sigma spans 30.1 to 69.9, 28.9 to 68.2 and 30.8 to 71.7 mV. The tracking and wake-up rows are met, and the loop delay at ss, the window and the comparator's own delay budget stand pending.

   Two more changes helped on the schematic and were dropped once the comparator was drawn:

   - A reference of one bias unit into a series stack of four units, in place of five units into one, kept the tail currents within 1 percent and saved 8 uA of the bias block's current. The longer bias row pushed the gain stages 0.6 um to the right to keep the channel lanes in order, and the comparator bench's 3.1 mV/ns delay at ss rose from 3.61 to 3.82 ns (extracted).
   - A tapered chain of three inverters at the output took 0.12 ns off the comparator and 0.26 ns off the loop delay at ss on the schematic (3.33 against 3.59 ns, loopdelay bench). Drawn, its two small inner nodes carry their own wire, and the extracted comparator took 4.12 ns at ss (4.11 ns with the middle inverter doubled), against 3.82 ns with one inverter in the same floorplan.

   DAC current from the CTAT branch alone
      The loop lever noted under Symmetric second stage was built in a separate branch, not merged: ib_dac and its replica ib_cmfb from two CTAT units and no PTAT share, with xrctat shortened from 203 to 184 um. The slope bench then gives 13.1 / 11.3 / 15.3 mV/ns at tt / ss / ff (before 11.9 / 9.19 / 15.9), 9.74 mV/ns at ss, 85 C and 1.62 V and at least 9.37 mV/ns at the other crossings, with start-up, CMFB, self-test and test-pin rows still met at the three sign-off corners (schematic, first-cut comparator). With the adopted comparator carrying the reference stack and the three-inverter output, on the schematic, it gave 3.10 ns loop delay and 71.3 mV tracking at ss (loopdelay and tracking benches). It was not merged for three reasons: the extracted comparator adds about 0.5 ns, so the loop delay would still miss; the faster approach at ss raises the tracking error there, which already sits near its limit; and it adds about 9 uW at tt against a power row with about 7 uW to spare. The planted slope fault would also escape it (7.53 mV/ns at ss against 7.5).

Cascode bias in the ib path
   A diode-connected nfet stacked on the bias diode gave the cascode gate voltage without extra current, but it raised ib_inc to 1.51 V at ss and left the bias block's PMOS output with 0.11 V. The cascode gates were tied to the load's common node instead, which keeps both the pairs and the cascodes saturated at ss and ff.

Node loading by the larger pair
   With 16 um2 signal devices in both comparators the coupling gain fell from 0.757 to 0.640 at tt (slope bench, schematic), and Vt would follow it to 16.0 mV. In the comparator bench the gain then spans 0.64 at ff to 0.69 at ss, because the gate capacitance does not follow the MIM corners, and one gain figure no longer keeps all three node slopes within 5 percent.

Layout
~~~~~~

Long resistors drawn as segments
   The shunt-feedback and copy stages hold 950 um of res_high_po at w=0.35, in single devices of 95 to 380 um. They are drawn as chains of equal 31.02 um segments, three for every 95 um, and the schematic now holds the same chains. Each joint adds two heads of about 720 Ohm at tt, so the segment is shorter than a third of 95 um and a chain keeps the value of the single device at tt (within 0.8 percent for the 380 um one).

   The delays fell by about 10 percent, more than the value change can explain. The kit's model puts half of a resistor's body capacitance on each terminal, so a single 190 um or 380 um device loaded rise, sense and left with 3.3 to 6.6 fF. In a chain most of that capacitance sits on the inner joints. Putting the lost end capacitance back on the segmented schematic as capacitors (rise 3.85 fF, sense 2.75 fF, riseleft 8.77 fF, left 6.03 fF, fall 1.10 fF) brought the 3.1 mV/ns delay at tt back to 2.29 ns. The table gives the comparator bench on the schematic with its wire-load estimates.

   .. list-table::
      :header-rows: 1

      * - figure
        - tt, single devices
        - tt, segments
        - ss, single devices
        - ss, segments
      * - delay_ns (6.9 mV/ns)
        - 2.165
        - 1.947
        - 2.664
        - 2.356
      * - slow_delay_ns (3.1 mV/ns)
        - 2.318
        - 2.086
        - 3.068
        - 2.763
      * - threshold_mv
        - 0.031
        - 0.031
        - 0.508
        - 0.504
      * - current_ua
        - 57.33
        - 57.27
        - 43.86
        - 43.84

Floorplan
   layout/comparator.tcl places the kit's devices and resistor banks with magic::gencell and wires them in metal1 stubs, metal2 channel tracks and metal3 risers, in the same way as the commutator's script. The cell is 74.3 um by 69.2 um. From the bottom up:

   - The eight bias units (xmbias, the six tail units and xmpref) stand in one row with a dummy at each end, each pair of tail units placed symmetrically about the centre of the row.
   - The signal pair and the threshold array are split into halves of w=8 and placed in two rows, the second the mirror of the first, with a dummy at each row end. Each device therefore has its two halves on opposite sides of one common centre. The lower row is shifted by 1 um so that the gate stubs of the two rows never meet in the channel between them.
   - Beside the pair rows, the resistor banks hang from the channel above them: the two loads xrpos and xrneg side by side with a grounded dummy segment between them, then the signal-side chains (xrtf, xrtl, xrcl), the replica chains (xrtdf, xrtdl) and xrtop.
   - Over the pair rows, the two cascodes, at the end next to the loads. Over the banks, the second-stage pair with a dummy at each side stands over the loads, and the gain stages stand over the ends of their own chains. The second-stage pair and xmc are turned over, with their gates towards the banks, so pos, neg and rise stay in the channel under the stage row and need no riser.
   - At the top, the PMOS sources (xmsl, xmpdio, xmsr with a dummy at each end) stand in a row of their own, xmsl straight over xmap, so left and sense run only a few microns between the two rows.

   Each net that uses several channels rises where its tracks together are shortest, and the lanes of a channel are laid from the left, each net as low as the crossing stubs allow. A few nets are placed by hand instead: vdd rises at the far end of the banks, dn and left rise clear of dp and fall, and in the channels over and under the stage row some nets are laid first (see Second floorplan below). The ports are labelled on metal2 in the top cell.

Fingers narrower than the schematic
   The first layout drew the 16 um preamplifier devices as two-finger halves with 4 um fingers, the second-stage pair and the cascodes as halves, and the PMOS sources as two 2 um fingers. Extracted, the systematic threshold at ss moved from 0.50 to 0.85 mV (comparator bench), because the kit's models depend on the finger width and the mixed threshold array was balanced with 16 um devices. Every device is now one finger of its schematic width. Only the 16 um devices are split, into single-finger halves of 8 um, which fall in the same model bin: on the schematic, 8 um halves moved the threshold by 0.001 mV and the delays by less than 1 ps at tt and ss. Extracted, the threshold at ss is 0.503 mV again.

Landing pads of one net too close
   The first DRC run found one KLayout m1.2 and six Magic met1.2 errors. A strip of the lower pair row and a dummy gate of the row above reached the same vss track 0.39 um apart, and their landing pads were 0.135 um apart. Pads of one net closer than 0.4 um are now joined in metal1 and share one via, because two via1 cuts that close broke via.2 in a trial floorplan.

Wiring on the high-impedance nodes
   The first floorplan put the second stage in a row beside the banks, the gain stages over them and the load resistors next to each other. Extracted, the 3.1 mV/ns delay at ss was 4.04 ns, with 11.5 fF on pos and 10.8 fF on neg (3.3 fF of it between them on neighbouring tracks), 11.8 fF on sense and 15.1 fF on left, against the 2 to 3 fF estimates. The present floorplan stands the second-stage pair over the loads and each gain stage over its chain ends, keeps a dummy segment between xrpos and xrneg, and orders the banks so that the loads and the signal-side chains come first. It carries the figures below, in fF, from ``signoff extract`` (all capacitance to other nets included).

   .. list-table::
      :header-rows: 1

      * - pos
        - neg
        - sense
        - left
        - rise
        - riseleft
        - fall
        - out
      * - 7.0
        - 6.4
        - 9.0
        - 13.0
        - 4.2
        - 2.6
        - 4.8
        - 3.0

   To see which nodes matter, we put these totals as grounded capacitors on the schematic without its estimates and ran the comparator bench at ss. The 3.1 mV/ns delay went from 2.38 ns to 2.60 ns with pos and neg loaded, 2.57 ns with sense and left, 2.82 ns with rise, riseleft, fall and out, 2.56 ns with dp and dn (28 fF each) and 2.38 ns with tail2, pgate and top, and to 3.42 ns with all of them. rise and fall sit on 86 to 95 kOhm loads, so each femtofarad there costs most.

   We also tried both pair rows sending their strips into the channel between them, which shortens dp and dn. They fell from 28 to 25.6 fF, but the error node inputs inp and inn, whose gate tracks then ran side by side in two channels, gained 2 fF of coupling to each other, and the delay improved by 0.02 ns only. That floorplan was not kept.

Extracted comparator
   The first floorplan passed DRC (KLayout and Magic) and LVS at every corner of signoff/comparator.toml. Its delay row missed at every corner and stands pending. The table compares the comparator bench on the schematic, as committed before drawing (segmented resistors and wire-load estimates), with one ``signoff run`` of signoff/comparator.toml (extracted, capacitance only).

   .. list-table::
      :header-rows: 1

      * - figure
        - tt, schematic
        - tt, extracted
        - ss, schematic
        - ss, extracted
        - ff, schematic
        - ff, extracted
      * - delay_ns (6.9 mV/ns)
        - 1.947
        - 2.703
        - 2.356
        - 3.216
        - 1.706
        - 2.413
      * - slow_delay_ns (3.1 mV/ns)
        - 2.086
        - 2.905
        - 2.763
        - 3.609
        - 1.733
        - 2.515
      * - fast_delay_ns (14 mV/ns)
        - 1.788
        - 2.560
        - 2.101
        - 3.011
        - 1.611
        - 2.282
      * - step_delay_ns (33 mV overdrive)
        - 1.565
        - 2.247
        - 1.902
        - 2.696
        - 1.329
        - 1.940
      * - threshold_mv
        - 0.031
        - 0.030
        - 0.504
        - 0.503
        - -0.267
        - -0.267
      * - current_ua
        - 57.27
        - 57.38
        - 43.84
        - 43.86
        - 77.24
        - 77.55

   The wiring adds 0.6 to 0.9 ns at every ramp and to the step alike, so it is propagation through the resistor-loaded stages, not a slower approach. The extracted bench takes two to three times the CPU time of the schematic one (34 s against 18 s at ff in these runs).

Drawn comparators in the loop
   With the comparator's layout key in signoff/bustle_delta.toml, both comparators of every loop bench are simulated extracted, next to the extracted commutator. We ran three benches one at a time with ``signoff sim``, before the key was added and after. Before, the comparators were the committed schematic with single long resistors and wire-load estimates. After, they are the drawn, segmented cell.

   .. list-table::
      :header-rows: 1

      * - bench and corner
        - figure
        - schematic comparators
        - extracted comparators
      * - comparator, ss
        - slow_delay_ns
        - 3.068
        - 3.609
      * - comparator, ss
        - delay_ns
        - 2.664
        - 3.216
      * - comparator, ss
        - threshold_mv
        - 0.508
        - 0.503
      * - loopdelay, ss
        - delay_ns (worst event, the slowest approach)
        - 3.784
        - 4.297
      * - loopdelay, ss
        - idle_delay_ns
        - 3.236
        - 3.807
      * - loopdelay, ss
        - switch_ns
        - 0.639
        - 0.650
      * - tracking, tt
        - error_mv
        - 66.33
        - 75.34
      * - tracking, tt
        - events (event_faults)
        - 266 (0)
        - 235 (0)
      * - tracking, tt
        - power_uw
        - 347.9
        - 342.8
      * - tracking, tt
        - delta_mv
        - 7.53
        - 7.43
      * - tracking, tt
        - coupling gain g
        - 0.640
        - 0.630

   The loop delay grows by 0.5 to 0.6 ns, about what the comparator itself loses, and the tracking error at tt now misses its 75 mV limit by 0.3 mV. The coupling gain falls by 1.4 percent, which is about 12 fF more on each side of the error node from the input wiring of the two drawn comparators. Vt in benches/thresholds.inc still follows the g of the schematic comparators (0.640), so the static window is now 50.7 mV at tt in place of 50 mV. The fewer events also take 5 uW less. With the drawn comparators the loopdelay bench took 468 s of analysis at ss against 226 s, and the tracking bench 412 s at tt against 218 s. The other benches and corners were not rerun.

Second floorplan
   The first floorplan left the comparator about 0.8 ns slower than its schematic, so the signal path was redrawn for less wiring capacitance. Each step below was built, extracted and run in the comparator bench at ss on its own (``signoff sim``, extracted). DRC and LVS were clean after every step that was committed.

   .. list-table::
      :header-rows: 1

      * - step
        - slow_delay_ns at ss
      * - first floorplan
        - 3.609
      * - second-stage pair and xmc turned over, gates towards the banks
        - 3.575
      * - PMOS sources in a row of their own over the second stage
        - 3.351
      * - vdd riser at the far end of the banks
        - 3.218
      * - fall and sense laid first in the channel over the stage row, vss between them and left
        - 3.096
      * - dn riser clear of dp, pos between their tracks to the cascodes
        - 3.074
      * - left riser past the end of the fall track
        - 3.069

   Coupling between two nets that swing in opposite directions costs the most, because the stage sees it about twice. The vdd riser took 0.7 fF off fall and 0.13 ns off the delay, and the lane order, which removed 0.5 fF between fall and left and 0.4 fF between sense and left, gave 0.12 ns. dp and dn carry the largest totals and matter least, since the cascodes hold them at a low impedance.

   The per-net wire capacitance in fF, from ``signoff extract`` (all capacitance to other nets included):

   .. list-table::
      :header-rows: 1

      * - floorplan
        - dp
        - dn
        - pos
        - neg
        - sense
        - left
        - rise
        - riseleft
        - fall
        - out
      * - first
        - 28.0
        - 27.3
        - 7.0
        - 6.4
        - 9.0
        - 12.9
        - 4.2
        - 2.6
        - 4.7
        - 3.0
      * - second
        - 25.8
        - 25.4
        - 5.0
        - 5.0
        - 5.3
        - 8.9
        - 2.8
        - 2.5
        - 3.7
        - 2.4

   One ``signoff run`` of signoff/comparator.toml with the second floorplan passes DRC and LVS and gives the figures below (comparator bench, extracted). The first floorplan's figures are those of the Extracted comparator table above. The threshold does not move, and the delay row still misses at every corner.

   .. list-table::
      :header-rows: 1

      * - figure
        - tt, first
        - tt, second
        - ss, first
        - ss, second
        - ff, first
        - ff, second
      * - slow_delay_ns (3.1 mV/ns)
        - 2.905
        - 2.436
        - 3.609
        - 3.069
        - 2.515
        - 2.106
      * - delay_ns (6.9 mV/ns)
        - 2.703
        - 2.300
        - 3.216
        - 2.750
        - 2.413
        - 2.056
      * - threshold_mv
        - 0.030
        - 0.030
        - 0.503
        - 0.503
        - -0.267
        - -0.267
      * - current_ua
        - 57.38
        - 57.28
        - 43.86
        - 43.82
        - 77.55
        - 77.28

   The extracted comparator at ss is now 0.31 ns slower than the schematic with its wire-load estimates (2.76 ns), against 0.85 ns before. The row of PMOS sources adds 7.7 um to the cell's height. The loop benches were not rerun with the second floorplan.

Risers of dp and dn side by side
   Once the PMOS sources left the space over the pair rows, the pgate riser no longer stood between the dn and dp risers. The two then ran 1.05 um apart from the lower pair channel up to the cascodes and coupled 4.2 fF, against 0.3 fF in the first floorplan. dn now rises at x = 21.6 um, and pos is laid between their tracks to the cascodes, which leaves 1.5 fF and took the slow delay at ss from 3.096 to 3.074 ns (comparator bench, extracted).

Supply riser next to fall
   With the PMOS sources in their own row, the vdd riser took the place where its tracks were shortest, 0.8 um from the fall riser, and fall carried 1.27 fF to vdd. The slow delay at ss was 3.351 ns (comparator bench, extracted). vdd now rises at the far end of the banks, where only its own tracks lead, and the delay fell to 3.218 ns.

Trials not kept
   Three more changes did not help and were dropped:

   - Turning xmon and xmop over as well, so that fall would reach their gates under the stage row, raised fall from 3.7 to 4.4 fF (``signoff extract``), because fall still needs a riser from the copy device's drain and then runs beside rise. It was not simulated.
   - Placing each side's three pair-row devices next to each other took only 1 fF off dp and dn (``signoff extract``). It was not simulated.
   - A short riser of its own from the PMOS sources' vdd track to the channel above them, so that this track stops at the sources, took 0.4 fF off left. The slow delay at ss went from 3.069 to 3.070 ns (comparator bench, extracted).

Third revision
~~~~~~~~~~~~~~

The third revision was sized against the offset and delay budgets (doc/offset_budget.rst and doc/delay_budget.rst). The offset budget of the landed cell put 62 percent of the trip variance in the second stage, 27 percent of it in the sense-side PMOS source and its diode alone, because those devices (w=4 l=1 at 5 uA) had a higher gm than the second-stage pair they feed. The delay budget put about 1 ns of the 2.37 ns at ss in the preamplifier and about 1 ns in the copy stage and the output inverter. Three lines of attack were run. Figures come from the comparator bench with each candidate in place of cells/comparator.spice (``signoff sim ... --schematic``, no wire loads), from a screening deck that is not committed (one comparator with its node driven by ideal sources, a 1 mV gate source or a series voltage on each device in turn, sigmas from the plain constants), and, where named, from the offset budget, the window bench with CI's 30 seeds and the loop benches, all on the schematic.

Delays are the comparator bench's 6.9, 3.1 and 14 mV/ns ramps and the 33 mV step.

.. list-table::
   :header-rows: 1

   * - candidate
     - ss, ns
     - ff, ns
     - trip error tt / ss / ff, mV
     - trip sigma at ss, mV
   * - landed cell
     - 2.03 / 2.37 / 1.80 / 1.60
     - 1.42 / 1.43 / 1.37 / 1.10
     - 0.03 / 0.50 / -0.26
     - 3.54 (offset budget)
   * - A, PMOS sources w=4 l=4, loads of twice the resistance hung from vdd, cascode gates at vdd, bias diode as two units in series
     - 2.26 / 2.37 / 2.03 / 1.63
     - 2.45 / 2.60 / 2.21 / 1.40
     - -0.26 / -0.04 / -0.55
     - 1.73 (screening)
   * - B, A with a single bias diode (2.46 ns at 3.1 mV/ns) and 100, 150 and 200 fF lead capacitors from each node input to the opposite pair drain
     - 3.1 mV/ns: 2.12, 1.96 and 1.80
     - no figure, see below
     - unchanged
     - unchanged
   * - V1, PMOS sources w=4 l=4, loads of 1.5 times, top resistor of 15 um
     - 2.07 / 2.27 / 1.95 / 1.65
     - 1.54 / 1.42 / 1.50 / 1.14
     - not run / -0.13 / -0.98
     - 2.02 (screening)
   * - V4, as V1 with loads of 1.73 times and a top resistor of 8 um
     - 2.18 / 2.36 / 2.04 / 1.67
     - 1.67 / 1.59 / 1.61 / 1.17
     - -0.43 / -0.07 / -0.87
     - 2.13 (screening with the model's sigmas)
   * - V4 with a second pair of w=4 l=1
     - 3.1 mV/ns: 3.87
     -
     -
     - 1.79
   * - V4 with shunt-feedback and copy devices of w=2 l=0.6
     - 3.1 mV/ns: 2.51
     -
     -
     - 2.07
   * - V9, V4 with segmented loads and the bias diode as two units in series
     - 2.16 / 2.33 / 2.02 / 1.66
     - 1.67 / 1.60 / 1.60 / 1.17
     - -0.41 / -0.08 / -0.80
     - 2.13 (offset budget)
   * - V9 with long threshold devices of w=24
     - 3.1 mV/ns: 2.55
     - 3.1 mV/ns: 1.84
     - 0.13 / 0.44 / -0.23
     -
   * - V12, V9 with loads of two 22.5 um segments and a top resistor of 15 um
     - 2.07 / 2.27 / 1.95 / 1.64
     - 1.56 / 1.46 / 1.51 / 1.14
     - -0.44 / -0.10 / -0.85
     - 2.26 (screening with the model's sigmas)

Higher preamplifier gain (attempt 12)
   Lengthening the three PMOS sources from 1 to 4 um at the same width lowers their gm over current and halves their threshold sigma, so their share of the trip fell from 1.76 mV to 0.28 mV at ss. Doubling the load resistance doubles the preamplifier's gain and divides everything behind it by two. In A the top resistor was removed to keep the load's common mode, so the cascode gates sat at vdd. At ff, with the large PTAT tail current on 85 C resistors, the heavy side's load then dropped below its cascode source at full imbalance, the cascodes ran in triode and the 3.1 mV/ns delay at ff rose from 1.43 to 2.60 ns. A top resistor of 8 um keeps the cascode gates about 60 mV under vdd, and loads of 1.73 times keep the same common mode at pos and neg with a gain near 5 (V4, and V9 with the loads as two 25.5 um segments each).

Lead capacitors (attempt 13)
   A lead capacitor from each node input to the opposite pair drain made the comparator faster, by 0.34 ns at ss with 100 fF and 0.66 ns with 200 fF at 3.1 mV/ns, and the loop delay at ss was 2.36 ns with 150 fF against 2.76 ns for the landed cell (loopdelay bench). It broke the node's linearity. The pair drains move with the pair's current split, and once a cascode leaves saturation they follow the load, so the capacitor's far plate moves with the node. In the gain probe at ff the node's slope then grew by 35 percent across each steering phase with 100 fF, and the probe read a coupling gain of 0.87 with 100 fF and 1.20 with 200 fF, against 0.63 without. The comparator bench's 3.1 mV/ns ramp landed at 3.46 mV/ns at ff, outside its own check. Giving the threshold array its own cascodes, whose sources carry only the array's constant current, and tying the lead capacitors there made the node linear at ff. At tt and ss the 150 fF capacitors then loaded the node fully, the probe's node slope fell by 20 to 25 percent, and the comparator bench's coupling gain fell to 0.54 at ss and tt. That loss of coupling gain raises the input-referred offset by about 18 percent, and the bench's 33 mV step landed 35.0 mV beyond Vt at ss, outside its check. The lead capacitors were dropped.

Area and trip tuning (attempt 14)
   Area behind the preamplifier costs speed at the high-impedance nodes. A second pair of w=4 l=1 took the trip sigma at ss from 2.13 to 1.79 mV but the 3.1 mV/ns delay from 2.36 to 3.87 ns, and w=3 l=0.5 took 0.28 ns for 0.1 mV. Larger shunt-feedback and copy devices took 0.16 ns for 0.06 mV. Wider load resistors and a larger reference of the PMOS diode (w=8 l=4, 9.6 mV of trip error) did not help. At ss the window's lower edge binds, because Vt follows g at tt and g is about 4 percent higher at ss. Long threshold devices of w=24 move the trip by about +0.5 mV at every corner, which lifted the window at ss from 33.2..59.3 to 34.8..60.7 mV (window bench, CI's seeds, schematic), but they took 0.22 ns at ss and 0.24 ns at ff, so the tracking margin at ff would go. They were not adopted.

Reference current
   In V9 and V12 the comparator's bias diode was two unit devices in series, so the bias block sent it 2.25 units in place of 5. A series pair of units mirrors into a single unit at about 2.24 times its current, not 2, so 2.5 units gave tail currents 12 percent high (61.3 against 57.1 uA a comparator at tt). With 2.25 units the comparator drew 57.4 uA at tt and the IP saved 5.5 uA, which is most of the 12 uW between the drawn revisions and the landed cell in the table below. The reference of the PMOS diode was tried as a series pair as well, with the PMOS diode as a pair of w=4 l=4 devices, to save another 2.5 uA a comparator, but the two series ratios differ and the trip moved by -1.3 mV at tt and -2.4 mV at ff (screening deck), so it stayed a single unit.

Drawn revisions
   On the schematic V9 gave trip sigmas of 2.07 / 2.13 / 2.07 mV at tt / ss / ff (offset budget, against 3.36 / 3.54 / 3.32 mV), a window of 35.9..60.6, 33.2..59.3 and 36.6..62.4 mV with CI's seeds, tracking errors of 57.8 / 58.9 / 61.8 mV and a loop delay of 2.65 ns at ss, against 2.76 ns for the landed cell.

   V9 and V12 were drawn (layout/comparator.tcl with the bias row, load bank, top resistor and PMOS row changed, in a branch that is not kept) and run extracted in the loop. Both were clean in DRC and LVS. The layout adds more delay to them than to the landed cell, because their preamplifier loads are higher in resistance while the wiring on pos, neg, dp and dn stays the same (4.97, 5.17, 25.97 and 25.41 fF). ``make delay-budget`` on drawn V9 at ss put 0.28 ns of the layout's 0.92 ns in the pair stage, 0.20 ns in the cascodes and loads and 0.16 ns in the second and shunt-feedback stages, against 0.19, 0.16 and 0.01 ns on the landed cell.

   The table gives each bench's figure with the comparators and the commutator extracted, from ``signoff sim signoff/bustle_delta.toml BENCH --corner CORNER``, one bench at one corner, with the comparators behind their supply headers. The landed cell's figures are those of the CI run of commit 3777add, before the headers.

   .. list-table::
      :header-rows: 1

      * - figure
        - landed cell
        - V9 drawn
        - V12 drawn
      * - comparator, 3.1 mV/ns, tt / ss / ff
        - 2.44 / 3.07 / 2.11 ns
        - 2.76 / 3.25 / 2.47 ns
        - 2.63 / 3.13 / 2.28 ns
      * - loop delay at ss, worst event
        - 3.52 ns
        - 3.67 ns
        - 3.55 ns
      * - tracking error, tt / ss / ff
        - 65.9 / 68.2 / 69.6 mV
        - 70.4 / 72.3 / 75.7 mV
        - 69.5 / not run / 73.5 mV
      * - power at tt
        - 348 uW
        - 335.0 uW
        - 336.0 uW
      * - window, 3 sigma of 30 samples, tt / ss / ff
        - 30.1..69.9 / 28.9..68.2 / 30.8..71.7 mV
        - not run
        - 31.6..68.9 / 29.4..65.4 / 31.9..70.8 mV

   V9 misses the tracking row at ff, which the landed cell meets, so it was not adopted. V12 keeps the tracking row, but its window still misses at every corner and it moves each window edge by only 0.5 to 2.8 mV. Its extracted trip sigmas (2.78 and 2.31 mV at tt with CI's seeds) lie above the offset budget's 2.19 mV, and the same cell on the schematic gave 2.44 and 2.32 mV (33.9..65.2 mV at tt), so with 30 samples the layout's draws and the estimate's own spread hide most of the budget's gain. For that it costs 0.03 ns of loop delay at ss and 3.9 mV of tracking margin at ff. The landed cell therefore stays, with its layout, and the window and the loop delay stand pending with the landed cell's figures. What the budgets say the next revision needs is in the offset and delay budget notes: the second-stage pair and the signal pair must lose half of their variance together, and at the loads' higher resistance the drawn wiring on pos, neg, dp and dn must shrink with it.

Commutator and pulse generator
------------------------------

PMOS half-current sources
   With a small triode device (1/2) pg sat at 0.37 V at tt, far below the amplifier's range. The pfet threshold is high in these models. Five sizings were tried and the 16/2 device with a 32/0.5 upper device was kept, at vdd less 1.1 V, because it also halved the up and down slope asymmetry (1.8 percent sigma).

Dummy switches
   A half-width dummy overcompensated the steering kick at ff (-1.44 mV in e) because its channel forms at the high supply. A 1.68 um switch with a 0.42 um dummy gives the smallest worst case, 0.83 mV.

Latch delay measure
   The commutator bench times the latch from set or rst at half supply to the point where the two steering gates are equal. On the schematic at ss this point lies within 3 ps of the crossover of the two switch currents. The difference of the currents at the errp and errn pins crosses up to 70 ps away from it, because it also carries the charge that the gate edges kick through the switches and dummies. The bench prints it as pin_ns, and no row is set on it.

Latch delay with the drawn wiring
   The first floorplan ran every net of the latch and its drivers on long tracks to metal3 risers at the right edge of the cell. Extracted, each of these nets carried 30 to 37 fF, most of it coupling between neighbouring tracks and risers (about 14 fF from state to each of stateb and rstb), and the latch took 2.52 ns at ss against its 0.6 ns limit (1.54 ns at tt, 1.12 ns at ff, commutator bench, extracted). On the schematic with the first-cut sizes, 5 fF on each of the eight latch and driver nets already gave 0.58 ns at ss and 10 fF gave 0.86 ns, so no realistic wiring fits the minimum-size gates. Two changes fixed it:

   - The logic now sits in its own block of twelve NMOS and PMOS columns beside the analog rows, each riser stands next to the device that drives its net, and the tracks are packed into short lanes. The latch and driver nets carry 5 to 10 fF.
   - The input inverters, the latch, state_buf and stateb_buf, and the gate drivers are twice as wide. With 5 fF on each net this gives 0.40 ns at ss on the schematic, against 0.58 ns before.

   The table gives latch_ns in ns from the commutator bench, run by ``signoff run`` on the commutator's own configuration (extracted) and by ``signoff sim`` with ``--schematic``.

   .. list-table::
      :header-rows: 1

      * - latch_ns
        - tt
        - ss
        - ff
      * - schematic, no wire load
        - 0.190
        - 0.272
        - 0.149
      * - extracted
        - 0.345
        - 0.508
        - 0.269

Gate stubs too close to the strips
   The first layout had 36 KLayout m1.2 and 144 Magic met1.2 errors. Each gate stub started 0.16 um past the centre of its contact, so it came within 0.115 um of the source and drain strips. The stubs now start at the contact centre.

Two fingers of 0.15 um
   For two fingers of 0.15 um the kit's generator puts one gate contact on each side and shifts the diffusion, so the drawn gate bar missed one finger. LVS found 18 PMOS against 16, with a gate on vdd. The 3.36 um driver PMOS is now drawn as one finger.

Extracted commutator in the loop
   With the drawn commutator in the loop benches at tt, the coupling gain falls from 0.757 to 0.750, because the error node gains about 10 fF on each side. The other figures move by less than 1 percent.

   .. list-table::
      :header-rows: 1

      * - figure, tt
        - schematic
        - extracted
      * - coupling gain g (slope)
        - 0.757
        - 0.750
      * - DAC slope, smaller of up and down (slope)
        - 11.86 mV/ns
        - 11.88 mV/ns
      * - reversal step (slope)
        - 9.02 mV
        - 8.96 mV
      * - common-mode phase margin (cmfb)
        - 67.3 deg
        - 67.2 deg
      * - common-mode unity gain (cmfb)
        - 3.00 MHz
        - 2.98 MHz

   Extraction renumbers the devices, so the start-up bench no longer finds the tail reference device whose current it reads (xm_ref_casc), and every start at tt fails with "no such device". It needs another way to read the DAC current.

Comparator output to reversal with the drawn commutator
   With the first floorplan extracted, the loopdelay bench at ss gave switch_ns of 0.518 ns against the 0.5 ns budget, where the commutator's schematic gives 0.281 ns (first-cut comparator in both runs). The commutator bench shows the same loss (latch_ns 0.508 ns extracted against 0.272 ns on the schematic, ss). We removed the extracted capacitance of one group of nets at a time from that netlist and reran the commutator bench at ss. Most of the loss sat on state and stateb (0.14 ns), then on state_buf and stateb_buf and on setb and rstb (about 0.06 ns each). gate_p and gate_n cost little, because their drivers are strong for the load.

   The cause was the routing of the logic. Each output left its NMOS drain downwards into A0 and its PMOS drain upwards into B1, so every latch and driver net crossed the logic block on a metal3 riser and carried a track in each of three channels. The buffers also stood far from the latch, so state and stateb ran over five columns of A1. We changed the layout script as follows:

   - Each logic output climbs from its drain strips through stacked vias and runs in metal3 straight to its track, so the two drains of a column meet in A1. A0 keeps only vss and the two stack nodes of the logic.
   - The columns are mirrored about the latch. Each buffer stands beside the latch half that drives it and each gate driver beside its buffer, with q and qb at the ends.
   - gate_p crosses the logic in B1 and drops to the steering pair on a riser, so A1 needs three lanes instead of six. Row A hangs from A1 and row B stands on it, so every gate stub of the logic is as short as the channel.
   - The lanes are 0.5 um apart and the logic columns 0.35 um. The cell shrinks from 2518 to 2074 um2.

   The table gives each net's wire capacitance in fF, summed over every coupling in the extracted netlist (``signoff extract``). The first-cut schematic carried estimates of 1 fF on state and stateb and 2 fF on gate_p and gate_n, and the widths of the first drawn cell were chosen against 5 fF a net.

   .. list-table::
      :header-rows: 1

      * - net
        - first floorplan
        - now
      * - set, rst
        - 1.5, 1.7
        - 1.1, 1.2
      * - setb, rstb
        - 4.7, 5.3
        - 3.2, 3.5
      * - state, stateb
        - 9.4, 9.5
        - 6.1, 6.0
      * - state_buf, stateb_buf
        - 7.1, 7.4
        - 4.5, 4.4
      * - gate_p, gate_n
        - 8.1, 7.2
        - 12.1, 5.3

   The layout alone brought latch_ns at ss to 0.428 ns (commutator bench, extracted, first sizes). Most of the capacitance left is fringe from the straps and tracks to the devices and rails beneath them, and the floorplan has little length left to remove. Four device pairs were resized against it, each tried first on the schematic with the extracted wire capacitance added.

   - state_pa and stateb_pa go from 1.68 to 3.36 um, because each is the only pull-up of its latch node on its own event.
   - setb_n and rstb_n go from 0.84 to 1.68 um. Only the fall of setb and rstb is timed, and it now drives the wider pull-up.
   - state_pb and stateb_pb go from 1.68 to 0.84 um. They only hold a node after its event, and the opposite node carries their gates.
   - state_buf and stateb_buf go from 0.84/1.68 to 1.68/2.52 um.

   Wider gate drivers made the crossover later, because the buffers then carry more gate. The input inverters now load set and rst with 3.36 um of gate instead of 2.52 um. The loopdelay figures below come from ``signoff sim`` at ss with the main configuration, and the latch figures from ``signoff run`` on the commutator's own configuration (extracted) and ``signoff sim`` with ``--schematic``.

   .. list-table::
      :header-rows: 1

      * - figure, ns
        - first floorplan
        - now
      * - switch_ns, loopdelay, ss, extracted
        - 0.518
        - 0.329
      * - delay_ns, loopdelay, ss, extracted
        - 6.299
        - 6.158
      * - latch_ns tt / ss / ff, extracted
        - 0.345 / 0.508 / 0.269
        - 0.222 / 0.321 / 0.175
      * - latch_ns tt / ss / ff, schematic
        - 0.190 / 0.272 / 0.149
        - 0.153 / 0.218 / 0.120

   With the schematic of the first sizes in place of the drawn cell, the same loopdelay run gives 0.281 and 6.120 ns. delay_ns is set by the first-cut comparator.

Bias
----

CTAT branch headroom
   The first CTAT branch, an NMOS follower into a PMOS diode, had no room at ss and 1.62 V. The resistor current now comes from a PMOS mirror output inside a small loop.

CTAT loop oscillation
   That loop had a gain of about 16 on a 0.27 pF node and relaxed between 3 and 9 uA. Source degeneration and a 0.45 pF Miller capacitor fixed it, and the degeneration was cut to 50 kOhm after it railed the loop at ss.

Dead core as a DC solution
   In the closed-loop decks the operating point found the bias core dead, because the start-up sense node was held only by a MOS capacitor and floated high at DC. An off NMOS now leaks the sense node low whenever the core is dead, so the dead state is no DC solution and a core that stalls with en high is restarted.

Frontend
--------

Amplifier output range
   A five-transistor amplifier could not pull pg as low as the DAC sources need at ss. The output is now folded onto a grounded NMOS sink.

Common-mode loop with the real commutator
   Closed with the real commutator, the loop had 3.8 degrees of margin at 7.1 MHz at tt, because the DAC sources put about 0.43 pF of gate on pg behind the compensation resistor. An NMOS source follower now drives pg, and the compensation moved to the amplifier output. The margin is 64 to 66 degrees at 2.3 to 3.3 MHz over the corners.

Common-mode loop at power-up
   After a 0.1 us supply ramp no event came out. pg followed the supply through the DAC's gate capacitance while drive sat at 0 V, so when the bias arrived the follower was off, the pull-down took pg to 0 V and the node went to the supply. drive then had to climb 1.4 V on 0.5 uA into 6 pF, many microseconds. The amplifier's large-signal rate cannot be raised by sizing alone, because its tail current over its capacitor scales with the pair's gm over I. A slew boost now compares two copies of the reference-side current with 0.4 and 1.5 uA, so it conducts only for common-mode errors beyond about 50 mV, and mirrors the difference 40 times up or 8 times down into the middle of the zero resistor. Injected at drive or at the capacitor it made the loop ring from rail to rail. Unit devices with m are used for the mirror ratios, because narrow and wide devices of these models do not scale, and 0.3 um channels keep the up mirror's leakage at ff from moving the node by 14 mV.

Common-mode error at ff
   With the follower, the fold mirror's two sides see very different drain voltages at ff, which gave 8.7 mV of node common-mode error. The sink was made 2.5 percent smaller, which centres the error at 3.5 to 5.1 mV over the corners.

Test-mode gates
   The first gates (nfet 4 um, pfet 8 um) measured 450 Ohm at ff and were widened to 12 and 36 um (168 Ohm at ff). At ss, -20 C and 1.62 V both devices were near threshold at a 0.9 V common mode and measured about 21 kOhm together. With the pins open the self-oscillation then ran at 52.8 MHz against 33.2 MHz with the pins driven through 1 kOhm, a spread of 59 percent against 5 (testmode bench, ss, schematic), because open pins lose the reversal step.

   The pair was replaced by one bootstrapped NMOS (w=6), and the PMOS was dropped. While short is low, a 0.29 pF MIM capacitor charges to vdd with its bottom plate and the switch gate (boost) at vss. While short is high, the bottom plate follows vinp and the top plate drives boost, so the switch gets about 0.95 vdd of gate drive at any common mode. boost is released to the bottom plate through a cascode whose source is held at vdd while boosted. No device then sees more than vdd from gate to source, gate to drain or drain to source in either state, and with short low the circuit draws only leakage (40 pA at ff). The pins now carry 7 um of switch junctions instead of 48 um.

   We checked the short alone in a separate deck, with each pin driven at the common mode through 1 kOhm and loaded with 0.5 pF, and 0.1 ns edges on short (schematic).

   .. list-table::
      :header-rows: 1

      * - common mode
        - ss
        - tt
        - ff
      * - 0.5 V
        - 154 Ohm (1.56 V)
        - 141 Ohm (1.72 V)
        - 156 Ohm (1.88 V)
      * - 0.9 V
        - 164 Ohm (1.55 V)
        - 147 Ohm (1.71 V)
        - 161 Ohm (1.87 V)
      * - 1.3 V
        - 174 Ohm (1.54 V)
        - 152 Ohm (1.70 V)
        - 164 Ohm (1.87 V)

   The table gives the closed switch resistance, with boost less vinp in parentheses.

   In the loop benches the test_pins row now holds at every corner (schematic):

   .. list-table::
      :header-rows: 1

      * - figure
        - ss
        - tt
        - ff
      * - pins driven, testmode
        - 31.64 MHz
        - 40.21 MHz
        - 49.90 MHz
      * - pins open, testmode
        - 31.65 MHz
        - 40.21 MHz
        - 49.94 MHz
      * - spread_pct, testmode
        - 0.04
        - 0.01
        - 0.09
      * - tg_ohm, selftest
        - 163 Ohm
        - 148 Ohm
        - 161 Ohm
      * - freq_mhz and count_error, pins driven, selftest
        - 31.58, 0.53
        - 40.42, 0.66
        - 50.62, 0.02
      * - freq_mhz and count_error, pins open, selftest
        - 31.61, 1.57
        - 40.41, 0.65
        - 50.62, 0.01

   The smaller junctions leave the coupling gain and the common-mode loop as they were (tt, schematic):

   .. list-table::
      :header-rows: 1

      * - figure
        - old gates
        - bootstrapped switch
      * - gain, slope
        - 0.75671
        - 0.75666
      * - slope_min_mv_ns, slope
        - 11.860
        - 11.861
      * - delta_mv, slope
        - 9.0248
        - 9.0241
      * - phase_margin_deg, cmfb
        - 67.33
        - 67.33
      * - ugf_mhz, cmfb
        - 2.998
        - 2.998

   These problems were met on the way:

   - Released to vss through the cascode, boost was still near vinp plus vdd when the cascode source had already fallen, and the cascode held up to 2.3 V at ss and a 1.3 V common mode. Releasing boost to the bottom plate keeps it within the capacitor voltage.
   - With a fast kick, the switch gate took its charge from the top plate while the bottom plate still floated. The plate dipped 0.2 V below vss and put 2.2 V across the kick device at ff. The kick is now slow and the guard path lifts boost from vdd first. What is left is about 0.1 V above vdd for about 0.2 ns after short rises.
   - PMOS devices of 0.15 um with vdd across them leaked about 0.1 uA each at ff while short was low. Channels of 0.25 um bring this to pA.
   - The testmode bench holds short high from its operating point, so the capacitor was never precharged, and the spread stayed at 51 percent at ss (33.37 against 50.31 MHz, testmode bench, schematic). The cell now holds boost, the bottom plate and steer at their precharge values for the operating point only. With short low these are the values the circuit settles to, so other decks see no change. A copy of the testmode deck that raises short 20 ns into the run instead, without the operating-point values, read 31.68 and 31.71 MHz at ss.

Open pins when the gates close
   With the pins open, each pin follows its side of the node through Cc, so the pins store the differential that the node swings through after the operating point. In a copy of the testmode deck with the pins open and short raised at 320 ns, when the controller raises it, vinp sat at 0.35 V and vinn at 1.66 V just before short rose (ss, schematic). Closing the switch dumps this into the node as a 1.17 V differential step, and the loop took about 150 ns to slew back, with no inc event in between. The selftest run shows the same gap, from 323 to 479 ns. The controller opens its window one tclk period after short rises, so count_error reads 1.57 against 1 (selftest bench, ss, rif=1g, schematic). Counting the same run's inc edges over a window one period later gives an error of 0.57. At tt and ff the open-pin count errors are 0.65 and 0.01. The old gates hid this at ss because they hardly conducted. The gates cannot remove the step, so the fix belongs in the controller's settling time, and the open-pin count row stays unmet at ss until then.

Wake-up after en
   From the operating point with the supply up and en low, the node rests at the supply, because the DAC sources stay on while the tail has no current. After en the tail gets its current about 0.3 us before the amplifier, whose bias node carries about 2.4 pF of mirror gates on 2 uA. The loop then slews the node down from 1.8 V and undershoots to 0.53 V, and the input-referred error reaches 213 mV at tt (wakeup bench, en-low start, schematic). Four holds were tried in that start at tt and none was kept:

   - Node to the reference mean, pg and drive to the supply, all released once the amplifier bias is up. The tail pulled the held node down to 0.07 V before the release, and drive then took about 0.4 us to come down (731 mV).
   - The same with the DAC tail held off in the bias block until the amplifier bias is up. The node still fell to 0.22 V after the release, because drive falls only about 0.7 V/us through the lower branch of the slew boost (545 mV).
   - Drive held low instead, and the node short kept for about 0.3 us after the release. At tt the error stayed inside its steady-state size, but the node common mode sat at the supply for 0.5 us. At ss the short's gates hardly conduct at 0.9 V (as the test-mode gates), and the node was not back until 2.2 us after en.
   - The same without the delayed short gave 541 mV at the release.

   In every attempt the common-mode loop needs 0.4 to 0.7 us to recover from a wrong integrator voltage, which leaves no room in 2 us next to a bias start-up of up to 1 us at ss. The integrator must start near its working voltage (vdd less about 0.38 V at tt), for example from a scaled replica of the DAC source and the follower, fed from the amplifier bias and buffered to charge the 6 pF. That is not built. Note also that the first cut's steady-state error (92 to 93 mV at tt) already exceeds the 75 mV limit, so wake_us reads the end of the run (2.99 us at tt, en-low start) until the comparator meets its delay budget.

Feed-forward bias of the DAC sources
   The holds above all failed for one reason. The half-current sources got their gate voltage only through the common-mode loop's integrator, while the tail got its current straight from the bias, so during every start the two disagreed by the whole DAC current until drive had reached its working voltage. pg is now set by a diode-connected replica of one half-current source (the same 16/2 and 32/0.5 stack), which carries half of a copy of the DAC reference current. The sources come up with the tail, and the amplifier only trims the mismatch.

   - ib_cmfb is now a copy of the DAC share (xmodacp and xmodacc repeated), 5.7 uA at tt instead of 2 uA. At ss the CTAT part of the bias starts about 0.45 us after the PTAT part, and a copy of the PTAT part alone would have left the sources far from the tail for that time.
   - The frontend takes ib_cmfb into two of the tail mirror's self-cascode stacks and feeds the replica through one, so the replica sees the tail mirror's own ratio.
   - The fold mirror and the sink deliver their difference straight into pg. The correction is bounded by the amplifier's tail (2.1 uA against 2.9 uA in the replica), and the node is the loop's only integrator, so no state is left to recover after power-down. The follower, its pull-down, the zero resistor and the 6 pF capacitor were removed.
   - The slew boost also feeds pg. Its up side has 2 output devices instead of 40, because the larger push turned the replica fully off and left pg near the supply for about 0.15 us after the node had come back, and the node undershot to 0.58 V (en-low start at tt, schematic).
   - A first sizing of the boost's lower sink as one w=4.2 device carried more than the two copies of the reference side could supply, so the lower boost never conducted and at ss the node sat about 0.15 V low until the CTAT part of the bias arrived. Both boost sinks are now built from the tail's w=1 l=4 units.
   - xmsink is drawn at l=4.2, about 4 percent under half the tail, which centers the node common mode. At exactly half it sat 4 to 10 mV high.

   The comparator is still over its delay budget, so the steady-state error is 91 to 98 mV and wake_us reads the end of every run. The table therefore gives the time from the supply reaching 1.62 V or en rising, whichever is later, until the input-referred error stays within its steady-state size (its largest value in the last microsecond of the run, plus 2 mV) and until the node common mode stays within 30 mV of 0.9 V. The error figures come from the wakeup bench and the common-mode figures from the same deck with errp and errn saved and the slope bench's g in place of the gain probe, all on the schematic. After the start no two events of the same sign follow each other in any run.

   .. list-table::
      :header-rows: 1

      * - start
        - corner
        - error settled
        - common mode settled
        - peak error
      * - supply up, en low for 0.5 us, first cut
        - tt
        - 1.11 us
        - 1.77 us
        - 185 mV
      * - supply up, en low for 0.5 us
        - tt
        - 0.74 us
        - 0.79 us
        - 428 mV
      * - 0.1 us ramp, en with the supply
        - tt
        - 0.72 us
        - 0.84 us
        - 746 mV
      * - 0.1 us ramp, en 1 us later
        - tt
        - 0.71 us
        - 0.85 us
        - 499 mV
      * - 10 us ramp, en with the supply
        - tt
        - settled before 1.62 V
        - settled before 1.62 V
        - 94 mV
      * - 10 us ramp, en 1 us later
        - tt
        - 0.70 us
        - 0.84 us
        - 671 mV
      * - supply up, en low for 0.5 us
        - ss
        - 1.10 us
        - 1.10 us
        - 431 mV
      * - supply up, en low for 0.5 us
        - ff
        - 0.53 us
        - 0.63 us
        - 408 mV
      * - 0.1 us ramp, en with the supply
        - ss
        - 1.26 us
        - 1.32 us
        - 657 mV

   The peak comes while the bias starts, when the comparators and the loop are not yet running, and it is larger than in the first cut because the node no longer rests at the supply with both sides clamped. At ss the wake-up time follows the bias. The PTAT part of the DAC current arrives about 0.55 us after en, the CTAT part about 1.0 us after en, and the node is back about 0.1 us after that. The last row's figures come from the same deck as the common-mode figures.

   For the four supply starts the bench's measurement stops with "column logic is not constant", because the deck builds its logic column from vdd, which names the saved supply waveform there rather than the parameter. Their figures were read from the bench's table with the logic level set to the nominal supply.

   The common-mode loop keeps its margin (cmfb bench, schematic).

   .. list-table::
      :header-rows: 1

      * - figure
        - tt
        - ss
        - ff
      * - phase margin
        - 71.1 deg
        - 72.3 deg
        - 69.7 deg
      * - unity gain
        - 2.37 MHz
        - 1.99 MHz
        - 2.87 MHz
      * - node common mode
        - 0.901 V
        - 0.900 V
        - 0.904 V

   The start-up bench gives 0.72 to 0.73 us and 43 to 44 events over its four starts at tt, and 1.24 us at worst and 33 events at ss, against 1.19 us and 30 events in the first cut. The second copy of the DAC share adds gate load on pb and pc, which is the likely cause of the slower start. At tt the slope bench gives 11.86 mV/ns with g = 0.757, and the tracking bench 94.2 mV, no event fault and 247.7 uW against 234 uW before (schematic). Most of the extra power is the larger ib_cmfb and the replica. The self-test bench at tt reads 40.8 MHz with a count error of 0.25 with the pins driven, and 40.8 MHz and 0.74 with them open.

   At the crossed corners ss, 85 C, 1.62 V and ff, -20 C, 1.98 V the en-low start settles its common mode 0.81 and 0.68 us after en (the deck with the node saved, schematic). The cmfb bench gives 68.6 to 73.2 degrees at 1.7 to 3.3 MHz and a node common mode of 0.899 to 0.907 V over the four crossings. The operating point gave only leakage with en low (1.9 nA at tt and 0.35 uA at ff), but a transient does not, as the note Comparators powered with en low under Whole circuit describes.

Whole circuit
-------------

Balanced steering shorts the node
   With set and rst both high, both steering switches conduct and join errp and errn through a few kOhm, so a balanced commutator cannot be used to measure the coupling gain or to sweep the node. The coupling gain is read instead from a copy of the node whose steering is forced up, down and up again against a -5 mV/ns input ramp (benches/gain_probe.inc).

Comparators powered with en low
   With the supply up and en low the converter drew 64.4 uA at tt, 43.7 uA at ss and 81.5 uA at ff. The bias was off, but each comparator's resistor-loaded stages hung from vdd with no switch and kept conducting. An operating point had shown only leakage, so the figure must come from a transient.

   Each comparator now takes its supply through a pfet_01v8 header of its own in the bias block (xmhdrinc and xmhdrdec, w=40 l=0.35, on the outputs vdd_inc and vdd_dec), and an inverter of en of its own turns both off. One header per comparator keeps one comparator's current steps off the other's rail, and the comparator cell is unchanged. The length is 0.35 um because a w=20 l=0.15 device leaked 0.85 uA at ff, 85 C with 1.98 V across it, against 10 pA at l=0.35 and 18 pA for the header itself. At ss, -20 C with 45 uA the header drops 10 mV (single-device operating points, not committed).

   The start-up bench now prints the supply current with en low (off_ua) for its starts with en 1 us after the supply, as the mean over the second half of that wait, and the row supply_off holds it to 2 uA at every corner. Figures are from ``signoff sim signoff/bustle_delta.toml startup --corner CORNER``, comparators and commutator extracted, on commit 19a5aaf with the measurement of commit 714b1eb added (before) and on commit 714b1eb (after):

   .. list-table::
      :header-rows: 1

      * - start
        - tt
        - ss
        - ff
      * - before, 0.1 us ramp
        - 64.4 uA
        - 43.7 uA
        - 81.5 uA
      * - after, 0.1 us ramp
        - 0.024 uA
        - 0.0045 uA
        - 0.848 uA
      * - after, 10 us ramp
        - 0.015 uA
        - 0.0027 uA
        - 0.835 uA

   What remains at ff is the other blocks' leakage. The 0.1 us ramp reads a little more than the 10 us ramp because some nodes are still settling 0.5 us after the supply.

   The start-up rows still hold. Over the four starts the bias settles at most 0.728 us after the supply or en at tt, with 60 to 61 events, and at most 1.242 us at ss, with 46 to 47 events. At ff the two starts with en 1 us later settle in 0.463 us with 73 events. The before runs of the 0.1 us start with en 1 us later settled within 0.001 us of the after runs at every corner. The wake-up bench reads 0.727, 0, 0.721 and 0.715 us for the four supply starts and 0.680 us for the en-low start at tt, and 1.250, 0, 1.186 and 1.151 us and 1.069 us at ss, all within the 2 us rows. The wake-up bench was not run at ff, and the two starts with en at once were not run at ff on the start-up bench.

   The comparator bench now feeds the comparator under test through its header and reads its current in series with it. At ss its figures moved by less than 1 percent:

   .. list-table::
      :header-rows: 1

      * - figure
        - without header
        - with header
      * - delay, 6.9 mV/ns
        - 2.751 ns
        - 2.762 ns
      * - delay, 3.1 mV/ns
        - 3.071 ns
        - 3.065 ns
      * - delay, 14 mV/ns
        - 2.598 ns
        - 2.614 ns
      * - delay, step
        - 2.356 ns
        - 2.371 ns
      * - threshold error
        - 0.500 mV
        - 0.523 mV
      * - current
        - 43.83 uA
        - 43.66 uA

   The threshold error at ss was already over the 0.5 mV stretch row before the header.

Operating point of the closed loop
   The first tracking run started with both latch outputs low, both steering switches off and the node at the supply. The common-mode loop slewed for hundreds of nanoseconds, the node fell out of range and the loop stopped after 0.25 us. Setting the latch and holding the node at its common mode for the operating point fixed tt, but at ss the held node left pg 0.2 V off its working level and the loop died after 0.1 us. The closed-loop decks now set only the latch for the operating point, the node rests against a rail with its common mode regulated, and the loop pulls it into the window within 0.2 us, ahead of the measured span.

Node sweep for the window
   A DC sweep of the node through the comparators took more than ten CPU minutes at one corner. The window bench now ramps the node at about 33 mV/us through 200 kOhm, up for the inc trip and down for the dec trip.

Start-up run cut short
   One start-up run at ff failed its event count because the transient ended a few nanoseconds before the measured span. The deck's end time reached ngspice through a six-digit string. The transient now runs 10 ns past the span.

Start-up probe
   The start-up bench read the DAC current at the commutator's reference device, which the extracted netlist of a drawn commutator renumbers. It now reads the DAC share where it leaves the bias block (xmodacp and xmodacc into ib_dac), against the same two devices of the steadily supplied reference bias. At tt, with a 0.1 us ramp and en with the supply, the current settles within 5 percent 0.69 us after the supply reaches 1.62 V, with 44 events in the last 0.5 us (startup bench, schematic).

Crossed corners
---------------

We ran the short benches once at four crossings that the specification's ranges allow and the sign-off corners do not reach (``make crossed``, which runs signoff/crossed/corners.toml outside CI). Slow transistors are taken hot at 1.62 V and fast transistors cold at 1.98 V, each with the passives of its own corner, and the passives are crossed against the transistors at 27 C and 1.8 V. The figures below are from one ``make crossed`` run of the commit with the drawn commutator, the bootstrapped input short and the feed-forward bias of the DAC sources, the comparator bench's line from a rerun after the fix below. The commutator is extracted, every other block is a schematic. The wakeup bench was not run at these crossings.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 85 C, 1.62 V
     - ff, -20 C, 1.98 V
     - ss, low res and cap, 27 C, 1.8 V
     - ff, high res and cap, 27 C, 1.8 V
     - limit
   * - common-mode loop phase margin (cmfb)
     - 72.3 deg
     - 67.4 deg
     - 69.3 deg
     - 70.5 deg
     - at least 45 deg
   * - common-mode loop unity gain (cmfb)
     - 1.77 MHz
     - 3.34 MHz
     - 3.02 MHz
     - 1.98 MHz
     -
   * - node common mode (cmfb)
     - 0.915 V
     - 0.918 V
     - 0.921 V
     - 0.914 V
     -
   * - DAC slope, smaller of up and down (slope)
     - 9.82 mV/ns
     - 14.9 mV/ns
     - 17.1 mV/ns
     - 8.61 mV/ns
     - at least 7.5 mV/ns
   * - coupling gain g (slope)
     - 0.777
     - 0.725
     - 0.724
     - 0.774
     -
   * - DAC current settled within 5 percent, 0.1 us ramp, en with the supply (startup)
     - 0.75 us
     - 0.65 us
     - 0.62 us
     - 0.83 us
     - at most 2 us
   * - events in the last 0.5 us of that start (startup)
     - 35
     - 49
     - 50
     - 36
     - at least 1
   * - latch to current crossover (commutator)
     - 0.49 ns
     - 0.26 ns
     - 0.40 ns
     - 0.30 ns
     - at most 0.6 ns
   * - test-mode frequency, pins driven (testmode)
     - 32.6 MHz
     - 46.6 MHz
     - 47.0 MHz
     - 33.4 MHz
     - 25 to 100 MHz
   * - spread, pins open against driven (testmode)
     - 0.08 %
     - 0.07 %
     - 0.07 %
     - 0.008 %
     - at most 5 %
   * - comparator delay, 3.1 mV/ns node ramp (comparator)
     - 5.89 ns
     - 4.35 ns
     - 4.50 ns
     - 5.17 ns
     - 1.8 ns budget
   * - comparator systematic threshold error (comparator)
     - 0.01 mV
     - -0.50 mV
     - -0.43 mV
     - -0.44 mV
     - 0.5 mV budget

One bench failed at these crossings, none of the blocks. The comparator bench drove its node through a fixed coupling-gain estimate of 0.8, and at the fast cold crossing and the fast transistors with high passives the 3.1 mV/ns ramp landed at 2.94 mV/ns, outside the bench's own 5 percent check, so the run gave no figure. The bench now measures its node's gain in a first short transient and rescales its sources, and every crossing then measures. The comparator keeps its first-cut delays here as at the sign-off corners. Note that slow transistors with low resistors give the largest DAC slope met so far (17.1 mV/ns, against 15.9 at the fast sign-off corner), because the bias current follows the resistor. The self-test oscillation at that crossing is the one to watch against 100 MHz once the comparator is faster.

Crossed corners with the drawn comparator
   ``make crossed`` was run again on commit ce13a49, with both comparators and the commutator extracted and the comparators' supply headers in the bias block. Every row held but one:

   .. list-table::
      :header-rows: 1

      * - figure
        - ss, 85 C, 1.62 V
        - ff, -20 C, 1.98 V
        - ss, low res and cap, 27 C, 1.8 V
        - ff, high res and cap, 27 C, 1.8 V
      * - comparator threshold error, at most 0.5 mV
        - 3.29 mV
        - -0.33 mV
        - 0.33 mV
        - -0.11 mV
      * - slope, at least 7.5 mV/ns
        - 9.77
        - 14.7
        - 16.9
        - 8.57
      * - common-mode phase margin, at least 45 deg
        - 73.4
        - 69.0
        - 70.7
        - 71.6
      * - start-up, at most 2 us
        - 0.75 us
        - 0.65 us
        - 0.62 us
        - 0.83 us
      * - events in the last 0.5 us of a start
        - 44
        - 73
        - 71
        - 50
      * - latch to current crossover
        - 0.32 ns
        - 0.16 ns
        - 0.26 ns
        - 0.20 ns
      * - test-mode frequency, pins open against driven
        - 0.03 %
        - 0.08 %
        - 0.01 %
        - 1.06 %

   The landed comparator trips 3.29 mV late at the node at ss, 85 C and 1.62 V, and 2.62 mV late without the supply header (the same bench on commit 5e0e06a), so the cell itself moves there and the header adds about 0.7 mV through its drop. Its threshold array is tuned for the sign-off corners, where the trip stays within -0.26 to 0.50 mV. At this crossing the window's mean would move up by about 10 mV input-referred. The miss is listed in signoff/pending under the crossed configuration and was not mended, because any change to the array moves the trip at the sign-off corners too. The wakeup, tracking, window and loopdelay benches were not run at the crossings.

Controller flow and benches
---------------------------

Output bound on short_if
   The first constraints gave a setup slack of -10.95 ns, because a max-delay to short_if was counted on top of an output delay on the same port. short_if now has the bound alone, since it drives the input gates and not the tester (flow bench, doc/flow.rst).

Pulse width of inc unchecked
   With the clock-domain crossings named by clock, OpenSTA's pulse-width report came out empty, so the 1 ns inc pulse went unchecked. The crossings are now named by register pins, and the width check passes with 0.621 ns of slack (flow bench).

Noise deck run time
   The first comparator noise deck found the trip points with DC sweeps and took 212 s at tt, because every sweep point restarted from scratch under the simulator settings in use. It now bisects with single operating points and takes 5 to 8 s (model bench, doc/cpu_time.rst).

Slope fault too small
   The first planted DAC fault halved the p-side source stack and left the slope at 7.64 mV/ns at ss, still above the 7.5 mV/ns row, so it was not caught. The fault now draws the triode device 4 um wide in place of 16 um, in the schematic and the layout script alike, and the slope row catches it at 6.18 mV/ns (scratch fault run of the model bench's commit).
