slope: DAC slopes, coupling gain and reversal step through the 1 kOhm sources, steering forced

.include benches/thresholds.inc
.include benches/gain_probe.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
vthp vthp 0 {cm + vt / 2}
vthn vthn 0 {cm - vt / 2}
xprobe vdd en vthp vthn gain_probe

.control
set num_threads=1
save v(xprobe.errp) v(xprobe.errn) v(xprobe.vinp) v(xprobe.vinn) v(xprobe.sp) v(xprobe.sn)
tran 10p 100n 0 20p
let error = v(xprobe.errp) - v(xprobe.errn)
let drop = v(xprobe.sp) - v(xprobe.vinp) - v(xprobe.sn) + v(xprobe.vinn)

meas tran down_a find error at=52n
meas tran down_b find error at=68n
source $ROOT/benches/gain_probe.ngs
let slope_up = (up_b - up_a) / 16 / gain * 1e3
let slope_down = (down_a - down_b) / 16 / gain * 1e3
let slope_min = min(slope_up, slope_down)

* The pin difference steps at the reversal at 50 ns; 2 ns either side keeps its settling out.
meas tran drop_a find drop at=48n
meas tran drop_b find drop at=53n
let delta = abs(drop_b - drop_a) * 1e3

echo "gain = $&gain"
echo "slope_up_mv_ns = $&slope_up"
echo "slope_down_mv_ns = $&slope_down"
echo "slope_min_mv_ns = $&slope_min"
echo "delta_mv = $&delta"
rusage all
.endc

.end
