kontra-rail model: discharge path while disabled
.include header.spice
.include cells.spice

* pass stage disabled, output held at 1.8 V
vin vin 0 {vdd}
ven_i en_i 0 0
ven_b en_b 0 {vdd}
xpass vin 0 pg vout en_i en_b pass_stage
vout vout 0 1.8

.control
op
let discharge_resistance = -1.8/i(vout)
echo "discharge_resistance = $&discharge_resistance"
.endc
.end
