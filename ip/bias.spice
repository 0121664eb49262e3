* kontra-rail bias reference
.subckt bias vin gnd en_i en_b vref fb third ib

* beta multiplier core
xmn1 ngate ngate rbot gnd sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ unit device, 0.1 uA per square keeps it in weak inversion
xmn2 pgate ngate rtop gnd sky130_fd_pr__nfet_g5v0d10v5 w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ eight units, sets about 80 mV across xrb
xrb rtop rbot gnd sky130_fd_pr__res_high_po w=1 l=162 $ sets 1.5 uA a branch at tt
xmp1 ngate pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror, long for output resistance
xmp2 pgate pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ diode, twin of xmp1

* output to the error amplifier
xmpo ib pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/6 of a branch, 2 uA into MB

* enable switches
xmen rbot en_i gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ common source foot, drops about 1 mV
xmpd pgate en_i vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every PMOS off while disabled
xmnd ngate en_b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the NMOS gates low while disabled

* start-up
* The weak pull-up keeps st high while the core carries no current and is the
* only current the branch draws once xmss takes over. It is a long stack, and
* its gates follow ngate so that it weakens as the core comes up.
xmsu1 su1 en_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ enable switch and top of the weak pull-up, 160 um in all
xmsu2 su2 ngate su1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up stack
xmsu3 su3 ngate su2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up stack
xmsu4 su4 ngate su3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up stack
xmsu5 su5 ngate su4 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up stack
xmsu6 su6 ngate su5 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up stack
xmsu7 su7 ngate su6 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up stack
xmsu8 st ngate su7 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up stack
xmss st ngate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a third of xmn1, outpulls the stack once running
xmsd st en_b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears st while disabled
xmsi pgate st gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the PMOS gates down to kick the core

* wire load estimates
cw1 pgate gnd 5f
cw2 ngate gnd 5f
cw3 rtop gnd 3f
cw4 rbot gnd 3f
cw5 st gnd 2f
cw6 ib gnd 5f
cw7 su1 gnd 1f
cw8 su2 gnd 1f
cw9 su3 gnd 1f
cw10 su4 gnd 1f
cw11 su5 gnd 1f
cw12 su6 gnd 1f
cw13 su7 gnd 1f
.ends
