* edge caps, a resistor line short of one node
* expect refused
.subckt stripes a b gnd
X0 a gnd sky130_fd_pr__res_high_po_0p35 l=59
.ends stripes
