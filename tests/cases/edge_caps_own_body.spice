* edge caps, capacitors go to the resistor's body node
* expect stripes 1
* expect total_ff 1.1
* expect cap a vsub 5.5e-16
* expect cap b vsub 5.5e-16
.subckt stripe a b vsub
X0 a b vsub sky130_fd_pr__res_high_po_0p35 l=10
.ends stripe
