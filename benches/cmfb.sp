cmfb: common-mode loop gain of the error node, broken at pg

.include benches/thresholds.inc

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

* ERROR NODE, STEERING HELD BALANCED
xbias vdd 0 en ib_inc ib_dec ib_cmfb ib_dac vdd_inc vdd_dec bias
xfrontend vdd 0 vinp vinn vthp vthn short errp errn pg ib_cmfb frontend
xinc vdd_inc 0 errp errn vthp vthn ib_inc incout comparator
xdec vdd_dec 0 errn errp vthp vthn ib_dec decout comparator
xcommutator vdd 0 vdd vdd errp errn pgr ib_dac q qb commutator
cerrp errp 0 60f
cerrn errn 0 60f
cpg pgr 0 10f
cincout incout 0 5f
cdecout decout 0 5f

* LOOP BREAK FOR VOLTAGE AND CURRENT INJECTION
vbreak pgr pg dc 0 ac 0
ibreak 0 pg dc 0 ac 0

.control
set num_threads=1
op
let node_cm = (v(errp) + v(errn)) / 2
echo "node_cm_v = $&node_cm"

alter @vbreak[acmag] = 1
alter @ibreak[acmag] = 0
ac dec 40 1k 1g
let voltage_ratio = -v(pg) / v(pgr)

alter @vbreak[acmag] = 0
alter @ibreak[acmag] = 1
ac dec 40 1k 1g
let load_current = -i(vbreak)
let current_ratio = (1 - load_current) / load_current

* Middlebrook's combination of the two injections
let loop = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let gain = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf when gain=1 fall=1
meas ac phase_ugf find phase when gain=1 fall=1
let margin = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "phase_margin_deg = $&margin"
echo "ugf_mhz = $&ugf_mhz"
rusage all
.endc

.end
