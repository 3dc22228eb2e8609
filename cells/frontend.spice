.subckt frontend vdd vss vinp vinn vthp vthn short errp errn pg ib

* COUPLING CAPACITORS
xccp errp vinp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF, bottom plate on the driven input
xccn errn vinn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF, bottom plate on the driven input

* TEST-MODE SHORT
xmshinvp shortb short vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic inverter
xmshinvn shortb short vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic inverter
xmshn vinp boost vinn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; under 200 Ohm at ss with one supply of gate drive

* BOOTSTRAP CAPACITOR
xcshboot captop capbottom sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.29 pF keeps boost within 6 percent of vdd above vinp
cshbottom capbottom vss 10f $ wire load estimate

* PRECHARGE
xmshtop captop boost vdd captop sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long channel against leakage while boosted
xmshbottom capbottom shortb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; slower than xmshsteer, so boost follows captop down at release

* GATE BOOST
* The kick is slow on purpose. The guard path first lifts boost from vdd, so the switch gate takes
* less charge from captop while the bottom plate still floats, and the plate dips less below vss.
xmshsteer boost steer captop captop sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.25 um cuts its leakage at ff from 0.1 uA to pA
xmshinput capbottom boost vinp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries only the bottom plate charge
xmshtrack steer boost capbottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; holds steer on the bottom plate while boosted
xmshkick steer short capbottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow kick
xmshrelease steer short vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so steer follows the bottom plate down at release

* GATE RELEASE
* boost is released to the bottom plate rather than to vss. Released to vss, the cascode held up to
* 2.3 V while boost came down from vinp plus vdd.
xmshguard boost vdd guard vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode, also lifts boost ahead of the kick
xmshgateoff guard shortb capbottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries only the charge of boost
xmshguardup guard shortb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds guard at vdd while boosted, 0.25 um against leakage

* COMMON-MODE SENSE AND REFERENCE
xrsensep errp sense vss sky130_fd_pr__res_high_po w=0.35 l=560 ; 0.56 MOhm keeps the differential leak below 1 percent
xrsensen errn sense vss sky130_fd_pr__res_high_po w=0.35 l=560 ; matches xrsensep
xrrefp vthp ref vss sky130_fd_pr__res_high_po w=0.35 l=560 ; matches the sense side
xrrefn vthn ref vss sky130_fd_pr__res_high_po w=0.35 l=560 ; matches the sense side

* DAC SOURCE REPLICA
* ib is a copy of the DAC reference current, so the replica sets pg for the tail's own current
* from the moment the bias starts. The amplifier only trims the mismatch, with at most its tail
* current, and holds no state, so there is no integrator to recover after power-down.
xmbiascasc ib ib biasmid vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the tail mirror's reference stack
xmbias biasmid ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; triode half of the stack
xmhalfcasc pg ib halfmid vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one stack, half the DAC current
xmhalf halfmid ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; triode half of the stack
xmreplica replicamid pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same stack as one half-current source
xmreplicacasc pg pg replicamid vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; upper device of the stack

* CMFB AMPLIFIER
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two units, about 2.1 uA
xminp drop sense tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate load on the sense node
xminn dummy ref tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xminp
xmdrop drop drop vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdummy dummy dummy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; balances the drain voltages
xmfold pg drop vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 with xmdrop
xmsink pg ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4 percent under half the tail to center the node common mode over corners

* SLEW BOOST
* Twice the reference-side current is compared with 0.4 and 1.5 times the pair's tail. The
* difference flows only for common-mode errors beyond about 50 mV and enters pg.
xmliftcopy lift dummy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two copies of xmdummy
xmliftsink lift ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.85 units
xmliftdiode lift lift vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; conducts only while the node is high
xmliftout pg lift vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; at most about 1.8 uA, so pg stays near the replica's cutoff and returns quickly
xmlowercopy lower dummy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two copies of xmdummy
xmlowersink lower ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three units
xmlowerdiode lower lower vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; conducts only while the node is low
xmlowerout pg lower vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four times the excess, up to about 4 uA
.ends
