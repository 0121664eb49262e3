* expect refused
.subckt one a b g gnd
X0 a g b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=1
.ends one
.subckt two a b g gnd
X0 a g b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=1
.ends two
