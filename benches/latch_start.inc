* The loop has no DC operating point, and a symmetric latch would sit metastable in it. The latch is
* set for the operating point only, where the node then rests against a rail with its common mode
* regulated, and the loop pulls it into the window within the first 0.2 us.
.ic v(xdut.xcommutator.state)=0 v(xdut.xcommutator.stateb)={vdd}
