* edge caps, devices with no subcircuit around them
* expect refused
X0 a b gnd sky130_fd_pr__res_high_po_0p35 l=59
Cw0 a gnd 4.6358e-16
