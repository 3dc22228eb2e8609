window: static input-referred threshold window from a DC sweep of the error node

.include benches/thresholds.inc

* probe_gain comes from the gain probe that benches/probe_first.py runs ahead of this deck with the
* same corner and mismatch sample.
.csparam probe_gain = {probe_gain}
.csparam half = {vdd / 2}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
ven en 0 {vdd}
vshort short 0 0
vthp vthp 0 {cm + vt / 2}
vthn vthn 0 {cm - vt / 2}

* IF HELD AT COMMON MODE
vsp sp 0 {cm}
vsn sn 0 {cm}
rsp sp vinp 1k
rsn sn vinn 1k

* NODE SWEEP THROUGH 200 KOHM PER SIDE, 50 MV/US UP THEN DOWN
* The commutator is left out of the sweep: its balanced switches would short the node's
* difference, and either forced state drives it off by a DAC current.
vsweepp drivep 0 pwl(0 {cm - 0.03} 0.1u {cm - 0.03} 1.9u {cm + 0.03} 3.7u {cm - 0.03})
vsweepn driven 0 pwl(0 {cm + 0.03} 0.1u {cm + 0.03} 1.9u {cm - 0.03} 3.7u {cm + 0.03})
rdrivep drivep errp 200k
rdriven driven errn 200k

* ERROR NODE AND COMPARATORS
xbias vdd 0 en ib_inc ib_dec ib_cmfb ib_dac vdd_inc vdd_dec bias
xfrontend vdd 0 vinp vinn vthp vthn short errp errn pg ib_cmfb frontend
xinc vdd_inc 0 errp errn vthp vthn ib_inc incout comparator
xdec vdd_dec 0 errn errp vthp vthn ib_dec decout comparator
cerrp errp 0 60f
cerrn errn 0 60f
cincout incout 0 5f
cdecout decout 0 5f
rdac ib_dac 0 100k

.control
set num_threads=1
save v(errp) v(errn) v(incout) v(decout)
tran 50p 3.7u 0 2n
let error = v(errp) - v(errn)
meas tran inc_trip find error when v(incout)=$&half rise=1
meas tran dec_trip find error when v(decout)=$&half rise=1 from=1.9u

let window = (inc_trip - dec_trip) / probe_gain * 1e3
let inc_trip_mv = inc_trip * 1e3
let dec_trip_mv = dec_trip * 1e3
echo "inc_trip_mv = $&inc_trip_mv"
echo "dec_trip_mv = $&dec_trip_mv"
echo "window_mv = $&window"
rusage all
.endc

.end
