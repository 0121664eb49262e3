* expect devices 4 4
* expect line a g b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1 as=1 pd=4 ps=4 w=2 l=1
* expect line a g b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=2 as=2 pd=6 ps=6 w=4 l=1
* expect line a g b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1 as=1 pd=4 ps=4 w=2 l=2
* expect line a h b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1 as=1 pd=4 ps=4 w=2 l=1
* devices that differ in width, length or gate stay apart
.subckt other a b g h gnd
X0 a g b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=1
X1 a g b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=6 as=2 ps=6 w=4 l=1
X2 a g b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=2
X3 a h b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=1
.ends other
