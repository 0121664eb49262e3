kontra-rail model: pass current against the d2 level and the output
.include header.spice
.include cells.spice
.include range.spice

* amplifier and pass stage with d2 forced
vin vin 0 {vdd}
vref vref 0 1.2
ven_i en_i 0 {vdd}
ven_b en_b 0 0
xbias vin 0 en_i en_b vref fb third ib bias
xamp vin 0 vref fb ib en_i en_b pg error_amp
xpass vin 0 pg vout en_i en_b pass_stage
vfb fb 0 1.2
vout vout 0 1.8
vthird third 0 0.6

* A source on the flattened node name overrides RL and the mirror, which are
* hundreds of kOhm, so d2 follows it exactly.
vd2 xamp.d2 0 1.4

.control
save i(vout)
let d2_from = d2_first
let d2_to = d2_last
let out_to = out_last
dc vd2 $&d2_from $&d2_to 0.05 vout 0 $&out_to 0.1
wrdata drive_dc.txt i(vout)
.endc
.end
