comparator bench: inc comparator on the real error node, dec comparator as a load

.include benches/thresholds.inc
.param vcm={cm}
.param gain=0.8 $ coupling gain estimate, scales the source slopes
.param slope_fast={6.9e6/gain} slope_slow={3.1e6/gain}
.param t1=10n t2=60n top=0.08
.csparam vt = {vt}

* SUPPLIES
vdut vdd_dut 0 {vdd}
vaux vdd_aux 0 {vdd}
vhalf half 0 {vdd/2}
vthp thp 0 {vcm+vt/2}
vthn thn 0 {vcm-vt/2}

* BIAS
xbias vdd_aux 0 vdd_aux ib_inc ib_dec ib_cmfb ib_dac bias
rcmfb ib_cmfb 0 100k
rdac ib_dac 0 100k

* INPUT NETWORK
* Each source carries half of the differential ramp: up at the fast slope, back,
* then up at the slow slope. The node slope is measured, not taken from here.
vsp srcp 0 pwl(0 {vcm} {t1} {vcm} {t1+top/slope_fast} {vcm+top/2} {t1+top/slope_fast+10n} {vcm}
+ {t2} {vcm} {t2+top/slope_slow} {vcm+top/2} {t2+top/slope_slow+10n} {vcm})
vsn srcn 0 pwl(0 {vcm} {t1} {vcm} {t1+top/slope_fast} {vcm-top/2} {t1+top/slope_fast+10n} {vcm}
+ {t2} {vcm} {t2+top/slope_slow} {vcm-top/2} {t2+top/slope_slow+10n} {vcm})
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
xdec vdd_aux 0 errn errp thp thn ib_dec out_dec comparator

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
dc vsplit 0 0.02 0.2m
let e = v(errp) - v(errn)
meas dc ecoarse find e when v(out)=v(half) rise=1
let lo = ecoarse/2 - 0.3m
let hi = ecoarse/2 + 0.3m
dc vsplit $&lo $&hi 4u
let e = v(errp) - v(errn)
meas dc etrip find e when v(out)=v(half) rise=1
let applied = v(thp)[0] - v(thn)[0]
let threshold = (etrip - applied)*1000
echo "threshold_mv = $&threshold"

* RAMPS
tran 10p 100n
let e = v(errp) - v(errn)
meas tran tf14 when e=0.014 rise=1 from=5n
meas tran tf22 when e=0.022 rise=1 from=5n
meas tran tfx when e=$&vt rise=1 from=5n
meas tran tfo when v(out)=v(half) rise=1 from=5n
meas tran ts14 when e=0.014 rise=1 from=55n
meas tran ts22 when e=0.022 rise=1 from=55n
meas tran tsx when e=$&vt rise=1 from=55n
meas tran tso when v(out)=v(half) rise=1 from=55n
meas tran isup avg vdut#branch from=2n to=100n

let fast_slope = 8e-3/(tf22-tf14)/1e6
let slow_slope = 8e-3/(ts22-ts14)/1e6
echo "node slopes in mV/ns, fast and slow: $&fast_slope $&slow_slope"
if abs(fast_slope - 6.9) > 0.35
  echo "error: fast node slope out of range"
  quit 1
end
if abs(slow_slope - 3.1) > 0.16
  echo "error: slow node slope out of range"
  quit 1
end

let delay = (tfo - tfx)*1e9
let slow_delay = (tso - tsx)*1e9
let current = -isup*1e6
echo "delay_ns = $&delay"
echo "slow_delay_ns = $&slow_delay"
echo "current_ua = $&current"
rusage all
.endc
.end
