.subckt bustle_delta vdd vss vinp vinn vthp vthn en short inc dec

* BIAS
xbias vdd vss en ib_inc ib_dec ib_cmfb ib_dac vdd_inc vdd_dec bias

* ERROR NODE
xfrontend vdd vss vinp vinn vthp vthn short errp errn pg ib_cmfb frontend
cerrp errp vss 60f  $ wire load estimate
cerrn errn vss 60f  $ wire load estimate
cpg pg vss 10f      $ wire load estimate

* COMPARATORS
xinc vdd_inc vss errp errn vthp vthn ib_inc set comparator
xdec vdd_dec vss errn errp vthp vthn ib_dec rst comparator
cset set vss 5f  $ wire load estimate
crst rst vss 5f  $ wire load estimate

* COMMUTATION AND EVENTS
xcommutator vdd vss set rst errp errn pg ib_dac q qb commutator
xpulsegen vdd vss en q inc dec pulsegen
cq q vss 5f    $ wire load estimate
cqb qb vss 5f  $ wire load estimate

.ends
