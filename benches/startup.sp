startup: DAC bias current and events after a supply ramp, en with the supply or later

.include benches/thresholds.inc
.include cells/bustle_delta.spice
.param tramp = 0.1u
.param ten = 0
.param tready = {ten > 0 ? tramp + ten : tramp * 1.62 / vdd}
.param tstop = {tready + 2.5u}
.param tend = {tstop + tail}
* Supply current with en low is read over the second half of the wait, once the supply is up.
.param toff_start = {ten > 0 ? tramp + ten / 2 : 0}
.param toff_stop = {ten > 0 ? tramp + ten - 20n : 0}
.csparam vdd = {vdd}
.csparam toff_start = {toff_start}
.csparam toff_stop = {toff_stop}
.csparam tready = {tready}
.csparam tstop = {tstop}

* SUPPLY RAMP AND ENABLE
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ven en 0 pwl(0 0 {tramp} {ten > 0 ? 0 : vdd} {tramp + ten} {ten > 0 ? 0 : vdd} {tramp + ten + 1n} {vdd})
vshort short 0 0
vthp vthp 0 {cm + vt / 2}
vthn vthn 0 {cm - vt / 2}

* IF HELD AT COMMON MODE
vsp sp 0 {cm}
vsn sn 0 {cm}
rsp sp vinp 1k
rsn sn vinn 1k

* CONVERTER
xdut vdd 0 vinp vinn vthp vthn en short inc dec bustle_delta
cinc inc 0 50f
cdec dec 0 50f

* STARTED REFERENCE
* A second bias block on a steady supply feeds an equal commutator held balanced. Its operating
* point gives the full DAC current that the converter's own bias must reach.
vddr vddr 0 {vdd}
vcmr cmr 0 {cm}
xrbias vddr 0 vddr rib_inc rib_dec rib_cmfb rib_dac rvdd_inc rvdd_dec bias
xrcommutator vddr 0 vddr vddr cmr cmr vddr rib_dac rq rqb commutator
rrinc rib_inc 0 100k
rrdec rib_dec 0 100k
rrcmfb rib_cmfb 0 100k

.tran 0.1n {tend} 0 0.2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* DAC share at the bias outputs, read there because the commutator's devices are renumbered once drawn
op
let full = @m.xrbias.xmodacp.msky130_fd_pr__pfet_01v8[id] + @m.xrbias.xmodacc.msky130_fd_pr__pfet_01v8[id]
set full_current = "$&full"
let full_ua = abs(full) * 1e6
echo "full_ua = $&full_ua"

save v(inc) v(dec) i(vdd) @m.xdut.xbias.xmodacp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmodacc.msky130_fd_pr__pfet_01v8[id]
run
let dac = @m.xdut.xbias.xmodacp.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmodacc.msky130_fd_pr__pfet_01v8[id]
let ratio = dac / $full_current
meas tran settled when ratio=0.95 cross=last
meas tran high_side max ratio from=$&tready
let settle = max(settled - tready, 0) * 1e6
if high_side > 1.05
  meas tran settled_high when ratio=1.05 cross=last
  let settle = max(max(settled, settled_high) - tready, 0) * 1e6
end
echo "settle_us = $&settle"

let logic = 0 * time + vdd
let stop = 0 * time + tstop
let supply = i(vdd)
let off_start = 0 * time + toff_start
let off_stop = 0 * time + toff_stop
wrdata startup.txt v(inc) v(dec) logic stop supply off_start off_stop
rusage all
.endc

.end
