kontra-rail model: first stage against fb
.include header.spice
.include cells.spice

* amplifier and pass stage with the output held at 1.8 V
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

.control
op
let replica = v(xamp.d2)
echo "replica_level = $&replica"

save v(xamp.d2)
dc vfb 1.1 1.3 0.0005
wrdata amp_dc.txt v(xamp.d2)
.endc
.end
