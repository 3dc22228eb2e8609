.subckt top vdd vss in en a b
xsupply vdd vss en ref rail_a rail_b supply
xa rail_a vss in ref mid stage
xb rail_a vss mid ref b stage
xswitch vss rail_a b ref a switch
.ends
