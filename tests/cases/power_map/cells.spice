.subckt supply vdd vss en ref out_a out_b
.ends
.subckt stage vdd vss in ref out
.ends
.subckt switch vss vdd in ib out
.ends
.subckt nosupply vss in out
.ends
