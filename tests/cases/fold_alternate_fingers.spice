* expect devices 6 3
* expect line vout pg vin vw sky130_fd_pr__pfet_g5v0d10v5 ad=2 as=1.125 pd=8 ps=4.5 w=10 l=0.5 m=4 mult=4
* expect line pg pg vin vw sky130_fd_pr__pfet_g5v0d10v5 ad=3 as=1.5 pd=12 ps=6 w=10 l=0.5
* expect line gnd en_b dis gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1 as=1 pd=5 ps=5 w=4 l=0.5
* expect kept Cw0 pg vout 1e-15
* four MP fingers alternate their drain and source, and MD shares the vin column
.subckt pass vin gnd pg vout en_b
X0 vout pg vin vw sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=12 as=1.5 ps=6 w=10 l=0.5
X1 vin pg vout vw sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=2 as=1 ps=4 w=10 l=0.5
X2 vout pg vin vw sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4
+ w=10 l=0.5
X3 vin pg vout vw sky130_fd_pr__pfet_g5v0d10v5 ad=1.5 pd=6 as=3 ps=12 w=10 l=0.5
X4 pg pg vin vw sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=12 as=1.5 ps=6 w=10 l=0.5
X5 dis en_b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=4 l=0.5
Cw0 pg vout 1e-15
.ends pass
