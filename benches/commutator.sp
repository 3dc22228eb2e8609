commutator: latch input at half supply to steering current crossover, both directions

.include benches/thresholds.inc
.include cells/bias.spice
.include cells/frontend.spice
.param tedge = 0.3n
.csparam half = {vdd / 2}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
ven en 0 {vdd}
vshort short 0 0
vthp vthp 0 {cm + vt / 2}
vthn vthn 0 {cm - vt / 2}
xbias vdd 0 en ib_inc ib_dec ib_cmfb ib_dac vdd_inc vdd_dec bias
rinc ib_inc 0 100k
rdec ib_dec 0 100k

* ERROR NODE
* The IF pins sit at common mode behind their 1 kOhm sources, and the frontend sets pg.
vsp sp 0 {cm}
vsn sn 0 {cm}
rsp sp vinp 1k
rsn sn vinn 1k
xfrontend vdd 0 vinp vinn vthp vthn short errp errn pg ib_cmfb frontend
cerrp errp 0 100f $ wire and the two comparator inputs
cerrn errn 0 100f $ wire and the two comparator inputs
cpg pg 0 10f

* COMPARATOR OUTPUT STAGES
* Both outputs are held high for the operating point, so the latch starts balanced with the node at
* common mode. set is then released, rst follows, and each later pulse reverses the DAC. The
* first reversal comes 5 ns after the release and the others 10 ns apart, so the node swings
* about 45 mV either side of zero.
vsetin setin 0 pwl(0 0 5n 0 {5n + tedge} {vdd} 10n {vdd} {10n + tedge} 0 13n 0 {13n + tedge} {vdd}
+ 30n {vdd} {30n + tedge} 0 33n 0 {33n + tedge} {vdd})
vrstin rstin 0 pwl(0 0 6n 0 {6n + tedge} {vdd} 20n {vdd} {20n + tedge} 0 23n 0 {23n + tedge} {vdd}
+ 40n {vdd} {40n + tedge} 0 43n 0 {43n + tedge} {vdd})
xset_n set setin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_p set setin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_n rst rstin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_p rst rstin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cset set 0 5f
crst rst 0 5f

* COMMUTATOR
* The series sources read the pin currents, whose difference also carries the kick of the gate edges.
vpinp errp pinp 0
vpinn errn pinn 0
xdut vdd 0 set rst pinp pinn pg ib_dac q qb commutator

* PULSE GENERATOR INPUT
xq_n q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_p q_load q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1
save v(set) v(rst) v(xdut.gate_p) v(xdut.gate_n) vpinp#branch vpinn#branch
tran 5p 46n 0 10p

* The switches share their source and sit on nodes within 50 mV of each other, so their currents
* are equal where the gate difference crosses zero.
let steer = v(xdut.gate_p) - v(xdut.gate_n)
let pins = vpinp#branch - vpinn#branch

* EDGES
* A failed meas leaves its vector as it was, so each one starts negative and is checked.
let set_a = -1
let set_b = -1
let rst_a = -1
let rst_b = -1
let gate_set_a = -1
let gate_set_b = -1
let gate_rst_a = -1
let gate_rst_b = -1
let pin_set_a = -1
let pin_set_b = -1
let pin_rst_a = -1
let pin_rst_b = -1
meas tran set_a when v(set)=$&half rise=1 from=9n
meas tran set_b when v(set)=$&half rise=1 from=29n
meas tran rst_a when v(rst)=$&half rise=1 from=19n
meas tran rst_b when v(rst)=$&half rise=1 from=39n
meas tran gate_set_a when steer=0 rise=1 from=9n
meas tran gate_set_b when steer=0 rise=1 from=29n
meas tran gate_rst_a when steer=0 fall=1 from=19n
meas tran gate_rst_b when steer=0 fall=1 from=39n
meas tran pin_set_a when pins=0 rise=1 from=9n
meas tran pin_set_b when pins=0 rise=1 from=29n
meas tran pin_rst_a when pins=0 fall=1 from=19n
meas tran pin_rst_b when pins=0 fall=1 from=39n
let edges = vector(12)
let edges[0] = set_a
let edges[1] = set_b
let edges[2] = rst_a
let edges[3] = rst_b
let edges[4] = gate_set_a
let edges[5] = gate_set_b
let edges[6] = gate_rst_a
let edges[7] = gate_rst_b
let edges[8] = pin_set_a
let edges[9] = pin_set_b
let edges[10] = pin_rst_a
let edges[11] = pin_rst_b
if vecmin(edges) < 0
  echo "error: a latch input edge or a crossover is missing"
  quit 1
end

* DELAYS
let delays = vector(8)
let delays[0] = gate_set_a - set_a
let delays[1] = gate_set_b - set_b
let delays[2] = gate_rst_a - rst_a
let delays[3] = gate_rst_b - rst_b
let delays[4] = pin_set_a - set_a
let delays[5] = pin_set_b - set_b
let delays[6] = pin_rst_a - rst_a
let delays[7] = pin_rst_b - rst_b
if vecmin(delays) <= 0 | vecmax(delays) > 5e-9
  echo "error: a crossover does not follow its latch input"
  quit 1
end
let set_ns = max(delays[0], delays[1]) * 1e9
let rst_ns = max(delays[2], delays[3]) * 1e9
let latch = max(set_ns, rst_ns)
let pin_ns = max(max(delays[4], delays[5]), max(delays[6], delays[7])) * 1e9
echo "set_ns = $&set_ns"
echo "rst_ns = $&rst_ns"
echo "latch_ns = $&latch"
echo "pin_ns = $&pin_ns"
rusage all
.endc

.end
