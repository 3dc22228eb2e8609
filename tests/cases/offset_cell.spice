* A small comparator for the offset budget's tests
.subckt other a b
r1 a b 1k
.ends
.subckt comparator vdd vss inp inn out
* PAIR
xmsp dp inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pair
xmsn dn inn tail vss sky130_fd_pr__nfet_01v8
+ w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmload out dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xmhalf dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrl1 vdd rl1 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrl2 rl1 tail vss sky130_fd_pr__res_high_po w=0.35 l=30 ; second segment
.ends
