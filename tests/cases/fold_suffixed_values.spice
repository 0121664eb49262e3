* expect devices 3 2
* expect line vin vin vin vw sky130_fd_pr__pfet_g5v0d10v5 ad=1.7 as=2000 pd=10 ps=3000 w=10 l=0.5 m=2 mult=2
* expect line vout pg vin vw sky130_fd_pr__pfet_g5v0d10v5 ad=3 as=1.5 pd=12 ps=6 w=10 l=0.5
* Magic writes large junctions with a SPICE suffix
.subckt suffixed vin vout pg vw
X0 vin vin vin vw sky130_fd_pr__pfet_g5v0d10v5 ad=3.4 pd=20 as=2k ps=3k w=10 l=0.5
X1 vin vin vin vw sky130_fd_pr__pfet_g5v0d10v5 ad=0 pd=0 as=2000 ps=3000 w=10 l=0.5
X2 vout pg vin vw sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=12 as=1.5 ps=6 w=10 l=0.5
.ends suffixed
