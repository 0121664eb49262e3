kontra-rail start-up after enable
.include ../ip/kontra_rail.spice

* supply, reference and pins shared by four regulators
vin vin 0 {vdd}
vref ref_source 0 1.2
ven en_source 0 pwl(0 0 10u 0 10.01u 1.8)
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* unloaded, with its own supply sense for the inrush
vsense_open vin vin_open 0
rref_open ref_source vref_open 10k
ren_open en_source en_open 1k
xopen vin_open 0 vout_open vref_open en_open trim3 trim2 trim1 trim0 kontra_rail
cout_open vout_open esr_open 1u
resr_open esr_open 0 0.1

* at 10 mA, with its own supply sense
vsense_load vin vin_load 0
rref_load ref_source vref_load 10k
ren_load en_source en_load 1k
xload vin_load 0 vout_load vref_load en_load trim3 trim2 trim1 trim0 kontra_rail
cout_load vout_load esr_load 1u
resr_load esr_load 0 0.1
rload vout_load 0 180

* at 10 mA, restarted after en is low for 100 us once the output is up
* en starts high so that the low pulse clears the soft start whatever its state at time 0.
ven_restart en_restart_source 0 pwl(0 1.8 10u 1.8 10.01u 0 110u 0 110.01u 1.8)
vsense_restart vin vin_restart 0
rref_restart ref_source vref_restart 10k
ren_restart en_restart_source en_restart 1k
xrestart vin_restart 0 vout_restart vref_restart en_restart trim3 trim2 trim1 trim0 kontra_rail
cout_restart vout_restart esr_restart 1u
resr_restart esr_restart 0 0.1
iload_restart vout_restart 0 10m

* output shorted, for the current limit
rref_short ref_source vref_short 10k
ren_short en_source en_short 1k
xshort vin 0 vout_short vref_short en_short trim3 trim2 trim1 trim0 kontra_rail
vshort vout_short 0 0

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
save v(vin) v(vout_open) v(vout_load) i(vshort) i(vsense_open) i(vsense_load) v(xopen.xbias.rtop) v(xopen.xbias.rbot) v(xload.xbias.rtop) v(xload.xbias.rbot) v(xopen.xbias.ramp) v(xopen.xbias.half) v(xload.xbias.ramp) v(xload.xbias.half) v(xopen.xbias.top) v(xload.xbias.top) v(xopen.xbias.sleep) v(xload.xbias.sleep) v(vout_restart) i(vsense_restart)
tran 0.05u 300u

* write the unloaded output and its input current for the datasheet
set wr_vecnames
set wr_singlescale
wrdata startup_waves.txt v(vout_open) i(vsense_open)

* current limit
meas tran st_short avg i(vshort) from=250u to=300u
let st_limit = st_short*1e3
echo "current_limit_ma = $&st_limit"

* inrush of the unloaded regulator
measure_peak i(vsense_open) 10u 300u 1e3 inrush_ma

* input current above the load, spike at enable included
let st_above_load = i(vsense_load) - v(vout_load)/180
measure_peak i(vsense_open) 10u 300u 1e3 input_current_ma
measure_peak st_above_load 10u 300u 1e3 input_current_ma

* input current above the load once en returns after the low pulse
let st_restart_above_load = i(vsense_restart) - 10m
measure_peak st_restart_above_load 110u 300u 1e3 restart_current_ma

* bias current, read as the voltage across the bias resistor
let bias_open = v(xopen.xbias.rtop) - v(xopen.xbias.rbot)
let bias_load = v(xload.xbias.rtop) - v(xload.xbias.rbot)
measure_settle bias_open 10u 250u 300u 0.1 0.03 0.2 bias_settle_us
measure_settle bias_load 10u 250u 300u 0.1 0.03 0.2 bias_settle_us

* soft-start time, from enable until the ramp last rises 1 mV above half of vref, where the injection
* ends. At the enable edge both stand at 0 V, a few uV apart, and the 1 mV keeps that tie from reading
* as a ramp that starts above half; the ramp takes 0.08 us to 0.16 us to rise by it.
let st_half_open = v(xopen.xbias.half) + 1m
let st_half_load = v(xload.xbias.half) + 1m
measure_crossing v(xopen.xbias.ramp) st_half_open 10u 300u softstart_us
measure_crossing v(xload.xbias.ramp) st_half_load 10u 300u softstart_us

* output into its 2 % band
measure_settle v(vout_open) 10u 250u 300u 0.02 1.7 1.9 settle_us overshoot_mv
measure_settle v(vout_load) 10u 250u 300u 0.02 1.7 1.9 settle_us overshoot_mv

* soft start asleep: the latch's set, then the copy's current from top over its nominal 600 kOhm
let st_half_vin = v(vin)*0.5
measure_crossing v(xopen.xbias.sleep) st_half_vin 10u 300u sleep_us
measure_crossing v(xload.xbias.sleep) st_half_vin 10u 300u sleep_us
measure_average v(xopen.xbias.top) 250u 300u 1.667 softstart_current_ua v(vout_open) 1.7 1.9
measure_average v(xload.xbias.top) 250u 300u 1.667 softstart_current_ua v(vout_load) 1.7 1.9

* output once the soft start sleeps
measure_average v(vout_open) 250u 300u 1 vout_asleep_v v(vout_open) 1.7 1.9
measure_average v(vout_load) 250u 300u 1 vout_asleep_v v(vout_load) 1.7 1.9
.endc
.end
