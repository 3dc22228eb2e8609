.subckt frontend vdd vss vinp vinn vthp vthn short errp errn pg ib

* COUPLING CAPACITORS
xccp errp vinp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF, bottom plate on the driven input
xccn errn vinn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF, bottom plate on the driven input

* TEST-MODE SHORT
xmshinvp shortb short vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic inverter
xmshinvn shortb short vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic inverter
xmshn vinp short vinn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; below 200 Ohm at ff with xmshp
xmshp vinp shortb vinn vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; carries the upper common mode

* COMMON-MODE SENSE AND REFERENCE
xrsensep errp sense vss sky130_fd_pr__res_high_po w=0.35 l=560 ; 0.56 MOhm keeps the differential leak below 1 percent
xrsensen errn sense vss sky130_fd_pr__res_high_po w=0.35 l=560 ; matches xrsensep
xrrefp vthp ref vss sky130_fd_pr__res_high_po w=0.35 l=560 ; matches the sense side
xrrefn vthn ref vss sky130_fd_pr__res_high_po w=0.35 l=560 ; matches the sense side

* CMFB AMPLIFIER
xmbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; long L, tail and sinks track it
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1 uA, low transconductance keeps Cz small
xminp drop sense tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate load on the sense node
xminn dummy ref tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xminp
xmdrop drop drop vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdummy dummy dummy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; balances the drain voltages
xmfold drive drop vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 with xmdrop
xmsink drive ib vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=4 ad=1.13 as=1.13 pd=8.38 ps=8.38 ; 2.5 percent under half the tail to center the node common mode over corners

* SLEW BOOST
* Two copies of the reference-side current are compared with 0.4 uA and with 1.5 uA. The difference
* flows only for common-mode errors beyond about 50 mV, so the small-signal loop is untouched.
* It enters the middle of the zero resistor. Injected at drive it left the capacitor short of its
* final voltage when the node arrived, and injected at the capacitor it overshot, both times ringing.
xmliftcopy lift dummy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two copies of xmdummy
xmliftsink lift ib vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.93 as=0.93 pd=6.98 ps=6.98 ; 0.4 uA
xmliftdiode lift lift vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; conducts only while the node is high
xmliftout tap lift vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 times the deficit, 0.3 um L against leakage at ff
xmlowercopy lower dummy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two copies of xmdummy
xmlowersink lower ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1.5 uA
xmlowerdiode lower lower vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; conducts only while the node is low
xmlowerout tap lower vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weaker, the DAC sources raise the node fast

* LOOP COMPENSATION
* The integrator and its zero sit on drive, ahead of the follower, because pg carries the large DAC gate.
xrzeroa drive tap vss sky130_fd_pr__res_high_po w=0.35 l=32.5 ; 60 kOhm in two halves sets the crossover near 3 MHz
xrzerob tap zero vss sky130_fd_pr__res_high_po w=0.35 l=32.5 ; second half
xczero vss zero vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; roughly 6 pF, inverted because drive sits above 1.1 V

* DAC GATE DRIVE
* A follower gives pg a low impedance, so the DAC gate capacitance only makes a pole well above the crossover.
xmfollow vdd drive pg vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide for low gate-source voltage at ss
xmpull pg ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 4 uA keeps the pg pole far above the crossover
.ends
