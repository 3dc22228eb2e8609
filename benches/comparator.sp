comparator bench: inc comparator on the real error node, dec comparator as a load

.include benches/thresholds.inc
.include cells/bias.spice
.param vcm={cm}
.param gain=0.75 $ first estimate of this network's coupling gain, refined below
.param slope_fast={6.9e6/gain} slope_slow={3.1e6/gain} slope_fastest={14e6/gain}
.param t0=10n t1=40n t2=90n t3=140n top=0.08
.param overdrive=33m edge=100p
.param step={(vt+overdrive)/gain}
.csparam vt = {vt}
.csparam gain_estimate = {gain}
.csparam overdrive = {overdrive}

* SUPPLIES
vaux vdd_aux 0 {vdd}
vhalf half 0 {vdd/2}
vthp thp 0 {vcm+vt/2}
vthn thn 0 {vcm-vt/2}

* BIAS
xbias vdd_aux 0 vdd_aux ib_inc ib_dec ib_cmfb ib_dac vdd_inc vdd_dec bias
rcmfb ib_cmfb 0 100k
rdac ib_dac 0 100k
* The comparator under test is fed through its header, with its current read in series.
vdut vdd_dut vdd_inc 0

* INPUT NETWORK
* Each source carries half of the differential signal: a step to 33 mV beyond the threshold, then
* ramps at 6.9, 3.1 and 14 mV/ns at the node, each followed by a 10 ns return. The step comes first,
* while the node still sits exactly at zero. The node slopes and the step are measured, not taken
* from here.
vsp srcp 0 pwl(0 {vcm} {t0} {vcm} {t0+edge} {vcm+step/2} {t0+10n} {vcm+step/2} {t0+20n} {vcm}
+ {t1} {vcm} {t1+top/slope_fast} {vcm+top/2} {t1+top/slope_fast+10n} {vcm}
+ {t2} {vcm} {t2+top/slope_slow} {vcm+top/2} {t2+top/slope_slow+10n} {vcm}
+ {t3} {vcm} {t3+top/slope_fastest} {vcm+top/2} {t3+top/slope_fastest+10n} {vcm})
vsn srcn 0 pwl(0 {vcm} {t0} {vcm} {t0+edge} {vcm-step/2} {t0+10n} {vcm-step/2} {t0+20n} {vcm}
+ {t1} {vcm} {t1+top/slope_fast} {vcm-top/2} {t1+top/slope_fast+10n} {vcm}
+ {t2} {vcm} {t2+top/slope_slow} {vcm-top/2} {t2+top/slope_slow+10n} {vcm}
+ {t3} {vcm} {t3+top/slope_fastest} {vcm-top/2} {t3+top/slope_fastest+10n} {vcm})
rsp srcp cp 1k
rsn srcn cn 1k
xccp errp cp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.50 pF with the model's 0.15 um edge growth
xccn errn cn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cwp errp 0 60f $ wire load estimate
cwn errn 0 60f $ wire load estimate

* COMMON MODE HOLD
* The hold on the p side can be offset for the DC sweep, and the n side mirrors it.
vcmh cm 0 {vcm}
vsplit holdp cm 0
esplit holdn cm holdp cm -1
xrhp errp holdp 0 sky130_fd_pr__res_high_po w=0.35 l=320 $ about 320 kOhm
xrhn errn holdn 0 sky130_fd_pr__res_high_po w=0.35 l=320

* COMPARATORS
xinc vdd_dut 0 errp errn thp thn ib_inc out comparator
xdec vdd_dec 0 errn errp thp thn ib_dec out_dec comparator

* LATCH INPUT LOADS
xlin latch_in out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlip latch_in out vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwo out 0 5f $ wire load estimate
xldn latch_dec out_dec 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldp latch_dec out_dec vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwd out_dec 0 5f $ wire load estimate

.control
set num_threads=1
save errp errn thp thn out half vdut#branch

* STATIC TRIP POINT
* A coarse sweep finds the trip, a fine sweep around it resolves it. The hold
* sources are DC here, so the node follows them exactly.
let ecoarse = -1
let etrip = -1
dc vsplit 0 0.02 0.2m
let e = v(errp) - v(errn)
meas dc ecoarse find e when v(out)=v(half) rise=1
if ecoarse < 0
  echo "error: no coarse trip"
  quit 1
end
let lo = ecoarse/2 - 0.3m
let hi = ecoarse/2 + 0.3m
dc vsplit $&lo $&hi 4u
let e = v(errp) - v(errn)
meas dc etrip find e when v(out)=v(half) rise=1
if etrip < 0
  echo "error: no fine trip"
  quit 1
end
let applied = v(thp)[0] - v(thn)[0]
let threshold = (etrip - applied)*1000
echo "threshold_mv = $&threshold"

* COUPLING GAIN OF THIS NETWORK
* The node's capacitance moves with the corner, so a first transient measures the 6.9 mV/ns ramp with
* the estimate above and the sources are rescaled, so that every ramp and the step land on target.
let tg14 = -1
let tg22 = -1
tran 10p 60n
let e = v(errp) - v(errn)
meas tran tg14 when e=0.014 rise=1 from=35n
meas tran tg22 when e=0.022 rise=1 from=35n
if (tg14 < 0) | (tg22 < tg14)
  echo "error: no node ramp for the gain estimate"
  quit 1
end
let gain_measured = gain_estimate * 8e-3 / (tg22 - tg14) / 6.9e6
echo "node gain estimate: $&gain_measured"
alterparam gain = $&gain_measured
reset

* RAMPS AND STEP
* Every measure starts at -1, because a measure that fails keeps its old value.
tran 10p 170n
let e = v(errp) - v(errn)
let tf14 = -1
let tf22 = -1
let tfx = -1
let tfo = -1
let ts14 = -1
let ts22 = -1
let tsx = -1
let tso = -1
let tq14 = -1
let tq22 = -1
let tqx = -1
let tqo = -1
let tpx = -1
let tpo = -1
let eplateau = -1
let isup = 1
meas tran tpx when e=$&vt rise=1 from=5n
meas tran tpo when v(out)=v(half) rise=1 from=5n
meas tran eplateau avg e from=11n to=13n
meas tran tf14 when e=0.014 rise=1 from=35n
meas tran tf22 when e=0.022 rise=1 from=35n
meas tran tfx when e=$&vt rise=1 from=35n
meas tran tfo when v(out)=v(half) rise=1 from=35n
meas tran ts14 when e=0.014 rise=1 from=85n
meas tran ts22 when e=0.022 rise=1 from=85n
meas tran tsx when e=$&vt rise=1 from=85n
meas tran tso when v(out)=v(half) rise=1 from=85n
meas tran tq14 when e=0.014 rise=1 from=135n
meas tran tq22 when e=0.022 rise=1 from=135n
meas tran tqx when e=$&vt rise=1 from=135n
meas tran tqo when v(out)=v(half) rise=1 from=135n
meas tran isup avg vdut#branch from=2n to=170n

let times = vector(15)
let times[0] = tf14
let times[1] = tf22
let times[2] = tfx
let times[3] = tfo
let times[4] = ts14
let times[5] = ts22
let times[6] = tsx
let times[7] = tso
let times[8] = tq14
let times[9] = tq22
let times[10] = tqx
let times[11] = tqo
let times[12] = tpx
let times[13] = tpo
let times[14] = eplateau
if vecmin(times) < 0
  echo "error: a transient measure is missing"
  quit 1
end
if isup > 0
  echo "error: no supply current"
  quit 1
end

* NODE SLOPES AND STEP
* Each slope must be within 5 percent of its target, and the step within 2 mV of 33 mV beyond Vt.
let fast_slope = 8e-3/(tf22-tf14)/1e6
let slow_slope = 8e-3/(ts22-ts14)/1e6
let fastest_slope = 8e-3/(tq22-tq14)/1e6
let step_overdrive = (eplateau - vt)*1000
echo "node slopes in mV/ns, 6.9, 3.1 and 14: $&fast_slope $&slow_slope $&fastest_slope"
echo "step overdrive in mV: $&step_overdrive"
if abs(fast_slope - 6.9) > 0.35
  echo "error: 6.9 mV/ns node slope out of range"
  quit 1
end
if abs(slow_slope - 3.1) > 0.16
  echo "error: 3.1 mV/ns node slope out of range"
  quit 1
end
if abs(fastest_slope - 14) > 0.7
  echo "error: 14 mV/ns node slope out of range"
  quit 1
end
if abs(step_overdrive - 33) > 2
  echo "error: step overdrive out of range"
  quit 1
end

let delay = (tfo - tfx)*1e9
let slow_delay = (tso - tsx)*1e9
let fast_delay = (tqo - tqx)*1e9
let step_delay = (tpo - tpx)*1e9
let current = -isup*1e6
echo "delay_ns = $&delay"
echo "slow_delay_ns = $&slow_delay"
echo "fast_delay_ns = $&fast_delay"
echo "step_delay_ns = $&step_delay"
echo "current_ua = $&current"
rusage all
.endc
.end
