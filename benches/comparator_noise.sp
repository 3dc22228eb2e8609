comparator noise: input-referred noise of both comparators at their trip points

.include benches/thresholds.inc
* noise_band comes from the model bench: the comparator integrates its input over about one delay,
* so noise above 1 / (2 delay) averages out.
.param fstart = 10k
.csparam fstart = {fstart}
.csparam vt = {vt}
.csparam fstop = {noise_band}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vhalf half 0 {vdd / 2}
vthp thp 0 {cm + vt / 2}
vthn thn 0 {cm - vt / 2}

* BIAS
xbias vdd 0 vdd ib_inc ib_dec ib_cmfb ib_dac vdd_inc vdd_dec bias
rcmfb ib_cmfb 0 100k
rdac ib_dac 0 100k

* ERROR NODE
* A noiseless drive, so that only the comparators and their bias are counted. vsplit is half of
* the node difference, and the controlled source mirrors it onto errn.
vcm cm 0 {cm}
vsplit errp cm dc 0 ac 1
esplit errn cm errp cm -1

* COMPARATORS
xinc vdd_inc 0 errp errn thp thn ib_inc set comparator
xdec vdd_dec 0 errn errp thp thn ib_dec rst comparator

* LATCH INPUT LOADS
xlsn setb set 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlsp setb set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlrn rstb rst 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlrp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cset set 0 5f $ wire load estimate
crst rst 0 5f $ wire load estimate

.control
set num_threads=1
save set rst half onoise_spectrum inoise_spectrum onoise_total inoise_total

* TRIP POINTS
* Bisection with single operating points. A DC sweep would restart its solution with gmin stepping
* at every point under HSPICE compatibility, which costs about 0.15 s a point. Each trip is then
* checked to sit within the output's linear range.
set near = 0
set far = 0.03
repeat 26
  let middle = ($near + $far) / 2
  set middle = "$&middle"
  alter vsplit dc = $middle
  op
  if v(set) > v(half)
    set far = $middle
  else
    set near = $middle
  end
end
set trip_inc = $middle
alter vsplit dc = $trip_inc
op
if abs(v(set) - v(half)) > v(half) / 2
  echo "error: no inc trip between 0 and 60 mV"
  quit 1
end

set near = 0
set far = -0.03
repeat 26
  let middle = ($near + $far) / 2
  set middle = "$&middle"
  alter vsplit dc = $middle
  op
  if v(rst) > v(half)
    set far = $middle
  else
    set near = $middle
  end
end
set trip_dec = $middle
alter vsplit dc = $trip_dec
op
if abs(v(rst) - v(half)) > v(half) / 2
  echo "error: no dec trip between 0 and -60 mV"
  quit 1
end

* NOISE AT EACH TRIP POINT
* The input-referred density integrated up to noise_band. vsplit is half the node difference, hence
* the factor of 2. Results are kept in shell variables, because each analysis makes a new plot.
alter vsplit dc = $trip_inc
noise v(set) vsplit dec 20 $&fstart $&fstop
let total = 2 * inoise_total * 1e6
set noise_inc = "$&total"
alter vsplit dc = $trip_dec
noise v(rst) vsplit dec 20 $&fstart $&fstop
let total = 2 * inoise_total * 1e6
set noise_dec = "$&total"

let vt_mv = vt * 1e3
let inc_trip = 2 * $trip_inc * 1e3
let dec_trip = 2 * $trip_dec * 1e3
echo "vt_mv = $&vt_mv"
echo "trip_inc_mv = $&inc_trip"
echo "trip_dec_mv = $&dec_trip"
echo "noise_inc_uv = $noise_inc"
echo "noise_dec_uv = $noise_dec"
rusage all
.endc

.end
