testmode: self-oscillation with the IF pins driven at common mode and left open

.include benches/thresholds.inc
.include cells/bustle_delta.spice
.param rif = 1k
.param tstop = 1.4u
.csparam half = {vdd / 2}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
ven en 0 {vdd}
vthp vthp 0 {cm + vt / 2}
vthn vthn 0 {cm - vt / 2}

* TEST MODE, NO CONTROLLER
* short rises after the operating point, as the controller raises it, so the bootstrap capacitor
* starts precharged.
vshort short 0 pwl(0 0 20n 0 21n {vdd})

* IF HELD AT COMMON MODE
* The second run leaves the pins open (1 GOhm).
vsp sp 0 {cm}
vsn sn 0 {cm}
rsp sp vinp {rif}
rsn sn vinn {rif}

* CONVERTER
xdut vdd 0 vinp vinn vthp vthn en short inc dec bustle_delta
cinc inc 0 50f
cdec dec 0 50f

.include benches/latch_start.inc

.tran 20p {tstop} 0 50p

.control
set num_threads=1
save v(inc)

* PINS DRIVEN THROUGH 1 KOHM
run
meas tran first when v(inc)=$&half rise=1 td=400n
meas tran last when v(inc)=$&half rise=21 td=400n
let driven = 20 / (last - first) / 1e6
echo "freq_driven_mhz = $&driven"
set driven_mhz = "$&driven"

* PINS OPEN
* A failed measure would keep the first run's value, so the vectors are cleared.
alterparam rif = 1g
reset
run
unlet first last
meas tran first when v(inc)=$&half rise=1 td=400n
meas tran last when v(inc)=$&half rise=21 td=400n
let open = 20 / (last - first) / 1e6
echo "freq_open_mhz = $&open"

let spread = 100 * abs(open - $driven_mhz) / $driven_mhz
echo "spread_pct = $&spread"
rusage all
.endc

.end
