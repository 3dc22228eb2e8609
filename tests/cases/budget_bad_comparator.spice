.subckt comparator vdd vss inp inn thp thn ib out
Cw0 sense vss two
.ends
