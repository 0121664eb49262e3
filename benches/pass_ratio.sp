kontra-rail pass device ratio near dropout
.include ../ip/pass_stage.spice

* supply and enables
vin vin 0 {vdd}
ven_i en_i 0 {vdd}
ven_b en_b 0 0

* MD fed with the driver's current for about 10 mA, vout held 300 mV below vin
idrive pg 0 47u
vout vout 0 {vdd - 0.3}
xpass vin 0 pg vout en_i en_b pass_stage

* the same with MP's drain held at MD's, where the ratio is the drawn one
idrive_equal pg_equal 0 47u
eout vout_equal 0 pg_equal 0 1
xpass_equal vin 0 pg_equal vout_equal en_i en_b pass_stage

.control
set num_threads=1
op
let pr_ratio = i(vout) / 47u
let pr_equal = i(eout) / 47u
let pr_current = i(vout) * 1e3
let pr_gate = v(vin) - v(pg)
echo "pass_ratio = $&pr_ratio"
echo "pass_ratio_equal = $&pr_equal"
echo "pass_current_ma = $&pr_current"
echo "gate_drive_v = $&pr_gate"
.endc
.end
