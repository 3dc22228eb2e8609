* extracted comparator with a few nets
.subckt comparator vdd vss inp inn thp thn ib out
X0 out fall vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 sense vss 2e-15
Cw1 sense rise 0.5f
Cw2 rise sense 1.5e-16
Cw3 fall vdd 1.2e-15
Cw4 fall out
+ 0.9e-15
Cw5 out rise 0.3e-15 $ smaller of out's two couplings
Cw6 dp dn 1e-15
.ends
