# bustle-delta

bustle-delta is a clockless delta-modulator ADC on SKY130 for the intermediate frequency of a wake-up receiver. It converts a 0.2 to 2 MHz IF of 800 mV peak-to-peak differential into timed inc and dec events. Nothing is sampled in time, so the receiver needs no anti-aliasing filter.

The IF is coupled through two 0.5 pF MIM capacitors onto a floating differential error node, where a one-bit current DAC also integrates. Two continuous-time comparators watch the node. Each threshold crossing flips an SR latch, which reverses the DAC current (flipped commutation) and emits one inc or dec pulse. The node therefore carries the saw-tooth error between the input and the integrated feedback, and the events alternate by construction. A self-test controller closes transmission gates across the input, lets the loop oscillate and counts its events over 16 tester-clock periods.

```
            Cc 0.5 pF (MIM)               +--------------------+
 vinp --+------||------+---- errp ---+--->| comparator (inc)   |--set--+
        |              |             |    +--------------------+       |
     [TG short]     [CMFB]           |    +--------------------+       v
        |              |             +--->| comparator (dec)   |--rst--> commutator: SR latch, drivers,
 vinn --+------||------+---- errn ---+--->|  inputs swapped    |         NMOS steering pair, cascoded tail,
            Cc 0.5 pF                     +--------------------+         PMOS sources of I/2 set by the CMFB
 vthp, vthn: thresholds of both comparators and the CMFB reference           |           |
                                                              errp/errn <----+           +-> q -> pulsegen -> inc, dec
 bias: beta multiplier with res_high_po, CTAT share for the DAC, start-up, en --> every block
 selftest (SystemVerilog): test, tclk, inc, lim_lo, lim_hi --> short, count[7:0], pass
```

## Results

Figures of the first cut, from the schematic with estimated wire loads. Each figure comes from the bench named, run at the corner of its column by `signoff run` in one `.ci/run` on a fresh clone: tt is 1.8 V and 27 C, ss is 1.62 V and -20 C with high resistor and capacitor corners, ff is 1.98 V and 85 C with low ones. Every CI run writes its own table to build/signoff/bustle_delta/spec/table.md.

| figure | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|
| event faults, full-scale 2 MHz sine, five cycles | 0 of 193 events | 0 of 140 | 0 of 251 | 0 | tracking |
| error node, input-referred, five cycles | 94.5 mV | 98.8 mV | 97.2 mV | at most 75 mV | tracking |
| power, full-scale 2 MHz sine | 234 uW | 161 uW | 350 uW | at most 350 uW at tt | tracking |
| reversal step at the IF pins, 1 kOhm sources | 9.0 mV | 8.1 mV | 10.3 mV | | tracking |
| coupling gain g | 0.757 | 0.779 | 0.734 | | slope |
| DAC slope, input-referred, smaller of up and down | 11.9 mV/ns | 9.19 mV/ns | 15.9 mV/ns | at least 7.5 mV/ns | slope |
| static window, mean (and mean plus and minus 3 sigma) of 30 samples | 51.4 (24.2 to 78.7) mV | 51.4 (24.2 to 78.7) mV | 51.1 (23.5 to 78.6) mV | 35 to 65 mV at 3 sigma | window |
| loop delay, worst of idle and full-scale events | 4.71 ns | 6.16 ns | 3.69 ns | at most 3 ns, extracted | loopdelay |
| loop delay, idle loop only | 4.31 ns | 5.39 ns | 3.54 ns | | loopdelay |
| comparator delay, 6.9 mV/ns node ramp | 4.13 ns | 4.92 ns | 3.55 ns | 1.9 ns budget | comparator |
| comparator delay, 3.1 mV/ns node ramp | 4.84 ns | 5.87 ns | 4.05 ns | 2.2 ns budget | comparator |
| comparator systematic threshold error | -0.45 mV | 0.17 mV | -1.05 mV | 0.5 mV budget | comparator |
| common-mode loop phase margin | 67.3 deg | 66.4 deg | 68.3 deg | at least 45 deg | cmfb |
| common-mode loop unity gain | 3.0 MHz | 2.5 MHz | 3.6 MHz | | cmfb |
| self-oscillation frequency, test mode | 40.4 MHz | 32.8 MHz | 50.1 MHz | 25 to 100 MHz | selftest |
| self-test count and its error against 1.6 us times the frequency | 64, 0.62 | 52, 0.55 | 80, 0.09 | within 1 | selftest |
| test-mode gate resistance at 0.9 V common mode | 518 Ohm | 20.9 kOhm | 141 Ohm | at most 200 Ohm at ff | selftest |
| bias start-up, DAC current within 5 percent, worst of the four starts | 0.72 us | 1.19 us | 0.49 us | at most 2 us | startup |
| events in the last 0.5 us of a start, fewest of the four starts | 43 | 30 | 54 | at least 1 | startup |

The rows that are not met yet, and the parts of the specification that are not built yet, are listed with their reasons in signoff/pending, which CI prints.

![error node and events at tt](doc/tracking_tt.png)

The plot is made by `make sim` (benches/plot_tracking.py on the tracking bench at tt) and copied to doc/.

## Ports

The analog core is the subcircuit `bustle_delta` in cells/bustle_delta.spice. The self-test controller is rtl/selftest.sv and drives the core's `short` pin.

| port | block | direction | description |
|---|---|---|---|
| vdd, vss | core | supply | 1.62 to 1.98 V |
| vinp, vinn | core | in | IF, 800 mV peak-to-peak differential full scale, from 1 kOhm per side, common mode 0.5 to 1.3 V |
| vthp, vthn | core | in | threshold pair; Vt = vthp - vthn is 25 mV times g at tt (18.9 mV), and their mean (0.9 V) is the node common mode |
| en | core | in | enable, active high; low powers everything down and holds inc and dec low |
| short | core | in | closes the input transmission gates; driven by the controller's short_if |
| inc, dec | core | out | event pulses, 1 to 4 ns wide, for a 50 fF load |
| test | controller | in | self-test request, active high; low resets the controller at once and opens the gates |
| tclk | controller | in | 10 MHz tester clock, used only by the self-test |
| lim_lo[7:0], lim_hi[7:0] | controller | in | inclusive count limits |
| pass, count[7:0] | controller | out | result and count, 0 while test is low, valid 24 tclk periods after test rises |

test must stay low until 2 us after both the supply and en are up, so that the bias has started and the controller has seen a reset. The 24 periods count from the last rise of test.

## Use

Two commands:

- `make sim` runs the tracking bench at tt and writes build/tracking.png.
- `make check` builds the controller for ngspice's d_cosim, runs the measurement tests (pytest) and runs `signoff run` on every configuration in signoff/.

CI runs `.ci/run`, which installs the Python packages of requirements.txt and the Debian package make, runs `make check` and prints signoff/pending.

## Tools

The project needs `signoff`, the sign-off command of this machine, together with ngspice 45 with d_cosim and Icarus Verilog, and the SKY130A PDK under $PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the core that joins them |
| benches/ | ngspice decks, the gain probe, the event measurements (events.py) and the plot script |
| rtl/ | the self-test controller |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurements, with their inputs in tests/cases/ |
| doc/ | design review, design notes, CPU times and the tracking plot |
