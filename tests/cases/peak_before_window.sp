peak, an 8 mA spike before the window is left out
* expect inrush_ma 3 0.01
vsupply in 0 3.3
vsense in load 0
iload load 0 pwl(0 0 4u 0 5u 8m 6u 0 20u 0 21u 3m 25u 3m 26u 0)
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 100u
measure_peak i(vsense) 10u 100u 1e3 inrush_ma
.endc
.end
