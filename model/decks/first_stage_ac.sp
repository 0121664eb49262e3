kontra-rail model: first-stage gain and pole in the closed loop
.include header.spice
.include cells.spice

* supply, reference and pins
vin vin 0 {vdd}
vref ref_source 0 1.2
rref ref_source vref 10k
ven en_source 0 1.8
ren en_source en 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* blocks wired as in the top cell, with the loop opened at the divider top
xcontrol vin 0 en trim3 trim2 trim1 trim0 en_i en_b t3 t2 t1 t0 t3_b t2_b t1_b t0_b control
xbias vin 0 en_i en_b vref fb third ib bias
xamp vin 0 vref fb ib en_i en_b pg error_amp
xpass vin 0 pg vout en_i en_b pass_stage
xdivider top 0 fb third t3 t2 t1 t0 t3_b t2_b t1_b t0_b divider
cw_pg pg 0 30f
cw_fb fb 0 5f
cw_ib ib 0 5f
cw_en_i en_i 0 15f
cw_en_b en_b 0 15f

* break: DC through the inductor, the stimulus through the capacitor
lbreak vout top 1T
cbreak stimulus top 1
vstimulus stimulus 0 dc 0 ac 1

* output capacitor and 1 mA load
cout vout esr_node 1u
resr esr_node 0 0.3
iload vout 0 1m

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
op
ac dec 40 10 100meg
let first_stage = v(xamp.d2)/v(fb)
measure_pole first_stage a1_db d2_pole_hz
.endc
.end
