peak, supply current read with a positive scale
* expect refused
vsupply in 0 3.3
rload in 0 3.3k
iload in 0 pwl(0 0 20u 0 21u 3m 25u 3m 26u 0)
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 100u
measure_peak i(vsupply) 10u 100u 1e3 inrush_ma
.endc
.end
