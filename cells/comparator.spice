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
* The threshold pair is two series strings of the signal unit in parallel, so its
* gm tracks the signal pair at the same current.
xmsp pos inp tails vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 20 fF per input
xmsn neg inn tails vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 20 fF per input
xmtn1a pos thn thn1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ signal unit in a 2x2 array, four times its area at the same W/L
xmtn1b thn1 thn tailt vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ signal unit in a 2x2 array, four times its area at the same W/L
xmtn2a pos thn thn2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ signal unit in a 2x2 array, four times its area at the same W/L
xmtn2b thn2 thn tailt vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ signal unit in a 2x2 array, four times its area at the same W/L
xmtp1a neg thp thp1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ signal unit in a 2x2 array, four times its area at the same W/L
xmtp1b thp1 thp tailt vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ signal unit in a 2x2 array, four times its area at the same W/L
xmtp2a neg thp thp2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ signal unit in a 2x2 array, four times its area at the same W/L
xmtp2b thp2 thp tailt vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ signal unit in a 2x2 array, four times its area at the same W/L
xrtop vdd top vss sky130_fd_pr__res_high_po w=0.69 l=45.8 $ drops the common mode into the second stage range
xrpos top pos vss sky130_fd_pr__res_high_po w=0.69 l=40 $ about 19 kOhm, gain against bandwidth
xrneg top neg vss sky130_fd_pr__res_high_po w=0.69 l=40 $ about 19 kOhm, gain against bandwidth
cpos pos vss 3f $ wire load estimate
cneg neg vss 3f $ wire load estimate

* SECOND STAGE
xmap diode pos tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset divided by the preamplifier gain
xman sense neg tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset divided by the preamplifier gain
xmmd diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, wide for headroom at 1.62 V
xmmo sense diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xrbridge sense diode vss sky130_fd_pr__res_high_po w=0.35 l=90 $ carries no current at balance, limits the idle swing of sense
csense sense vss 2f $ wire load estimate

* GAIN STAGE
* Each pull-up copy carries half the second stage tail at balance and is matched
* by one sink unit, so the stage switches where sense equals diode at every corner.
xmgain1 rise sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the mirror unit
xmgain2 rise sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the mirror unit
xmsink1 rise ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, one per pull-up copy
xmsink2 rise ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, one per pull-up copy
crise rise vss 2f $ wire load estimate

* OUTPUT
xmfn fall rise vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips low, rise idles near ground
xmfp fall rise vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trips low, rise idles near ground
xmon out fall vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch input and wire
xmop out fall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch input and wire
cfall fall vss 2f $ wire load estimate
cout out vss 3f $ wire load estimate
.ends
