gain probe: coupling gain of the fully loaded error node, steering forced, run ahead of a loop deck

.include benches/thresholds.inc
.include benches/gain_probe.inc

vdd vdd 0 {vdd}
vthp vthp 0 {cm + vt / 2}
vthn vthn 0 {cm - vt / 2}
xprobe vdd vdd vthp vthn gain_probe

.tran 0.1n 100n 0 0.2n

.control
set num_threads=1
save v(xprobe.errp) v(xprobe.errn) v(xprobe.vinp) v(xprobe.vinn)
run
source $ROOT/benches/gain_probe.ngs
print gain
rusage all
.endc

.end
