* edge caps, RL as ten 59 um stripes
* expect stripes 10
* expect total_ff 64.9
* expect cap d2 gnd 3.245e-15
* expect cap rl1 gnd 3.245e-15
* expect cap rl1 gnd 3.245e-15
* expect cap rl2 gnd 3.245e-15
* expect cap rl2 gnd 3.245e-15
* expect cap rl3 gnd 3.245e-15
* expect cap rl3 gnd 3.245e-15
* expect cap rl4 gnd 3.245e-15
* expect cap rl4 gnd 3.245e-15
* expect cap rl5 gnd 3.245e-15
* expect cap rl5 gnd 3.245e-15
* expect cap rl6 gnd 3.245e-15
* expect cap rl6 gnd 3.245e-15
* expect cap rl7 gnd 3.245e-15
* expect cap rl7 gnd 3.245e-15
* expect cap rl8 gnd 3.245e-15
* expect cap rl8 gnd 3.245e-15
* expect cap rl9 gnd 3.245e-15
* expect cap rl9 gnd 3.245e-15
* expect cap vrep gnd 3.245e-15
.subckt error_amp vin gnd vref fb ib en_i en_b pg
X0 d2 rl1 gnd sky130_fd_pr__res_high_po_0p35 l=59
X1 rl1 rl2 gnd sky130_fd_pr__res_high_po_0p35 l=59
X2 rl2 rl3 gnd sky130_fd_pr__res_high_po_0p35 l=59
X3 rl3 rl4 gnd sky130_fd_pr__res_high_po_0p35 l=59
X4 rl4 rl5 gnd sky130_fd_pr__res_high_po_0p35 l=59
X5 rl5 rl6 gnd sky130_fd_pr__res_high_po_0p35 l=59
X6 rl6 rl7 gnd sky130_fd_pr__res_high_po_0p35 l=59
X7 rl7 rl8 gnd sky130_fd_pr__res_high_po_0p35 l=59
X8 rl8 rl9 gnd sky130_fd_pr__res_high_po_0p35 l=59
X9 rl9 vrep gnd sky130_fd_pr__res_high_po_0p35 l=59
Cw0 d2 gnd 5.1e-15
.ends error_amp
