.subckt comparator vdd vss inp inn thp thn ib out

* BIAS
xmbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, long L for the mirror ratios
xmtails1 tails ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
xmtails2 tails ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
xmtailt1 tailt ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
xmtailt2 tailt ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
xmtail21 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
xmtail22 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit

* PREAMPLIFIER
* The threshold array on each side is a series string of two signal units in parallel with one
* device of twice the signal length. Strings alone balance 0.6 to 1.0 mV low over the corners and
* long devices alone 0.2 to 0.8 mV high, so the mix matches the signal pair's transconductance.
xmsp dp inp tails vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um2 for offset
xmsn dn inn tails vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um2 for offset
xmtn1a dp thn thn1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ signal unit
xmtn1b thn1 thn tailt vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ signal unit
xmtn2 dp thn tailt vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long device of the mix
xmtp1a dn thp thp1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ signal unit
xmtp1b thp1 thp tailt vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ signal unit
xmtp2 dn thp tailt vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long device of the mix
xmcp pos top dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode hides about 70 fF of pair drains from the load
xmcn neg top dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode hides about 70 fF of pair drains from the load
xrtop vdd top vss sky130_fd_pr__res_high_po w=0.69 l=31 $ drops the common mode into the second stage range, biases the cascodes
xrpos top pos vss sky130_fd_pr__res_high_po w=0.35 l=30 $ about 28 kOhm, gain near 3.4
xrneg top neg vss sky130_fd_pr__res_high_po w=0.35 l=30 $ about 28 kOhm, gain near 3.4

* SECOND STAGE
* Both drains carry matched PMOS sources and shunt-feedback loads, so they sit at the same level
* and the stage balances where the preamplifier does, at every corner.
xmap left pos tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, offset divided by the preamplifier gain
xman sense neg tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, offset divided by the preamplifier gain
xmpref pgate ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
xmpdio pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
xmsl left pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit, half the tail
xmsr sense pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit, half the tail

* SHUNT-FEEDBACK STAGES
* The feedback resistor is twice the load, so a node error of either sign keeps rise on its own
* side of the copy stage's threshold instead of reversing it.
* Every 95 um of resistor is three series segments of 31.02 um, as drawn. Each joint adds two
* heads, so the segment is shorter than a third of 95 um, and a chain of three keeps the value
* of one 95 um device at tt.
xmt rise sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 9 uA at its balance
xrtl1 vdd rtl1 vss sky130_fd_pr__res_high_po w=0.35 l=31.02 $ about 86 kOhm
xrtl2 rtl1 rtl2 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtl3 rtl2 rise vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtf1 rise rtf1 vss sky130_fd_pr__res_high_po w=0.35 l=31.02 $ twice the load
xrtf2 rtf1 rtf2 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtf3 rtf2 rtf3 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtf4 rtf3 rtf4 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtf5 rtf4 rtf5 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtf6 rtf5 sense vss sky130_fd_pr__res_high_po w=0.35 l=31.02
* The left stage only holds the other drain at the same level, so it is a half-current replica.
xmtd riseleft left vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the W/L of xmt
xrtdl1 vdd rtdl1 vss sky130_fd_pr__res_high_po w=0.35 l=31.02 $ twice xrtl
xrtdl2 rtdl1 rtdl2 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtdl3 rtdl2 rtdl3 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtdl4 rtdl3 rtdl4 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtdl5 rtdl4 rtdl5 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtdl6 rtdl5 riseleft vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtdf1 riseleft rtdf1 vss sky130_fd_pr__res_high_po w=0.35 l=31.02 $ twice xrtf
xrtdf2 rtdf1 rtdf2 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtdf3 rtdf2 rtdf3 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtdf4 rtdf3 rtdf4 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtdf5 rtdf4 rtdf5 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtdf6 rtdf5 rtdf6 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtdf7 rtdf6 rtdf7 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtdf8 rtdf7 rtdf8 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtdf9 rtdf8 rtdf9 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtdf10 rtdf9 rtdf10 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtdf11 rtdf10 rtdf11 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrtdf12 rtdf11 left vss sky130_fd_pr__res_high_po w=0.35 l=31.02

* COPY STAGE
xmc fall rise vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xmt, trips at the balance level of rise
xrcl1 vdd rcl1 vss sky130_fd_pr__res_high_po w=0.35 l=31.02 $ copy of xrtl
xrcl2 rcl1 rcl2 vss sky130_fd_pr__res_high_po w=0.35 l=31.02
xrcl3 rcl2 fall vss sky130_fd_pr__res_high_po w=0.35 l=31.02

* OUTPUT
xmon out fall vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch input and wire
xmop out fall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch input and wire
.ends
