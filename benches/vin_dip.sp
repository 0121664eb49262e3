kontra-rail recovery from a supply dip with en high
.include ../ip/kontra_rail.spice

* en rises at 10 us, the soft start has gone to sleep before vin dips to 1.8 V at 300 us
vin vin 0 pwl(0 3.3 300u 3.3 310u 1.8 330u 1.8 340u 3.3)
vref ref_source 0 1.2
rref ref_source vref 10k
ven en_source 0 pwl(0 0 10u 0 10.01u 1.8)
ren en_source en 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* regulator at 10 mA with its own supply sense
vsense vin vin_dut 0
xdut vin_dut 0 vout vref en trim3 trim2 trim1 trim0 kontra_rail
cout vout esr_node 1u
resr esr_node 0 0.1
rload vout 0 180

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
save v(vout) v(vin) i(vsense) v(xdut.xbias.sleep)
tran 0.05u 420u

* write the dip for the datasheet
set wr_vecnames
set wr_singlescale
wrdata vin_dip_waves.txt v(vin) v(vout) i(vsense)

* the soft start must be asleep when the dip starts
meas tran vd_sleep find v(xdut.xbias.sleep) at=300u
echo "sleep_at_dip_v = $&vd_sleep"

* input current above the load through the dip and the recovery
let vd_above_load = i(vsense) - v(vout)/180
measure_peak vd_above_load 300u 420u 1e3 input_current_ma

* lowest output, and the time back into the 2 % band once vin starts to rise
meas tran vd_low min v(vout) from=300u to=420u
echo "vout_lowest_v = $&vd_low"
measure_settle v(vout) 330u 400u 420u 0.02 1.7 1.9 recovery_us overshoot_mv
.endc
.end
