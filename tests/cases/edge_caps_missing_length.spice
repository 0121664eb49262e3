* edge caps, a resistor line with no length
* expect refused
.subckt stripes a b gnd
X0 a b gnd sky130_fd_pr__res_high_po_0p35 w=0.35
.ends stripes
