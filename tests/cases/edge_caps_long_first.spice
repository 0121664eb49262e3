* edge caps, a 40 um stripe then a 10 um stripe
* expect stripes 2
* expect total_ff 5.5
* expect cap a gnd 2.2e-15
* expect cap net_n0_175_9_92 gnd 2.2e-15
* expect cap net_n0_175_9_92 gnd 5.5e-16
* expect cap b gnd 5.5e-16
.subckt stripes a b gnd
X0 net_n0_175_9_92 a gnd sky130_fd_pr__res_high_po_0p35 l=40
X1 net_n0_175_9_92 b gnd sky130_fd_pr__res_high_po_0p35 l=10
Cw0 a b 5.444e-17
Cw1 gnd net_n0_175_9_92 1.80571e-15
.ends stripes
