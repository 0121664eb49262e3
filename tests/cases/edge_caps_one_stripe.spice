* edge caps, one 59 um stripe beside a transistor with its own l
* expect stripes 1
* expect total_ff 6.49
* expect cap d2 gnd 3.245e-15
* expect cap vrep gnd 3.245e-15
.subckt error_amp vin gnd vref fb ib en_i en_b pg
X0 d2 vrep gnd sky130_fd_pr__res_high_po_0p35 l=59
X1 pg ls cs gnd sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
Cw0 d2 gnd 4.6358e-16
Cw1 vrep gnd 1.80571e-15
.ends error_amp
