.subckt top vdd vss in en a b
* SUPPLY
xsupply vdd vss en ref rail_a rail_b supply
* STAGES
xa rail_a vss in ref mid stage
xb rail_b vss mid ref b stage $ second stage
cmid mid vss 5f
xswitch vss vdd b ref a switch ; supply is the second port
.ends
