* expect refused
* a transistor line with a missing node
.subckt broken a b g gnd
X0 a g gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=1
.ends broken
