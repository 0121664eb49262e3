* edge caps, a length that is not a number
* expect refused
.subckt stripes a b gnd
X0 a b gnd sky130_fd_pr__res_high_po_0p35 l=5.9.0
.ends stripes
