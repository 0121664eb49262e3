* edge caps, a subcircuit cut off before its .ends
* expect refused
.subckt stripes a b gnd
X0 a b gnd sky130_fd_pr__res_high_po_0p35 l=59
Cw0 a gnd 4.6358e-16
