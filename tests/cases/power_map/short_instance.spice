.subckt top vdd vss in en a b
xa vdd vss in ref stage
.ends
