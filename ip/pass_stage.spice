* kontra-rail pass stage
.subckt pass_stage vin gnd pg vout en_i en_b

* pass device and its replica
xmp vout pg vin vw sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=300 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 300 replica fingers, 10 mA at 0.3 V drop needs V_SG 1.36 V at ss -40 C
xmd pg pg vin vw sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one pass finger, N = 300

* hold the well at the higher of vin and vout
xmwi vw vout vin vw sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ well follows vin ripple to a few MHz
xmwo vw vin vout vw sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of MWI for the vout side

* Neither selector device conducts within a threshold of dropout, so a weak
* replica of MP ties the well to vin while MP conducts. A floating well picks
* up the output's swing through MP's drain junction and moves MD's threshold.
xmwt vw pg vin vw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so MWO still lifts the well when vin falls

* turn MP off once vin falls below vout
xmrd shift shift vin vw sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shift sits one V_SG below vin, tracking MRS's threshold
xrsh shift sink gnd sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 1 MOhm, 1 uA at 2.1 V, still sinks as vin collapses
xmre sink en_i gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no supply current while disabled
xmrs pg shift vout vw sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 50x MRD, beats the driver's 160 uA cap once vin is 0.1 V below vout
xmrb pg vin vw vw sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ holds the gate at the well with vin near 0, where shift floats

* hold the gate at the well while disabled
xmpu pg en_i vw vw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long and narrow, pA leakage and a few fF on pg

* The well's junction to the substrate has no device here, because LVS would refuse it.
* layout/well_junction.py adds it to the extraction from the drawn well, so a run on
* this schematic alone lacks it.

* discharge vout while disabled
xrdis vout dis gnd sky130_fd_pr__res_high_po w=2.85 l=40 $ about 4.7 kOhm, wide for the 0.4 mA peak
xmdis dis en_b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on resistance well below the resistor's

.ends
