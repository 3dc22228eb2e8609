tracking: full-scale 2 MHz sine through 1 kOhm sources

.include benches/thresholds.inc
.include cells/bustle_delta.spice

* probe_gain comes from the gain probe that benches/probe_first.py runs ahead of this deck at
* the same corner.
.param fin = 2meg
.param tsine = 200n
.param tstart = 300n
.param tstop = {tstart + 5 / fin}
.param tend = {tstop + tail}
.csparam probe_gain = {probe_gain}
.csparam vdd = {vdd}
.csparam vt = {vt}
.csparam tstart = {tstart}
.csparam tstop = {tstop}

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

.include benches/latch_start.inc

.tran 20p {tend} 0 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.errp) v(xdut.errn) v(inc) v(dec) v(sp) v(sn) v(vinp) v(vinn) i(vdd)
run

meas tran supply avg i(vdd) from=$&tstart to=$&tstop
let power = -1e6 * supply * vdd
echo "power_uw = $&power"

let error = v(xdut.errp) - v(xdut.errn)
let vdrop = v(sp) - v(vinp) - v(sn) + v(vinn)
let gain = 0 * time + probe_gain
let threshold = 0 * time + vt
let start = 0 * time + tstart
let stop = 0 * time + tstop
let logic = 0 * time + vdd
wrdata tracking.txt error v(inc) v(dec) vdrop gain threshold start stop logic
rusage all
.endc

.end
