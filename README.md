# bustle-delta

bustle-delta is a clockless delta-modulator ADC on SKY130 for the intermediate frequency of a wake-up receiver. It converts a 0.2 to 2 MHz IF of 800 mV peak-to-peak differential into timed inc and dec events. Nothing is sampled in time, so the receiver needs no anti-aliasing filter.

The IF is coupled through two 0.5 pF MIM capacitors onto a floating differential error node, where a one-bit current DAC also integrates. Two continuous-time comparators watch the node. Each threshold crossing flips an SR latch, which reverses the DAC current (flipped commutation) and emits one inc or dec pulse. The node therefore carries the saw-tooth error between the input and the integrated feedback, and the events alternate by construction. A self-test controller closes a bootstrapped switch across the input, lets the loop oscillate and counts its events over 16 tester-clock periods.

```
            Cc 0.5 pF (MIM)               +--------------------+
 vinp --+------||------+---- errp ---+--->| comparator (inc)   |--set--+
        |              |             |    +--------------------+       |
  [input short]     [CMFB]           |    +--------------------+       v
        |              |             +--->| comparator (dec)   |--rst--> commutator: SR latch, drivers,
 vinn --+------||------+---- errn ---+--->|  inputs swapped    |         NMOS steering pair, cascoded tail,
            Cc 0.5 pF                     +--------------------+         PMOS sources of I/2 from a replica, trimmed by the CMFB
 vthp, vthn: thresholds of both comparators and the CMFB reference           |           |
                                                              errp/errn <----+           +-> q -> pulsegen -> inc, dec
 bias: beta multiplier with res_high_po, CTAT share for the DAC and CMFB, start-up, en --> every block
 selftest (SystemVerilog): test, tclk, inc, lim_lo, lim_hi --> short, count[7:0], pass
```

The datasheet is doc/datasheet.md.

## Results

Figures of the converter with the drawn commutator and both drawn comparators extracted (capacitance only), and the bias, frontend and pulse generator on their schematics with estimated wire loads. Each figure comes from the bench named, run at the corner of its column by `signoff run` in one `.ci/run` on a fresh clone of commit 29a0129: tt is 1.8 V and 27 C, ss is 1.62 V and -20 C with high resistor and capacitor corners, ff is 1.98 V and 85 C with low ones. Every CI run writes its own table to build/signoff/bustle_delta/spec/table.md.

| figure | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|
| event faults, full-scale 2 MHz sine, five cycles | 0 of 268 events | 0 of 196 | 0 of 344 | 0 | tracking |
| error node, input-referred, five cycles | 66.1 mV | 68.5 mV | 69.3 mV | at most 75 mV | tracking |
| power, full-scale 2 MHz sine | 347 uW | | | at most 350 uW at tt | tracking |
| reversal step at the IF pins, 1 kOhm sources | 7.4 mV | 6.8 mV | 8.3 mV | | tracking |
| coupling gain g | 0.631 | 0.659 | 0.603 | | slope |
| DAC slope, input-referred, smaller of up and down | 11.8 mV/ns | 9.14 mV/ns | 15.7 mV/ns | at least 7.5 mV/ns | slope |
| static window, mean plus and minus 3 sigma of 30 samples | 29.2 to 73.4 mV | 26.8 to 72.4 mV | 29.6 to 75.4 mV | 35 to 65 mV at 3 sigma | window |
| loop delay, worst of idle and full-scale events | 2.60 ns | 3.51 ns | 2.22 ns | at most 3 ns, extracted | loopdelay |
| loop delay, idle loop only | 2.53 ns | 3.13 ns | 2.19 ns | | loopdelay |
| comparator output to DAC reversal, worst event | 0.26 ns | 0.42 ns | 0.19 ns | 0.5 ns budget | loopdelay |
| comparator delay, 3.1 / 6.9 / 14 mV/ns node ramp | 2.40 / 2.30 / 2.21 ns | 3.07 / 2.76 / 2.61 ns | 1.96 / 2.02 / 1.96 ns | 1.8 / 1.4 ns budget at ss | comparator |
| comparator delay, 33 mV overdrive step | 1.97 ns | 2.37 ns | 1.69 ns | | comparator |
| comparator systematic threshold error | 0.05 mV | 0.52 mV | -0.22 mV | 0.5 mV budget | comparator |
| comparator supply current, during the ramps | 57.1 uA | 43.7 uA | 76.9 uA | 60 uA budget | comparator |
| common-mode loop phase margin | 71.3 deg | 72.3 deg | 70.1 deg | at least 45 deg | cmfb |
| common-mode loop unity gain | 2.2 MHz | 1.9 MHz | 2.7 MHz | | cmfb |
| self-oscillation frequency, test mode, pins driven / open | 55.5 / 55.5 MHz | 43.8 / 43.9 MHz | 68.2 / 68.2 MHz | 25 to 100 MHz | selftest |
| self-test count error against 1.6 us times the frequency, pins driven / open | 0.22 / 0.21 | 0.14 / 0.78 | 0.09 / 0.08 | within 1 | selftest |
| spread of the test-mode frequency, pins open against driven | 0.069 % | 0.026 % | 0.078 % | at most 5 % | testmode |
| input short resistance at 0.9 V common mode | 148 Ohm | 164 Ohm | 161 Ohm | at most 200 Ohm | selftest |
| bias start-up, DAC current within 5 percent, worst of the four starts | 0.73 us | 1.24 us | 0.46 us | at most 2 us | startup |
| events in the last 0.5 us of a start, fewest of the four starts | 60 | 46 | 73 | at least 1 | startup |
| supply current with en low, supply up, worst of two starts | 0.024 uA | 0.0045 uA | 0.85 uA | at most 2 uA | startup |
| wake-up, full-scale input, latest of the five starts | 0.73 us | 1.25 us | 0.53 us | at most 2 us | wakeup |
| comparator delay, 3.1 mV/ns node ramp, comparator alone, extracted | 2.40 ns | 3.07 ns | 1.96 ns | 1.8 ns budget | comparator (signoff/comparator.toml) |
| commutator latch to current crossover, worst direction, extracted | 0.22 ns | 0.32 ns | 0.18 ns | at most 0.6 ns | commutator (signoff/commutator.toml) |
| self-test controller after the OpenROAD flow: violations, setup / hold slack with a 5 % derate | | 0, 3.72 / 0.639 ns | 0, 8.12 / 0.156 ns | 0, at least 0 | flow |
| SNDR of the model, 500 kHz at -1 dBFS, 0.2 to 2 MHz band | 63.4 dB | 63.4 dB | 61.8 dB | at least 30 dB | model |
| event count, model against transistors, tracking stimulus | 1.12 % | 1.02 % | 2.91 % | at most 5 % | model |

Power at tt is 347 uW, 3 uW under its 350 uW row and over the 250 uW stretch row and the 315 uW budget. Each comparator draws about 57 uA at tt (comparator bench) and 60 percent of the IP's current (doc/power_map.rst). With en low each comparator is cut off by a supply header in the bias block, so the IP draws under 1 uA at every corner. The tracking row is met at every corner. The loop delay is met at tt and ff and misses at ss, where the slowest approach of a full-scale input moves the node at only about 2.7 mV/ns and the comparator takes 3.07 ns at 3.1 mV/ns. The window misses at every corner, because the comparator's trip sigma is about 3.4 mV at the node (offset budget) against 1.57 mV. The window's edges moved outwards by 0.9 to 4.2 mV since the CI run of commit 3777add, with the same comparator. With the supply headers in the netlist the same seeds give other draws (over CI's first 30 seeds on the schematic at tt, the dec trip sigma is 2.95 mV with the headers and 3.82 mV without), and the 100-sample run of `make window-samples` at tt on the schematic gives the same window sigma with the headers as without them (6.93 against 6.92 mV), so the move is the spread of a 30-sample estimate. The offset and delay budgets (doc/offset_budget.rst, doc/delay_budget.rst) show where each miss comes from. The third revision of the comparator cut its trip sigma by 38 percent on the schematic, but drawn it was slower in the loop and missed the tracking row at ff, so the landed cell stays (doc/design_notes.rst, Comparator, Third revision). The rows that are not met yet are listed with their reasons in signoff/pending, which CI prints.

The two model rows come from the model, and the flow row from the routed layout of the controller, in the same CI run. The flow's columns are its slow and fast libraries (ss_n40C_1v60 and ff_n40C_1v95), which the CI run prints as their worst (0 violations, 3.72 ns setup and 0.156 ns hold slack); the per-library figures are from the flow bench run named in doc/flow.rst. A real-number SystemVerilog model (model/) takes its DAC slopes, thresholds, coupling gain, reversal steps, loop delay and an estimate of the comparators' noise from short block decks at the same corner. The model bench runs it and the transistors on the tracking stimulus and compares their event counts, then runs the model alone at 500 kHz and -1 dBFS. model/sndr.py rebuilds the feedback from the event times, windows it and gives SNDR in the 0.2 to 2 MHz band against the input. The model's SNDR is 62 to 63 dB at every corner. The model carries the comparators' noise only, not the current noise of the DAC, which the error node integrates into the rebuilt signal, so the converter's SNDR is lower than this figure. The design note Real-number model describes the model, how each parameter is measured and what was not run, with SNDR against input level and frequency at tt.

![error node and events at tt](doc/tracking_tt.png)

The plot is drawn by benches/plot_tracking.py from the tracking run at tt of that CI run, and the datasheet's plots come from the same run; `make sim` draws the same plot into build/tracking.png.

The self-test controller has a self-checking testbench in Icarus around the real-number model (benches/selftest_tb.sv, run by the logic bench or by `make logic`). It runs the model's self-oscillation at about 30, 55 and 95 MHz and at 225 MHz for a saturating count, checks count against 1.6 us times the frequency that it measures from the inc edges and pass at both limit edges, and adds reset tests that fail on any unknown output. With test held high from power-up, which the datasheet's power-up rule excludes, the controller stays unknown until test first falls. The figures are from the same CI run, and doc/selftest.rst lists the cases.

| figure | value | limit | bench |
|---|---|---|---|
| failed checks, 14 cases | 0 | 0 | logic |
| unknown outputs | 0 | 0 | logic |

## Ports

The analog core is the subcircuit `bustle_delta` in cells/bustle_delta.spice, and xschem/ holds its symbol and a schematic that places the blocks as symbols whose netlists are the SPICE cells. `make test` netlists that schematic and compares it with cells/bustle_delta.spice in Netgen. The self-test controller is rtl/selftest.sv and drives the core's `short` pin.

| port | block | direction | description |
|---|---|---|---|
| vdd, vss | core | supply | 1.62 to 1.98 V |
| vinp, vinn | core | in | IF, 800 mV peak-to-peak differential full scale, from 1 kOhm per side, common mode 0.5 to 1.3 V |
| vthp, vthn | core | in | threshold pair; Vt = vthp - vthn is 25 mV times g at tt (15.78 mV with g = 0.631), and their mean (0.9 V) is the node common mode |
| en | core | in | enable, active high; low powers everything down and holds inc and dec low |
| short | core | in | closes the bootstrapped input short; driven by the controller's short_if |
| inc, dec | core | out | event pulses, 1 to 4 ns wide, for a 50 fF load |
| test | controller | in | self-test request, active high; low resets the controller at once and opens the input short |
| tclk | controller | in | 10 MHz tester clock, used only by the self-test |
| lim_lo[7:0], lim_hi[7:0] | controller | in | inclusive count limits |
| pass, count[7:0] | controller | out | result and count, 0 while test is low, valid 24 tclk periods after test rises |

test must stay low until 2 us after both the supply and en are up, so that the bias has started and the controller has seen a reset. The 24 periods count from the last rise of test.

## Use

Two commands:

- `make sim` sets up build/venv from requirements.txt, draws the commutator and the comparator, runs the tracking bench at tt and writes build/tracking.png. It runs on to the plot whether or not a row is met.
- `make check` builds the controller for ngspice's d_cosim and the layouts, runs the measurement tests (pytest) and runs `signoff run` on every configuration in signoff/. It gives the verdict.

`make model-sweep` runs the model bench at tt, then the model alone for SNDR against input level and frequency and for the time step check, and rewrites the tables and plot of the model note in doc/. It runs outside CI.

`make layout-plot` redraws doc/commutator_layout.png and doc/comparator_layout.png from the built layouts with KLayout's Python module, which the Python in $PYTHON_EXE provides.

`make delay-budget` splits the comparator's delay on the slow ramp of the comparator bench by stage at ss, on the schematic and on the extracted layout, and lists the extracted wiring on each net, outside CI. `COMPARATOR=` and `COMPARATOR_LAYOUT=` point it at a candidate cell. The note Comparator delay budget holds the tables and the loop delay with and without the drawn wiring.

`make power-map` runs the tracking stimulus at tt with each block on a supply source of its own and prints each block's current, the event rate and the charge per event, outside CI. The note Power map holds its tables.

`make crossed` runs the short benches at four corners that the sign-off corners do not reach (slow transistors hot, fast transistors cold, and the passives crossed against the transistors), outside CI.

`make offset-budget` gives each device's and each device group's share of the comparator's trip sigma at the error node, on the schematic at tt and ss_n20C_1v62 (`COMPARATOR=FILE` and `CORNERS=` budget a candidate cell). `make window-samples` runs the window bench over 100 mismatch samples at tt on the schematic and prints the trip and window statistics with an F test of the two comparators' variances. Both run outside CI, and doc/offset_budget.rst holds their results.

`make flow` takes the self-test controller through the stock OpenROAD flow on sky130hd into build/flow, as the flow bench of `signoff run` does: Yosys with read_slang, placement, clock trees, routing and KLayout's DRC, then OpenSTA on the routed layout with the ss_n40C_1v60 and ff_n40C_1v95 libraries and a 5 % derate. The flow's own LVS is not run, because it fails as installed (doc/flow.rst). The flow line of the results table comes from `signoff sim signoff/bustle_delta.toml flow` on a fresh clone of the commit that added the flow bench, and its ss and ff columns are those two libraries.

CI runs `.ci/run`, which installs the Debian packages make and python3-venv, runs `make check` and prints signoff/pending.

## Tools

The project needs `signoff`, the sign-off command of this machine, together with ngspice 45 with d_cosim, Icarus Verilog, Magic, Netgen, xschem, the OpenROAD flow scripts in $FLOW_HOME (with Yosys, OpenROAD and KLayout), and the SKY130A PDK under $PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the core that joins them |
| layout/ | Magic scripts of the drawn blocks (the commutator and the comparator), built into build/layout/, and the script that draws their pictures in doc/ |
| benches/ | ngspice decks, the gain probe and the script that runs it ahead of the tracking, wakeup and window decks (probe_first.py), the event measurements (events.py), the model bench (model_bench.py), the comparator's offset budget (offset_budget.py, its device groups in offset_groups.toml), the window statistics over many samples (window_stats.py), the comparator's stage delays (delay_budget.py), the power map (power_map.py) and the plot script |
| rtl/ | the self-test controller |
| model/ | the real-number model, its testbench, the SNDR script and the model sweep |
| flow/ | the controller's OpenROAD flow: settings, constraints, the script that runs it and reads its reports |
| xschem/ | the core's symbol, its schematic of block symbols and the Netgen comparison |
| signoff/ | the configurations (the converter, the drawn commutator and the drawn comparator), the locked limits, the pending list, and the configurations run outside CI: the crossed corners in signoff/crossed/, the offset budget in signoff/offset/, the delay budget in signoff/budget/ and the power map in signoff/power/ |
| tests/ | pytest tests of the measurements with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet with its template and generator, design review, design notes, notes on the controller's bench and flow, the model note with its sweeps, the comparator's offset and delay budgets, the power map, CPU times, and the plots |
