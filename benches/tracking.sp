tracking: full-scale 2 MHz sine through 1 kOhm sources

.include benches/thresholds.inc
.include cells/bustle_delta.spice
.param fin = 2meg
.param tsine = 200n
.param tstart = 300n
.param tstop = {tstart + 5 / fin}
.param tend = {tstop + 20n}
.csparam vdd = {vdd}
.csparam vt = {vt}
.csparam tstart = {tstart}
.csparam tstop = {tstop}
.csparam tend = {tend}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
ven en 0 {vdd}
vshort short 0 0
vthp vthp 0 {cm + vt / 2}
vthn vthn 0 {cm - vt / 2}

* IF SOURCE, 800 MV PP DIFFERENTIAL
vsp sp 0 sin({cm} 0.2 {fin} {tsine})
vsn sn 0 sin({cm} -0.2 {fin} {tsine})
rsp sp vinp 1k
rsn sn vinn 1k

* CONVERTER
xdut vdd 0 vinp vinn vthp vthn en short inc dec bustle_delta
cinc inc 0 50f
cdec dec 0 50f

* The loop has no DC operating point, and a symmetric latch would sit metastable in it. The latch is
* set for the operating point only, where the node then rests against a rail with its common mode
* regulated, and the loop pulls it into the window within the first 0.2 us.
.ic v(xdut.xcommutator.state)=0 v(xdut.xcommutator.stateb)={vdd}

* COUPLING GAIN
* g is read in the same run from a copy of the error node whose steering is forced by the bench.
.include benches/gain_probe.inc
vddr vddr 0 {vdd}
xprobe vddr en vthp vthn gain_probe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.errp) v(xdut.errn) v(inc) v(dec) v(sp) v(sn) v(vinp) v(vinn) i(vdd) v(xprobe.errp) v(xprobe.errn) v(xprobe.vinp) v(xprobe.vinn)
tran 20p $&tend 0 50p

let probe_error = v(xprobe.errp) - v(xprobe.errn)
let probe_pins = v(xprobe.vinp) - v(xprobe.vinn)
meas tran up_a find probe_error at=32n
meas tran up_b find probe_error at=48n
meas tran ramp_a find probe_error at=72n
meas tran ramp_b find probe_error at=88n
meas tran pins_a find probe_pins at=72n
meas tran pins_b find probe_pins at=88n
let gain_value = ((ramp_b - ramp_a) - (up_b - up_a)) / (pins_b - pins_a)
meas tran supply avg i(vdd) from=$&tstart to=$&tstop
let power = -1e6 * supply * vdd
echo "gain = $&gain_value"
echo "power_uw = $&power"

let error = v(xdut.errp) - v(xdut.errn)
let vdrop = v(sp) - v(vinp) - v(sn) + v(vinn)
let gain = 0 * time + gain_value
let threshold = 0 * time + vt
let start = 0 * time + tstart
let stop = 0 * time + tstop
let logic = 0 * time + vdd
wrdata tracking.txt error v(inc) v(dec) vdrop gain threshold start stop logic
rusage all
.endc

.end
