* kontra-rail error amplifier
.subckt error_amp vin gnd vref fb ib en_i en_b pg

* mirror the bias current
xmb ib ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ takes the 2 uA, unit of the NMOS mirrors
xmt tail ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=42 l=2 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ 7x MB, 14 uA tail, g_m1 high enough to hold A1 on the shorter RL
xmln ls ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 1.5 uA shifter sink
xmld lt ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ copy of MLN keeps the pair balanced
xmlim cs ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=480 l=2 ad=139.2 as=139.2 pd=960.58 ps=960.58 $ 80x MB, 160 uA driver cap
xmnp pb ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.5 uA into the PMOS reference
xmpb pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS reference diode
xmpr vrep pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6x, 3 uA into the replica stack, low vrep impedance
xmpc cg pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA cascode bias

* cut the bias when disabled
xmen ib en_b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the NMOS bias line
xmpe pb en_i vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the PMOS bias line

* compare vref with fb
xm1 c1 vref tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion, so g_m follows the 6.75 uA a side
xm2 c2 fb tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches M1
xmc1 d1 cg c1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twin of MC2
xmc2 d2 cg c2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds the M2 drain, so fb sees no Miller load
xmcb cg cg tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dense, so the cascode gate sits one V_GS above the tail

* load the pair
xm3 d1 d1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ V_SG fits at 2.1 V, narrow to keep d1 and d2 light
xm4 d2 d1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long, r_o near 8 MOhm against RL

* shift d2 and d1 down
xmls d2 d2 ls gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dense native, V_GS 0.4 V at ff 85 C, 0.64 V at ss -40 C
xmlt d1 d1 lt gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of MLS on d1

* set A1 against the replica level
xrl1 d2 rl1 gnd sky130_fd_pr__res_high_po w=0.35 l=50 $ ten drawn stripes of 50 um, short enough for the d2 pole against RL's edge capacitance
xrl2 rl1 rl2 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrl3 rl2 rl3 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrl4 rl3 rl4 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrl5 rl4 rl5 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrl6 rl5 rl6 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrl7 rl6 rl7 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrl8 rl7 rl8 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrl9 rl8 rl9 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrl10 rl9 vrep gnd sky130_fd_pr__res_high_po w=0.35 l=50
xmrs vrep vrep rm gnd sky130_fd_pr__nfet_05v0_nvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ MLS density at twice its current
xmrc rm rm gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ MCS density at 1 mA load

* drive the pass gate
xmcs pg ls cs gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ g_m/I_D about 8 at 10 mA, small gate keeps d2 light

.ends
