* kontra-rail bias reference and soft start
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

* copy vref onto the timing resistor
* The OTA holds top at vref, so the resistor carries vref/R and half sits at vref/2.
xmvt ota_foot ngate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two thirds of xmn1, 1 uA tail
xmvs ota_tail awake ota_foot gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series switch, opens the tail once asleep
xmva ota_out vref ota_tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long and narrow, moderate inversion slews further for its g_m
xmvb ota_diode top ota_tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of xmva
xmvl ota_diode ota_diode vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, diode side
xmvm ota_out ota_diode vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of xmvl
xmvc top ota_out vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units of xmrc, 2 uA, long for the copy's match
xcvc ota_out vin sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF to vin rather than to top, so ota_out follows a supply ramp and top keeps vref
xrt1 top rt1 gnd sky130_fd_pr__res_high_po w=0.35 l=50 $ twelve stripes of 50 um, about 600 kOhm, half taken between the sixth and seventh
xrt2 rt1 rt2 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrt3 rt2 rt3 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrt4 rt3 rt4 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrt5 rt4 rt5 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrt6 rt5 half gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrt7 half rt7 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrt8 rt7 rt8 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrt9 rt8 rt9 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrt10 rt9 rt10 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrt11 rt10 rt11 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrt12 rt11 gnd gnd sky130_fd_pr__res_high_po w=0.35 l=50

* charge the ramp from the copied current
xmrc ramp_feed ota_out vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 0.1 uA
xmrw ramp run ramp_feed vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts the ramp once the amplifier and the divider's tree can follow it
xcr ramp gnd sky130_fd_pr__cap_mim_m3_1 w=74 l=74 $ 11 pF, the ramp reaches half 67 us after it starts at tt
xmrp ramp en_b third gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ presets the ramp to a third of vout while disabled

* compare the ramp with half
* Each half of the pair sits in its own well on its source, so the gain does not follow vin through
* the body effect.
xmpt1 source_half pgate compare_supply vin sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ two branches of the core, 3 uA
xmpt2 source_ramp pgate compare_supply vin sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twin of xmpt1
xmps compare_supply sleep vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series switch for both tails, drops a few mV at 6 uA
xmph drain_half half source_half source_half sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ narrow, so the sources sit high enough for the ramp side to stay saturated down to 0 V
xmpr drain_ramp ramp source_ramp source_ramp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twin of xmph
xrd1 source_half rd1 gnd sky130_fd_pr__res_high_po w=0.35 l=49 $ ten stripes of 49 um, about 500 kOhm, sets the injection gain
xrd2 rd1 rd2 gnd sky130_fd_pr__res_high_po w=0.35 l=49
xrd3 rd2 rd3 gnd sky130_fd_pr__res_high_po w=0.35 l=49
xrd4 rd3 rd4 gnd sky130_fd_pr__res_high_po w=0.35 l=49
xrd5 rd4 rd5 gnd sky130_fd_pr__res_high_po w=0.35 l=49
xrd6 rd5 rd6 gnd sky130_fd_pr__res_high_po w=0.35 l=49
xrd7 rd6 rd7 gnd sky130_fd_pr__res_high_po w=0.35 l=49
xrd8 rd7 rd8 gnd sky130_fd_pr__res_high_po w=0.35 l=49
xrd9 rd8 rd9 gnd sky130_fd_pr__res_high_po w=0.35 l=49
xrd10 rd9 source_ramp gnd sky130_fd_pr__res_high_po w=0.35 l=49

* rectify the difference and inject it
* drain_ramp passes twice the current in the degeneration to xmqd while the ramp is below half,
* and nothing once it is above, so the injection then stops exactly.
* Three quarters of the injection go into third, which reaches the divider without a switch, because
* the trim tree's four switches add up to 26 kOhm in series with fb at 2.1 V.
xmns drain_half drain_half gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, so its V_GS stays below the ramp side's source
xmnt drain_ramp drain_half gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twin of xmns, subtracts the half side
xmqd drain_ramp drain_ramp gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ rectifier diode
xmqo inject drain_ramp gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twin of xmqd
xmid inject inject vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, little gate area, so the injection starts quickly
xmif fb inject vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eleven units, up to about 6 uA into fb
xmit third inject vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=33 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three times xmif, most of the injection bypasses the trim tree

* hold the amplifier until the reference copy is up
* The amplifier and the soft start wake from the same bias. Until top reaches vref, which the OTA
* signals when its diode side carries a quarter of its normal tail, the amplifier's bias line is
* grounded, the OTA runs at four times its tail and the ramp waits. The injection then already holds
* fb above vref when the amplifier first drives the pass gate.
xmyp ready ota_diode vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the diode side, half the tail at balance
xmyn ready ngate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of the tail
xmyd ready en_b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears ready while disabled
xmhp hold pgate hold_supply vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up, 0.13 uA
xmhs hold_supply sleep vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gates the pull-up once asleep
xmhn hold ready gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong against xmhp
xmhd hold en_i vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets hold while disabled
xmcl ib hold gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the whole of xmpo's kick
xmbs ota_tail hold boost gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost switch
xmbt boost ngate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 3 uA more tail while holding

* start the ramp once the loop can follow it
* The ramp waits for the amplifier's bias line rather than for hold, because the amplifier needs
* about 1 us after the release to drive the pass gate. On a supply ramp it also waits until a
* native device gated at vin, like the trim tree's switches, can pass the present fb. Below that
* the injection lifts an isolated fb, the pass device cannot conduct, and a running ramp would leave
* the output behind to catch up at the current limit.
xmwp run pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up, 0.13 uA like xmhp
xmwa run supply_late wake_tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls run down once the native's source is above fb
xmwr vin fb wake_tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of xmwa
xmwt wake_foot ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a quarter of MB, 0.5 uA once the amplifier's bias line is up
xmwg wake_tail awake wake_foot gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, opens the tail once asleep
xmws vin vin supply_copy gnd sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ native like the tree's switches, at twice their density while they carry the injection
xmwf supply_copy ngate copy_foot gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a sixth of xmn1, 0.25 uA
xmwh copy_foot awake gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, opens the native's bias once asleep
xcwl supply_late gnd sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, so supply_late trails a 100 us supply ramp by about 0.1 V and the ramp starts nearer the loop
xrwl1 supply_copy rwl1 gnd sky130_fd_pr__res_high_po w=0.35 l=50 $ twenty stripes like xrt1, about 1 MOhm
xrwl2 rwl1 rwl2 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl3 rwl2 rwl3 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl4 rwl3 rwl4 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl5 rwl4 rwl5 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl6 rwl5 rwl6 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl7 rwl6 rwl7 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl8 rwl7 rwl8 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl9 rwl8 rwl9 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl10 rwl9 rwl10 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl11 rwl10 rwl11 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl12 rwl11 rwl12 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl13 rwl12 rwl13 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl14 rwl13 rwl14 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl15 rwl14 rwl15 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl16 rwl15 rwl16 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl17 rwl16 rwl17 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl18 rwl17 rwl18 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl19 rwl18 rwl19 gnd sky130_fd_pr__res_high_po w=0.35 l=50
xrwl20 rwl19 supply_late gnd sky130_fd_pr__res_high_po w=0.35 l=50

* put the soft start to sleep once the ramp is well past half
* The ramp only reaches the detector's trip (1.0 V to 1.5 V over the corners, against 0.6 V for half)
* once the injection has long stopped, and it starts from 0 V or from a third of vout, so the detector
* needs no bias and cannot fire while vin ramps. hold's release arms the set, after ready has risen.
xmdw detect_top sleep vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no current once asleep
xmdu1 detect_mid gnd detect_top vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bias-free pull-up, weak against the NMOS stack
xmdu2 past_b gnd detect_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second half of the pull-up
xmdn1 past_b ramp detect_low gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two puts the trip well above half
xmdn2 detect_low ramp gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lower half of the stack
xmse1 set_mid hold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ armed once hold is released
xmse2 sleep past_b set_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets once the ramp is past the trip, five times the keeper

* sleep latch
* The MIM on sleep and the weak keeper hold the latch cleared while vin rises, whatever en does.
xmlp awake sleep vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmln awake sleep gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmkp sleep awake vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, the clear overcomes it
xmkn sleep awake gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, the set overcomes it
xmlc sleep en_b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears while disabled, dominant
xcls sleep gnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, holds sleep low while vin rises

* switch the soft start off while asleep
xmso ota_out awake vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the copy and the ramp current off
xmsd ota_diode awake vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the mirror load and ready's copy off
xmsi inject awake vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the injection mirror off
xmsh hold sleep gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the amplifier released once ready has fallen

* shut the soft start while disabled
xmdo ota_out en_i vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the copy and the ramp off
xmdi inject en_i vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the injection off
xmdr run en_i vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the ramp switch off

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
cw14 ota_tail gnd 3f
cw15 ota_diode gnd 3f
cw16 ota_out gnd 10f
cw17 top gnd 10f
cw18 half gnd 5f
cw19 ramp gnd 10f
cw20 ramp_feed gnd 2f
cw21 source_half gnd 5f
cw22 source_ramp gnd 5f
cw23 drain_half gnd 3f
cw24 drain_ramp gnd 5f
cw25 inject gnd 10f
cw26 ready gnd 2f
cw27 hold gnd 5f
cw28 boost gnd 2f
cw29 sleep gnd 3f
cw30 awake gnd 3f
cw31 past_b gnd 2f
cw32 compare_supply gnd 3f
cw33 run gnd 2f
cw34 wake_tail gnd 3f
cw35 supply_copy gnd 2f
cw36 supply_late gnd 2f
cw37 wake_foot gnd 1f
cw38 copy_foot gnd 1f
cw39 ota_foot gnd 1f
cw40 hold_supply gnd 1f
cw41 set_mid gnd 1f
cw42 detect_low gnd 1f
.ends
