* kontra-rail pass stage
.subckt pass_stage vin gnd pg vout en_i en_b

* pass device and its replica
xmp vout pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=300 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 300 replica fingers, 10 mA at 0.3 V drop needs V_SG 1.36 V at ss -40 C
xmd pg pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one pass finger, N = 300

* hold the gate at vin while disabled
xmpu pg en_i vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long and narrow, pA leakage and a few fF on pg

* discharge vout while disabled
xrdis vout dis gnd sky130_fd_pr__res_high_po w=2.85 l=40 $ about 4.7 kOhm, wide for the 0.4 mA peak
xmdis dis en_b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on resistance well below the resistor's

* wire load estimates
cpg pg gnd 50f
cdis dis gnd 2f
.ends
