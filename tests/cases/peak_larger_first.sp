peak, a 5 mA pulse before a 2 mA pulse
* expect inrush_ma 5 0.01
vsupply in 0 3.3
vsense in load 0
iload load 0 pwl(0 0 20u 0 21u 5m 25u 5m 26u 0 40u 0 41u 2m 45u 2m 46u 0)
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 100u
measure_peak i(vsense) 10u 100u 1e3 inrush_ma
.endc
.end
