short step: reversal step of the IF pin difference with the input short closed, steering forced

.include benches/thresholds.inc

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
ven en 0 {vdd}
vthp vthp 0 {cm + vt / 2}
vthn vthn 0 {cm - vt / 2}

* TEST MODE
* short rises after the operating point, as the controller raises it, so the bootstrap capacitor
* starts precharged.
vshort short 0 pwl(0 0 10n 0 11n {vdd})

* IF HELD AT COMMON MODE THROUGH 1 KOHM
vsp sp 0 {cm}
vsn sn 0 {cm}
rsp sp vinp 1k
rsn sn vinn 1k

* STEERING: BALANCED, UP, DOWN, UP, DOWN
* The reversals at 55 and 75 ns come well after the short has closed.
vset set 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 75n 0 75.1n {vdd})
vrst rst 0 pwl(0 {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd} 75n {vdd} 75.1n 0)

* ERROR NODE WITH ITS LOADS
xbias vdd 0 en ib_inc ib_dec ib_cmfb ib_dac vdd_inc vdd_dec bias
xfrontend vdd 0 vinp vinn vthp vthn short errp errn pg ib_cmfb frontend
xinc vdd_inc 0 errp errn vthp vthn ib_inc incout comparator
xdec vdd_dec 0 errn errp vthp vthn ib_dec decout comparator
xcommutator vdd 0 set rst errp errn pg ib_dac q qb commutator
cerrp errp 0 60f $ wire load estimate
cerrn errn 0 60f $ wire load estimate
cpg pg 0 10f $ wire load estimate
cincout incout 0 5f $ wire load estimate
cdecout decout 0 5f $ wire load estimate

.control
set num_threads=1
save v(vinp) v(vinn) v(errp) v(errn)
tran 10p 80n 0 20p
let pins = v(vinp) - v(vinn)
let error = v(errp) - v(errn)

* The pin difference settles within about 0.2 ns of a reversal, so it is read 2 ns before and 3 ns
* after each one. The node must be ramping both ways, or the steering did not take.
meas tran first_a find pins at=53n
meas tran first_b find pins at=58n
meas tran second_a find pins at=73n
meas tran second_b find pins at=78n
meas tran ramp_down_a find error at=40n
meas tran ramp_down_b find error at=53n
meas tran ramp_up_a find error at=60n
meas tran ramp_up_b find error at=73n
if ((ramp_down_b - ramp_down_a) > -0.02) | ((ramp_up_b - ramp_up_a) < 0.02)
  echo "error: the node does not ramp with the forced steering"
  quit 1
end
let step_first = abs(first_b - first_a) * 1e3
let step_second = abs(second_b - second_a) * 1e3
let delta_test = (step_first + step_second) / 2
echo "delta_test_mv = $&delta_test"
rusage all
.endc

.end
