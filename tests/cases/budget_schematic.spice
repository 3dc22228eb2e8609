.subckt comparator vdd vss inp inn thp thn ib out
xmsp dp inp tails vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pair
xmop out fall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpos top pos vss sky130_fd_pr__res_high_po w=0.35 l=30
.ends
