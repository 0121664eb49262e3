* edge caps, a resistor line continued on a second line
* expect stripes 1
* expect total_ff 6.49
* expect cap d2 gnd 3.245e-15
* expect cap vrep gnd 3.245e-15
.subckt error_amp vin gnd vref fb ib en_i en_b pg
X0 d2 vrep gnd sky130_fd_pr__res_high_po_0p35
+ l=59
.ends error_amp
