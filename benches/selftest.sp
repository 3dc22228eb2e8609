selftest: self-oscillation count with the controller in d_cosim

.include benches/thresholds.inc
.include cells/bustle_delta.spice
.param ttest = 100n
.param rif = 1k
.csparam rif = {rif}
.param tstop = 2.7u
.csparam vdd = {vdd}
.csparam ttest = {ttest}
.csparam tstop = {tstop}
.csparam tprobe = {tstop - 10n}
.csparam tquiet = {tstop - 510n}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
ven en 0 {vdd}
vthp vthp 0 {cm + vt / 2}
vthn vthn 0 {cm - vt / 2}

* IF HELD AT COMMON MODE, OR OPEN
* The two sides differ by 10 mV so that the closed gates carry a current to measure their resistance.
* Open pins are 1 GOhm sources, and the gate resistance is then not printed.
vsp sp 0 {cm + 5m}
vsn sn 0 {cm - 5m}
rsp sp vinp {rif}
rsn sn vinn {rif}

* TESTER
vtest test_a 0 pwl(0 0 {ttest} 0 {ttest + 1n} {vdd})
vtclk tclk_a 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)

* CONVERTER
xdut vdd 0 vinp vinn vthp vthn en short inc dec bustle_delta
cinc inc 0 50f
cdec dec 0 50f

.include benches/latch_start.inc

* CONTROLLER, LIMITS 40 TO 160 COUNTS
* Bridge delays and edges of a small standard cell, not XSPICE's 1 ns defaults.
ain [test_a tclk_a inc] [test tclk incd] tocontroller
.model tocontroller adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=80p fall_delay=80p)
alo0 lo0 low
alo1 lo1 low
alo2 lo2 low
alo3 lo3 high
alo4 lo4 low
alo5 lo5 high
alo6 lo6 low
alo7 lo7 low
ahi0 hi0 low
ahi1 hi1 low
ahi2 hi2 low
ahi3 hi3 low
ahi4 hi4 low
ahi5 hi5 high
ahi6 hi6 low
ahi7 hi7 high
.model low d_pulldown
.model high d_pullup
acontroller [test tclk incd lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7]
+ [shortd passd c0 c1 c2 c3 c4 c5 c6 c7] null controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/selftest.vvp"]
aout [shortd passd c0 c1 c2 c3 c4 c5 c6 c7] [short pass b0 b1 b2 b3 b4 b5 b6 b7] fromcontroller
.model fromcontroller dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.tran 20p {tstop} 0 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inc) v(short) v(pass) v(sp) v(vinp) v(vinn) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7)
run

let across = v(vinp) - v(vinn)
let through = v(sp) - v(vinp)
* Averaged over 0.5 us, because each reversal also sends the DAC current through the sources.
meas tran tg_v avg across from=$&tquiet to=$&tprobe
meas tran tg_i avg through from=$&tquiet to=$&tprobe
if rif < 1e6
  let tg_ohm = rif * tg_v / tg_i
  echo "tg_ohm = $&tg_ohm"
end
meas tran pass_level find v(pass) at=$&tprobe
let pass_flag = pass_level / vdd
echo "pass = $&pass_flag"

let count = (v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4) + 32 * v(b5) + 64 * v(b6) + 128 * v(b7)) / vdd
let start = 0 * time + ttest + 400n
let stop = 0 * time + ttest + 2u
let logic = 0 * time + vdd
wrdata selftest.txt v(inc) count start stop logic
rusage all
.endc

.end
