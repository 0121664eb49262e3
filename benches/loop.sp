kontra-rail loop gain
.include ../ip/kontra_rail.spice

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

* output capacitor and load
cout vout esr_node 1u
resr esr_node 0 {esr}
iload vout 0 {iload}

* A starting guess for the operating point. At tt, -40 C and 10 uA the solver's gmin and source
* stepping fail without it, and its fallback, a short transient, stops with the output at 0.31 V.
* The guess is released once the solver has converged, so the point it finds is the circuit's own.
.nodeset v(vout)=1.8 v(top)=1.8 v(fb)=1.2

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
* keep the operating point, because a script call leaves its own empty circuit behind
op
let lp_vout = v(vout)
set lp_vout = "$&lp_vout"
ac dec 40 10m 100meg
let loop_gain = -v(vout)/v(top)

* write the loop gain for the datasheet
set wr_vecnames
set wr_singlescale
wrdata loop_waves.txt loop_gain

require_range $lp_vout 1.7 1.9 loop_vout_v
measure_loop loop_gain pm_deg ugf_hz

* record the first stage and the feedback path
let first_stage = v(xamp.d2)/v(fb)
measure_pole first_stage a1_db d2_pole_hz
let feedback = v(fb)/v(top)
measure_pole feedback feedback_db fb_pole_hz
.endc
.end
