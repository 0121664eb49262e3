kontra-rail start-up on a fast supply ramp with enable tied high
.include ../ip/kontra_rail.spice

* supply ramp in 100 us, reference and trim pins shared by both regulators
vin vin 0 pwl(0 0 100u {vdd})
vref ref_source 0 1.2
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* unloaded, with enable tied to its own supply sense
vsense_open vin vin_open 0
rref_open ref_source vref_open 10k
ren_open vin_open en_open 1k
xopen vin_open 0 vout_open vref_open en_open trim3 trim2 trim1 trim0 kontra_rail
cout_open vout_open esr_open 1u
resr_open esr_open 0 0.1

* at 10 mA, with enable tied to its own supply sense
vsense_load vin vin_load 0
rref_load ref_source vref_load 10k
ren_load vin_load en_load 1k
xload vin_load 0 vout_load vref_load en_load trim3 trim2 trim1 trim0 kontra_rail
cout_load vout_load esr_load 1u
resr_load esr_load 0 0.1
rload vout_load 0 180

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
save v(vout_open) v(vout_load) i(vsense_open) i(vsense_load)
tran 0.05u 250u

* input current above the load over the whole ramp and start-up
let pu_above_load = i(vsense_load) - v(vout_load)/180
measure_peak i(vsense_open) 0 250u 1e3 input_current_ma
measure_peak pu_above_load 0 250u 1e3 input_current_ma

* final output
meas tran pu_open avg v(vout_open) from=240u to=250u
echo "vout_v = $&pu_open"
meas tran pu_load avg v(vout_load) from=240u to=250u
echo "vout_v = $&pu_load"

* output into its 2 % band, timed from the start of the ramp
measure_settle v(vout_open) 0 240u 250u 0.02 1.7 1.9 settle_us
measure_settle v(vout_load) 0 240u 250u 0.02 1.7 1.9 settle_us
.endc
.end
