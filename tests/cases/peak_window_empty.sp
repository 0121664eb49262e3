peak, window that ends where it starts
* expect refused
vsupply in 0 3.3
vsense in load 0
iload load 0 pwl(0 0 20u 0 21u 5m 25u 5m 26u 0)
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 100u
measure_peak i(vsense) 22u 22u 1e3 inrush_ma
.endc
.end
