.subckt top vdd vss in en a b
xa vdd in a nosupply
.ends
