* edge caps, no res_high_po in the netlist
* expect refused
.subckt driver pg ls cs gnd vin
X0 pg ls cs gnd sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
Cw0 pg gnd 1e-14
.ends driver
