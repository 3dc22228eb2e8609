loopdelay: threshold crossing to DAC current reversal, idle and under a full-scale 2 MHz sine

.include benches/thresholds.inc
.include cells/bustle_delta.spice
.param fin = 2meg
.param tsine = 800n
.param tstop = {tsine + 1 / fin}
.param tend = {tstop + tail}
.csparam vdd = {vdd}
.csparam vt = {vt}
.csparam tsine = {tsine}
.csparam tstop = {tstop}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
ven en 0 {vdd}
vshort short 0 0
vthp vthp 0 {cm + vt / 2}
vthn vthn 0 {cm - vt / 2}

* IF SOURCE, IDLE THEN ONE FULL-SCALE CYCLE
vsp sp 0 sin({cm} 0.2 {fin} {tsine})
vsn sn 0 sin({cm} -0.2 {fin} {tsine})
rsp sp vinp 1k
rsn sn vinn 1k

* CONVERTER
xdut vdd 0 vinp vinn vthp vthn en short inc dec bustle_delta
cinc inc 0 50f
cdec dec 0 50f

.include benches/latch_start.inc

.tran 10p {tend} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.errp) v(xdut.errn) v(xdut.xcommutator.gate_p) v(xdut.xcommutator.gate_n) v(xdut.set) v(xdut.rst)
run

* The steering gate difference falls through zero when the DAC turns to pull e down.
let error = v(xdut.errp) - v(xdut.errn)
let drive = v(xdut.xcommutator.gate_n) - v(xdut.xcommutator.gate_p)
let comparator_inc = v(xdut.set)
let comparator_dec = v(xdut.rst)
let threshold = 0 * time + vt
let logic = 0 * time + vdd
let idle_start = 0 * time + 300n
let idle_stop = 0 * time + tsine - 20n
let start = 0 * time + tsine
let stop = 0 * time + tstop
wrdata loopdelay.txt error drive comparator_inc comparator_dec threshold logic idle_start idle_stop start stop
rusage all
.endc

.end
