* edge caps, two parallel 20 um stripes given as m=2
* expect stripes 2
* expect total_ff 4.4
* expect cap a gnd 2.2e-15
* expect cap b gnd 2.2e-15
.subckt pair a b gnd
X0 a b gnd sky130_fd_pr__res_high_po_0p35 l=20 m=2
.ends pair
