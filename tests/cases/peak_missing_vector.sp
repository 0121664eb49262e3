peak, sense source not in the circuit
* expect refused
vsupply in 0 3.3
rload in 0 3.3k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 100u
measure_peak i(vsense) 10u 100u 1e3 inrush_ma
.endc
.end
