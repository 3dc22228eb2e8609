* Coupling-gain probe: the error node with all its loads, steering forced by the bench. The DAC ramps
* the node up, down, then up again against a -5 mV/ns input ramp; the change in the node's slope
* over the input's slope is the coupling gain g.
.subckt gain_probe vdd en vthp vthn

* IF SOURCE, STILL THEN A -100 MV DIFFERENTIAL RAMP FROM 70 TO 90 NS
vsp sp 0 pwl(0 0.9 70n 0.9 90n 0.85)
vsn sn 0 pwl(0 0.9 70n 0.9 90n 0.95)
rsp sp vinp 1k
rsn sn vinn 1k

* STEERING: BALANCED, DOWN, UP, DOWN, UP, BALANCED
vset set 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd})
vrst rst 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd})

* ERROR NODE WITH ITS LOADS
xbias vdd 0 en ib_inc ib_dec ib_cmfb ib_dac vdd_inc vdd_dec bias
xfrontend vdd 0 vinp vinn vthp vthn 0 errp errn pg ib_cmfb frontend
xinc vdd_inc 0 errp errn vthp vthn ib_inc incout comparator
xdec vdd_dec 0 errn errp vthp vthn ib_dec decout comparator
xcommutator vdd 0 set rst errp errn pg ib_dac q qb commutator
cerrp errp 0 60f
cerrn errn 0 60f
cpg pg 0 10f
cincout incout 0 5f
cdecout decout 0 5f
.ends
