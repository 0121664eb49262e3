* expect refused
* a transistor line without its junction areas
.subckt bare a b g gnd
X0 a g b gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends bare
