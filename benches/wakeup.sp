wakeup: full-scale 2 MHz sine from power-up or from en held low

.include benches/thresholds.inc
.include cells/bustle_delta.spice

* tramp and ten come from the row through the corner header, and probe_gain from the gain probe
* that benches/probe_first.py runs ahead of this deck at the same corner.
.param fin = 2meg
.param error_limit = 75m
.param tsupply = {tramp > 0 ? tramp : 1n}
.param tready = {ten > 0 ? tsupply + ten : tsupply * 1.62 / vdd}
.param tstop = {tready + 3u}
.param tend = {tstop + tail}
.csparam probe_gain = {probe_gain}
.csparam supply = {vdd}
.csparam tracking_limit = {error_limit}
.csparam tstop = {tstop}

* SUPPLY AND ENABLE
* A ramp of zero starts from the operating point with the supply up and en low.
vdd vdd 0 pwl(0 {tramp > 0 ? 0 : vdd} {tsupply} {vdd})
ven en 0 pwl(0 0 {tsupply} {ten > 0 ? 0 : vdd} {tsupply + ten} {ten > 0 ? 0 : vdd} {tsupply + ten + 1n} {vdd})
vshort short 0 0
vthp vthp 0 {cm + vt / 2}
vthn vthn 0 {cm - vt / 2}

* IF SOURCE, 800 MV PP DIFFERENTIAL
vsp sp 0 sin({cm} 0.2 {fin} 0)
vsn sn 0 sin({cm} -0.2 {fin} 0)
rsp sp vinp 1k
rsn sn vinn 1k

* CONVERTER
xdut vdd 0 vinp vinn vthp vthn en short inc dec bustle_delta
cinc inc 0 50f
cdec dec 0 50f

.tran 0.1n {tend} 0 0.2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(xdut.errp) v(xdut.errn) v(inc) v(dec)
run

let error = v(xdut.errp) - v(xdut.errn)
let gain = 0 * time + probe_gain
let limit = 0 * time + tracking_limit
let stop = 0 * time + tstop
let logic = 0 * time + supply
wrdata wakeup.txt v(vdd) v(en) error v(inc) v(dec) gain limit stop logic
rusage all
.endc

.end
