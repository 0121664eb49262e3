* edge caps, a truncated capacitor line among the devices
* expect refused
.subckt stripes a b gnd
X0 a b gnd sky130_fd_pr__res_high_po_0p35 l=59
Cw0 a
.ends stripes
